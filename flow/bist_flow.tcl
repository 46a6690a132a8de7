# =============================================================
# bist_flow.tcl  Stock ORFS run of the March C- engine
# =============================================================
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "bist_flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work $root/build/bist_flow
}

# -------------------------------------------------------------
# Run folder and hooks
# -------------------------------------------------------------
# Earlier results would let make skip steps whose hooks or settings changed.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}

proc write_hook {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation, each of which runs in a session of its own.
set padding "set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1\n"
write_hook $work/padding.tcl $padding

# The port delays count from the clock tree's mean arrival, which exists only
# after CTS, so the SDC is read again there before timing repair.
write_hook $work/post_cts.tcl [string cat $padding {
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
}]

# -------------------------------------------------------------
# Flow
# -------------------------------------------------------------
set env(TMPDIR) /tmp
set arguments [list \
    --file=$env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/config.mk \
    WORK_HOME=$work \
    NUM_CORES=2 \
    PRE_DETAIL_PLACE_TCL=$work/padding.tcl \
    PRE_REPAIR_TIMING_POST_PLACE_TCL=$work/padding.tcl \
    PRE_CTS_TCL=$work/padding.tcl \
    POST_CTS_TCL=$work/post_cts.tcl \
    PRE_GLOBAL_ROUTE_TCL=$work/padding.tcl]

# make runs in the run folder, where the steps leave their stray files.
cd $work
set start [clock seconds]
set failed [catch {exec make {*}$arguments >& $work/flow.log}]
set seconds [expr {[clock seconds] - $start}]

set file [open $work/flow.log a]
puts $file "bist_flow: wall time $seconds s"
close $file

if {$failed} {
    fail "the flow failed after $seconds s, see $work/flow.log"
}

# -------------------------------------------------------------
# Figures
# -------------------------------------------------------------
# The final metrics hold the worst slack over both corners.
set logs $work/logs/sky130hd/diem_bist/base

proc metric {path key} {
    if {[catch {open $path} file]} {
        fail "no $path"
    }
    set text [read $file]
    close $file
    if {![regexp "\"$key\": (\[-+0-9.eE\]+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $key in $path"
    }
    return $value
}

set drc      [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antennas [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set setup    [metric $logs/6_report.json finish__timing__setup__ws]
set hold     [metric $logs/6_report.json finish__timing__hold__ws]

puts "route_violations = [expr {int($drc) + int($antennas)}]"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
