#!/usr/bin/env tclsh
# =============================================================
# sim_cost.tcl  ngspice time and memory of a sign-off run
# =============================================================
# Reads the rusage lines that every deck prints at the end of its control
# block, in each ngspice log under the sign-off folders given (make
# sim-cost gives each configuration's), and prints one table by bench and
# corner and one by bench. A log of an ngspice run without its rusage lines is an
# error, so a crashed or cut run is never counted as free.
#
# The time is ngspice's own elapsed time. Every run is on one thread, so
# it is the run's CPU time as long as no more runs share the machine than
# it has cores.

set fields {
    seconds   {Total elapsed time \(seconds\) = ([0-9.eE+-]+)}
    megabytes {Maximum ngspice program size = +([0-9.eE+-]+) MB\.?}
    expansion {Subckt and Param expansion time = ([0-9.eE+-]+)}
    accepted  {Accepted timepoints = ([0-9]+)}
    rejected  {Rejected timepoints = ([0-9]+)}
}

proc fail {message} {
    puts stderr "sim_cost: $message"
    exit 1
}

# Every file under a folder, depth first.
proc files_under {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# The rusage figures of one ngspice log, or an empty list for a log that
# no ngspice run wrote.
proc rusage {path} {
    global fields
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Circuit: } $text]} {
        return {}
    }
    set result {}
    foreach {name pattern} $fields {
        set values [regexp -all -line -inline "^$pattern\\s*\$" $text]
        if {[llength $values] == 0} {
            fail "$path: no $name in its rusage lines; the run ended early"
        }
        set value [lindex $values end]
        if {![string is double -strict $value]} {
            fail "$path: cannot read $name '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Bench, part and corner of a log, from its place in a sign-off folder:
# spec/BENCH/RUN/run.log for a deck (no part), spec/BENCH/RUN/PART/PART.log
# for the decks that a command bench runs. Faults keep their runs under
# their own name in front.
proc place {relative} {
    set parts [file split $relative]
    set at [lsearch -exact $parts spec]
    if {$at < 0 || [llength $parts] < $at + 4} {
        fail "$relative: not under spec/BENCH/RUN"
    }
    set bench [lindex $parts [expr {$at + 1}]]
    set prefix [lrange $parts 0 [expr {$at - 1}]]
    if {[lindex $prefix end] eq "run"} {
        set prefix [lrange $prefix 0 end-1]
    }
    if {[llength $prefix] > 0} {
        set bench "[join $prefix /]/$bench"
    }
    set run [lindex $parts [expr {$at + 2}]]
    regsub {_sample_[0-9]+$} $run {} corner
    set rest [lrange $parts [expr {$at + 3}] end]
    set part [expr {[llength $rest] > 1 ? [lindex $rest 0] : ""}]
    return [list $bench $part $corner]
}

# -------------------------------------------------------------
# Collect
# -------------------------------------------------------------
set folders $argv
if {[llength $folders] == 0} {
    fail "usage: tclsh scripts/sim_cost.tcl FOLDER..."
}

set groups [dict create]
set runs 0
foreach folder $folders {
    if {![file isdirectory $folder]} {
        fail "$folder: no such folder"
    }
    set config [file tail [file normalize $folder]]
    foreach path [files_under $folder] {
        if {[file extension $path] ne ".log"} {
            continue
        }
        set cost [rusage $path]
        if {[llength $cost] == 0} {
            continue
        }
        set relative [string range $path [expr {[string length $folder] + 1}] end]
        lassign [place $relative] bench part corner
        set key [list $config $bench $part $corner]
        if {![dict exists $groups $key]} {
            dict set groups $key {runs 0 seconds 0 longest 0 expansion 0 accepted 0 rejected 0 megabytes 0}
        }
        set group [dict get $groups $key]
        dict incr group runs
        dict set group seconds   [expr {[dict get $group seconds] + [dict get $cost seconds]}]
        dict set group longest   [expr {max([dict get $group longest], [dict get $cost seconds])}]
        dict set group expansion [expr {max([dict get $group expansion], [dict get $cost expansion])}]
        dict set group accepted  [expr {[dict get $group accepted] + [dict get $cost accepted]}]
        dict set group rejected  [expr {[dict get $group rejected] + [dict get $cost rejected]}]
        dict set group megabytes [expr {max([dict get $group megabytes], [dict get $cost megabytes])}]
        dict set groups $key $group
        incr runs
    }
}
if {$runs == 0} {
    fail "no ngspice log in [join $folders {, }]"
}

# -------------------------------------------------------------
# Tables
# -------------------------------------------------------------
proc minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

puts "| Configuration | Bench | Corner | Runs | CPU min | Longest run min | Expansion s | Accepted | Rejected | Peak MB |"
puts "|---|---|---|---|---|---|---|---|---|---|"
set benches [dict create]
foreach key [lsort -dictionary [dict keys $groups]] {
    lassign $key config bench part corner
    set group [dict get $groups $key]
    set label [expr {$part eq "" ? $bench : "$bench/$part"}]
    puts "| $config | $label | $corner | [dict get $group runs] | [minutes [dict get $group seconds]] |\
          [minutes [dict get $group longest]] | [format %.1f [dict get $group expansion]] |\
          [dict get $group accepted] | [dict get $group rejected] | [format %.0f [dict get $group megabytes]] |"
    set total [list $config $bench]
    if {![dict exists $benches $total]} {
        dict set benches $total {runs 0 seconds 0 longest 0 megabytes 0}
    }
    set sum [dict get $benches $total]
    dict incr sum runs [dict get $group runs]
    dict set sum seconds   [expr {[dict get $sum seconds] + [dict get $group seconds]}]
    dict set sum longest   [expr {max([dict get $sum longest], [dict get $group longest])}]
    dict set sum megabytes [expr {max([dict get $sum megabytes], [dict get $group megabytes])}]
    dict set benches $total $sum
}

puts ""
puts "| Configuration | Bench | Runs | CPU min | Longest run min | Peak MB |"
puts "|---|---|---|---|---|---|"
set all 0
set longest 0
set peak 0
foreach key [lsort -dictionary [dict keys $benches]] {
    lassign $key config bench
    set sum [dict get $benches $key]
    puts "| $config | $bench | [dict get $sum runs] | [minutes [dict get $sum seconds]] |\
          [minutes [dict get $sum longest]] | [format %.0f [dict get $sum megabytes]] |"
    set all     [expr {$all + [dict get $sum seconds]}]
    set longest [expr {max($longest, [dict get $sum longest])}]
    set peak    [expr {max($peak, [dict get $sum megabytes])}]
}
puts "| all | | $runs | [minutes $all] | [minutes $longest] | [format %.0f $peak] |"
