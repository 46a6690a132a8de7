#!/usr/bin/env tclsh
# =============================================================
# power_split.tcl  supply current of the macro split by block
# =============================================================
# Copies of diem.spice and diem_control.spice are typed into build/power
# with a zero-volt source in the supply of every instance, and the
# supply_current and standby decks are run on them with plain ngspice, the
# extracted array and the extracted kit cells. The figures are for design
# work and gate nothing.
set top    [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $top build power]
set pdk    $env(PDK_ROOT)/sky130A
file mkdir $folder
if {![file exists $top/build/extracted/diem_array.spice]} {
    error "build/extracted/diem_array.spice is missing: make layout, then\
           signoff extract signoff/diem_array.toml diem_array"
}
if {![llength [glob -nocomplain $top/build/kit/sky130_fd_sc_hd__*.spice]]} {
    error "the extracted kit cells are missing: make kit-cells"
}

# -------------------------------------------------------------
# Split netlists
# -------------------------------------------------------------
# Every instance line of the named subcircuit gets its own supply net.
proc split_supply {source target subckt} {
    global folder
    set in [open $source]
    set lines [split [read $in] "\n"]
    close $in
    set out [open [file join $folder $target] w]
    set inside 0
    set sources {}
    set pending ""
    foreach line [concat $lines [list ""]] {
        if {[string match "+*" $line]} {
            append pending " [string range $line 1 end]"
            continue
        }
        if {$pending ne ""} {
            set words [regexp -all -inline {\S+} $pending]
            set name [lindex $words 0]
            if {$inside && [string match -nocase "x*" $name]} {
                set mapped {}
                foreach word $words {
                    lappend mapped [expr {$word eq "vdd" ? "vdd_$name" : $word}]
                }
                puts $out [join $mapped]
                lappend sources "v_$name vdd vdd_$name 0"
            } elseif {$inside && [regexp -nocase {^\.ends} $name]} {
                puts $out [join $sources "\n"]
                puts $out $pending
                set inside 0
            } else {
                puts $out $pending
            }
            if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $pending]} {
                set inside 1
            }
        }
        set pending $line
    }
    close $out
    return $sources
}

set top_sources     [split_supply $top/spice/diem.spice diem.spice diem]
set control_sources [split_supply $top/spice/diem_control.spice diem_control.spice diem_control]

set probes {}
foreach line $top_sources {
    lappend probes [list [lindex $line 0] v.xdut.[lindex $line 0]#branch]
}
foreach line $control_sources {
    lappend probes [list xcontrol.[lindex $line 0] v.xdut.xcontrol.[lindex $line 0]#branch]
}

# -------------------------------------------------------------
# Decks
# -------------------------------------------------------------
proc deck {name corner temp vdd stimulus ic start stop} {
    global folder top pdk probes
    set out [open [file join $folder $name.sp] w]
    puts $out "DIEM $name split by block"
    puts $out ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner"
    foreach cell [lsort [glob $top/build/kit/sky130_fd_sc_hd__*.spice]] {
        puts $out ".include $cell"
    }
    puts $out ".temp $temp"
    puts $out ".param vdd=$vdd"
    foreach block {diem_precharge diem_write_driver diem_sense_amp diem_decoder diem_delay_chain} {
        puts $out ".include $top/spice/$block.spice"
    }
    puts $out ".include $top/build/extracted/diem_array.spice"
    puts $out ".include $folder/diem_control.spice"
    puts $out ".include $folder/diem.spice"
    puts $out $stimulus
    puts $out ".include $top/bench/$ic"
    puts $out "vdd_drv vdd_drv 0 {vdd}"
    puts $out "vdd_macro vdd_macro 0 {vdd}"
    puts $out "vss vss 0 0"
    puts $out ".include $top/bench/harness.spice"
    puts $out ".control"
    puts $out "set num_threads=1"
    set vectors {vdd_macro#branch}
    foreach probe $probes { lappend vectors [lindex $probe 1] }
    puts $out "save [join $vectors]"
    puts $out "run"
    puts $out "meas tran total avg vdd_macro#branch from=$start to=$stop"
    puts $out "echo \"block total \$&total\" > $name.txt"
    foreach probe $probes {
        lassign $probe label vector
        puts $out "meas tran part avg $vector from=$start to=$stop"
        puts $out "echo \"block $label \$&part\" >> $name.txt"
    }
    puts $out ".endc"
    puts $out ".end"
    close $out
}

set static {
v_clk   clk_in   0 pwl(0 0 10n 0 10.1n {vdd} 16n {vdd} 16.1n 0)
v_cs    cs_in    0 {vdd}
v_pd    pd_in    0 pwl(0 0 20n 0 20.1n {vdd})
v_we    we_in    0 0
v_addr0 addr0_in 0 0
v_addr1 addr1_in 0 0
v_addr2 addr2_in 0 0
v_din0  din0_in  0 0
v_din1  din1_in  0 {vdd}
v_din2  din2_in  0 0
v_din3  din3_in  0 {vdd}
v_din4  din4_in  0 0
v_din5  din5_in  0 {vdd}
v_din6  din6_in  0 0
v_din7  din7_in  0 {vdd}
.tran 1n 1u
}
# The averaging windows of supply_current.sp and standby.sp. These decks
# keep ngspice's default solver and trtol: the supply deck gave 78.84 uA
# against the bench's 78.80 in 2 minutes, and took longer with KLU and
# trtol=1.
deck supply tt 27 1.8 ".include $top/bench/supply_current.stim" checkerboard.ic 50n 210n
deck standby ff 85 1.98 $static checkerboard.ic 200n 1u

# -------------------------------------------------------------
# Runs and table
# -------------------------------------------------------------
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $init
cd $folder

set names [expr {[llength $argv] ? $argv : {supply standby}}]
foreach {name unit scale} {supply uA 1e6 standby nA 1e9} {
    if {$name ni $names} continue
    if {![info exists env(POWER_SPLIT_REUSE)] || ![file exists $name.txt]} {
        exec ngspice -b $name.sp >& $name.log
    }
    set groups [dict create]
    set order {}
    set in [open $name.txt]
    while {[gets $in line] >= 0} {
        if {![regexp {^block (\S+) (\S+)$} $line -> label value]} {
            error "$name.txt: cannot read '$line'"
        }
        regsub {[0-9]+$} $label {} group
        if {![dict exists $groups $group]} {
            lappend order $group
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + abs($value) * $scale}]
    }
    close $in
    if {![dict exists $groups total]} {
        error "$name.txt: no total"
    }
    puts "$name ($unit)"
    foreach group $order {
        puts [format "  %-22s %9.2f" $group [dict get $groups $group]]
    }
}
