# =============================================================
# wire_cap.tcl  capacitance per micrometre of the periphery's wires
# =============================================================
set top [file normalize [file join [file dirname [info script]] ..]]
set out [file join $top build wire_cap]
file mkdir $out
cd $out

# A 20 um wire between two grounded neighbours at the planned pitch, the
# way a routed bus sees it. The array's bitline (5.2 fF on 33.7 um)
# bounds the result from above.
set length 20
set planned {
    li1    0.17 0.51
    metal1 0.14 0.56
    metal2 0.14 0.56
}

set report [open wire_cap.txt w]
puts $report [format "%-8s %8s %8s %10s" layer width_um pitch_um ff_per_um]
foreach {layer width pitch} $planned {
    load wire_$layer
    foreach {name offset} [list below 0 wire $pitch above [expr {2 * $pitch}]] {
        box 0um ${offset}um ${length}um [expr {$offset + $width}]um
        paint $layer
        label $name c $layer
    }
    extract all
    ext2spice cthresh 0
    ext2spice

    # every capacitor on the middle wire, to its neighbours and to substrate
    set total 0.0
    set netlist [open wire_$layer.spice]
    while {[gets $netlist line] >= 0} {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> a b value]
            && ($a eq "wire" || $b eq "wire")} {
            set total [expr {$total + $value}]
        }
    }
    close $netlist
    if {$total == 0.0} {
        puts stderr "wire_cap: no capacitance on the $layer wire"
        exit 1
    }
    puts $report [format "%-8s %8.2f %8.2f %10.3f" $layer $width $pitch [expr {$total / $length}]]
}
close $report
quit -noprompt
