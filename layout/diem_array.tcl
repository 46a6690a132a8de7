# =============================================================
# diem_array.tcl  drawn bitcell array with dummy ring
# =============================================================
set top  [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $top build layout]

# Magic puts its whole command line in argv, so the array's name, rows,
# columns and supply port are the words after this script's name.
set words [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[llength $words] != 4} {
    puts stderr "usage: magic ... diem_array.tcl NAME ROWS COLUMNS SUPPLY"
    quit -noprompt
}
lassign $words array_name rows cols supply

# -------------------------------------------------------------
# Device sizes from diem_bitcell
# -------------------------------------------------------------
set source [open [file join $top spice diem_bitcell.spice]]
set found [dict create]
while {[gets $source line] >= 0} {
    if {[regexp {^x(pd|pu|ax)([12])\s+(?:\S+\s+){4}(\S+)\s+w=(\S+)\s+l=(\S+)} \
             $line -> role side kind wide long]} {
        dict set found $role$side [list $kind $wide $long]
    }
}
close $source
foreach {role kind} {pd sky130_fd_pr__nfet_01v8 pu sky130_fd_pr__pfet_01v8 ax sky130_fd_pr__nfet_01v8} {
    if {![dict exists $found ${role}1] || ![dict exists $found ${role}2]} {
        error "diem_bitcell has no ${role}1 and ${role}2"
    }
    if {[dict get $found ${role}1] ne [dict get $found ${role}2]} {
        error "diem_bitcell ${role}1 and ${role}2 differ, and the halves are drawn alike"
    }
    lassign [dict get $found ${role}1] model($role) w($role) l($role)
    if {$model($role) ne $kind} {
        error "diem_bitcell $role is $model($role), drawn as $kind"
    }
}

# -------------------------------------------------------------
# Drawing helpers, in um on the 5 nm grid
# -------------------------------------------------------------
proc snap5 {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc square {layer x y size} {
    rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# A rectangle placed by its distance u from the centre line of the cell,
# painted on both halves.
proc pair {layer u1 y1 u2 y2} {
    global centre
    rect $layer [expr {$centre + $u1}] $y1 [expr {$centre + $u2}] $y2
    rect $layer [expr {$centre - $u2}] $y1 [expr {$centre - $u1}] $y2
}

proc spot {layer u y across up} {
    pair $layer [expr {$u - $across}] [expr {$y - $up}] [expr {$u + $across}] [expr {$y + $up}]
}

# The generator is asked for no gate contacts, so the device is
# symmetric and its gate centre is the centre of its bounding box.
proc device {name role x y} {
    global model w l
    box 0 0 0 0
    magic::gencell sky130::$model($role) $name w $w($role) l $l($role) m 1 nf 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[snap5 $x] - ($x1 + $x2) / 400.0}]
    set dy [expr {[snap5 $y] - ($y1 + $y2) / 400.0}]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
}

# -------------------------------------------------------------
# Cell plan
# -------------------------------------------------------------
# Rows from the bottom edge: word line, access devices, pull-downs, the
# latch gate contacts, pull-ups and the vdd rail. Across, q and qb lie
# inside, the gates at u = gate, and the bitline and supply side of every
# device outside. Both taps sit at the cell edge and merge with the
# neighbour's.
foreach role {pd pu ax} {
    set contact($role) [expr {$l($role) / 2 + 0.145}]
    set reach($role)   [expr {$l($role) / 2 + 0.29}]
}
set tap       0.295
set rail      0.26
set gate      [snap5 [expr {max($reach(pu), $reach(pd), $reach(ax)) + 0.14}]]
set edge      [snap5 [expr {$gate + $reach(pu) + 0.27 + $tap}]]
set outboard  [expr {$gate + 0.3}]
set inner     [expr {$gate - ($contact(pd) + $contact(pu)) / 2}]
set bl_u      [expr {$gate + $contact(ax)}]
set vdd_u     [expr {$gate + $contact(pu)}]
set centre    $edge
set pitch_x   [expr {2 * $edge}]

# The generator's pfet well reaches 0.31 past the diffusion, over the
# gate end, and so sets the gap between pull-downs and pull-ups.
set wl_y      0.27
set ax_bottom [expr {$wl_y + 0.085 + 0.19}]
set pd_bottom [expr {$ax_bottom + $w(ax) + 0.47}]
set pd_top    [expr {$pd_bottom + $w(pd)}]
set pu_bottom [expr {$pd_top + 0.34 + 0.31}]
set pu_top    [expr {$pu_bottom + $w(pu)}]
set latch_y   [expr {($pd_top + $pu_bottom) / 2}]
set cross_y   [expr {$latch_y - 0.37}]
set ax_y      [expr {$ax_bottom + $w(ax) / 2}]
set pd_y      [expr {$pd_bottom + $w(pd) / 2}]
set pu_y      [expr {$pu_bottom + $w(pu) / 2}]
set pitch_y   [snap5 [expr {$pu_top + 0.13 + 0.21 - ($wl_y - 0.165)}]]

# -------------------------------------------------------------
# Bitcell
# -------------------------------------------------------------
cellname create diem_cell
load diem_cell

device xax1 ax [expr {$centre - $gate}] $ax_y
device xax2 ax [expr {$centre + $gate}] $ax_y
device xpd1 pd [expr {$centre - $gate}] $pd_y
device xpd2 pd [expr {$centre + $gate}] $pd_y
device xpu1 pu [expr {$centre - $gate}] $pu_y
device xpu2 pu [expr {$centre + $gate}] $pu_y

# well and taps
rect nwell -0.18 [expr {$pu_bottom - 0.31}] [expr {$pitch_x + 0.18}] [expr {$pu_top + 0.31}]
pair psd [expr {$edge - $tap}] $pd_bottom $edge $pd_top
pair nsd [expr {$edge - $tap}] $pu_bottom $edge $pu_top
spot psc [expr {$edge - 0.17}] $pd_y 0.085 0.085
spot nsc [expr {$edge - 0.17}] $pu_y 0.085 0.085

# word-line gate contacts
spot poly $gate $wl_y 0.135 0.165
spot pc   $gate $wl_y 0.085 0.085
spot li   $gate $wl_y 0.165 0.085
spot mcon $gate $wl_y 0.085 0.085
spot m1   $gate $wl_y 0.185 0.115

# latch gates, joined between the rows and contacted outboard
pair poly [expr {$gate - $l(pd) / 2}] $pd_top [expr {$gate + $l(pd) / 2}] $pu_bottom
pair poly [expr {$gate - $l(pu) / 2}] [expr {$latch_y - 0.165}] [expr {$gate + $l(pu) / 2}] $pu_bottom
pair poly [expr {$gate - $l(pd) / 2}] [expr {$latch_y - 0.165}] \
          [expr {$outboard + 0.135}] [expr {$latch_y + 0.165}]
spot pc   $outboard $latch_y 0.085 0.085
spot li   $outboard $latch_y 0.165 0.085
spot mcon $outboard $latch_y 0.085 0.085

# storage nodes
pair li [expr {$gate - $contact(pu) - 0.085}] [expr {$ax_bottom + 0.06}] \
        [expr {$gate - $contact(pd) + 0.085}] [expr {$pu_top - 0.06}]

# vss from the pull-down source and the tap to the rail
pair li   [expr {$gate + $contact(pd) - 0.085}] [expr {$pd_bottom + 0.06}] $edge [expr {$pd_top - 0.06}]
spot mcon [expr {$edge - 0.19}] $pd_y 0.085 0.085
spot via  [expr {$edge - 0.19}] $pd_y 0.13 0.13
pair m1   [expr {$edge - 0.32}] [expr {$pd_y - 0.16}] $edge [expr {$pd_y + 0.16}]
pair m2   [expr {$edge - 0.32}] [expr {$pd_y - 0.16}] $edge [expr {$pd_y + 0.16}]

# vdd from the pull-up source and the tap to the rail
pair li   [expr {$vdd_u - 0.085}] [expr {$pu_bottom + 0.06}] $edge [expr {$pu_top - 0.06}]
pair li   [expr {$vdd_u - 0.085}] [expr {$pu_bottom + 0.06}] [expr {$vdd_u + 0.085}] [expr {$pitch_y - 0.03}]
spot mcon $vdd_u [expr {$pitch_y - 0.115}] 0.085 0.085
spot m1   $vdd_u [expr {$pitch_y - $rail / 2}] 0.185 [expr {$rail / 2}]

# bitline contacts
spot mcon $bl_u $ax_y 0.085 0.085
spot via  $bl_u $ax_y 0.13 0.13
spot m1   $bl_u $ax_y 0.13 0.16
spot m2   $bl_u $ax_y 0.13 0.16

# Cross-coupling. The two wires must cross the centre line on one layer,
# so qb runs a track lower and steps up to its gate contact.
set q_x  [expr {$centre - $inner}]
set qb_x [expr {$centre + $inner}]
square mcon $q_x  $latch_y 0.085
square mcon $qb_x $cross_y 0.085
rect m1 [expr {$q_x - 0.145}] [expr {$latch_y - 0.115}] \
        [expr {$centre + $outboard + 0.145}] [expr {$latch_y + 0.115}]
rect m1 [expr {$centre - $outboard - 0.115}] [expr {$cross_y - 0.115}] \
        [expr {$qb_x + 0.145}] [expr {$cross_y + 0.115}]
rect m1 [expr {$centre - $outboard - 0.115}] [expr {$cross_y - 0.115}] \
        [expr {$centre - $outboard + 0.115}] [expr {$latch_y + 0.145}]

# -------------------------------------------------------------
# Array
# -------------------------------------------------------------
cellname create $array_name
load $array_name
set width  [expr {($cols + 2) * $pitch_x}]
set height [expr {($rows + 2) * $pitch_y}]
set first  $pitch_x
set last   [expr {($cols + 1) * $pitch_x}]
set bottom $pitch_y
set roof   [expr {($rows + 1) * $pitch_y}]

set order {}
for {set r 0} {$r < $rows} {incr r} { lappend order wl$r }
for {set c 0} {$c < $cols} {incr c} { lappend order bl$c }
for {set c 0} {$c < $cols} {incr c} { lappend order blb$c }
lappend order $supply vss

# Ports are numbered in the order of the array's netlist.
proc pin {name layer x1 y1 x2 y2} {
    global order
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
}

proc tie {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via $x $y 0.13
}

# cells
for {set g 0} {$g <= $rows + 1} {incr g} {
    for {set h 0} {$h <= $cols + 1} {incr h} {
        if {$g == 0 || $g == $rows + 1 || $h == 0 || $h == $cols + 1} {
            set name xd${g}_$h
        } else {
            set name xr[expr {$g - 1}]c[expr {$h - 1}]
        }
        box 0 0 0 0
        getcell diem_cell child 0 0 parent [snap5 [expr {$h * $pitch_x}]]um \
            [snap5 [expr {$g * $pitch_y}]]um
        identify $name
    }
}

# rails, the supply along the top of every row, vss along every column edge
for {set g 1} {$g <= $rows + 2} {incr g} {
    set y [expr {$g * $pitch_y}]
    rect m1 0 [expr {$y - $rail}] $width $y
}
for {set h 0} {$h <= $cols + 2} {incr h} {
    set x [expr {min(max($h * $pitch_x, 0.14), $width - 0.14)}]
    rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $height
    lappend vss_rails $x
}

# The vss rails are joined by a metal3 strap across each ring row. It
# overhangs the edge rails' vias by the enclosure rule, inside the well's
# overhang.
foreach g [list 0 [expr {$rows + 1}]] {
    set y [expr {($g + 0.5) * $pitch_y}]
    rect m3 -0.03 [expr {$y - 0.165}] [expr {$width + 0.03}] [expr {$y + 0.165}]
    foreach x $vss_rails { square via2 $x $y 0.14 }
}

# A ring cell is held written with a 0, its word line on the supply, bl
# on vss and blb on the supply, so that it has one stable state and draws
# no crowbar current. A ring cell with its word line on vss and both
# bitlines on the supply keeps both states, and ngspice's operating point
# can leave it balanced at mid-supply with both of its inverters
# conducting.
set blb_left  [expr {$centre + $bl_u}]
set blb_right [expr {($cols + 1) * $pitch_x + $centre + $bl_u}]

# Word lines. The ring rows carry a line of their own and the ring
# columns a segment, cut 0.14 um inside the core's edge. Both are tied
# to the ring columns' blb, which is on the supply.
for {set g 0} {$g <= $rows + 1} {incr g} {
    set y [expr {$g * $pitch_y + $wl_y}]
    if {$g == 0 || $g == $rows + 1} {
        rect m1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    } else {
        rect m1 0 [expr {$y - 0.115}] [expr {$first + 0.16}] [expr {$y + 0.115}]
        rect m1 [expr {$last - 0.16}] [expr {$y - 0.115}] $width [expr {$y + 0.115}]
        rect m1 [expr {$first + 0.30}] [expr {$y - 0.115}] [expr {$last - 0.30}] [expr {$y + 0.115}]
        pin wl[expr {$g - 1}] m1 [expr {$first + 0.30}] [expr {$y - 0.115}] \
            [expr {$first + 0.60}] [expr {$y + 0.115}]
    }
    tie $blb_left $y
    tie $blb_right $y
}

# Bitlines, cut the same way at the top and bottom of the core. In the
# ring, blb is tied to the supply rails, and bl to the cell's own vss tap
# by a metal1 strap from its contact.
for {set h 0} {$h <= $cols + 1} {incr h} {
    foreach side {-1 1} line {bl blb} {
        set x [expr {$h * $pitch_x + $centre + $side * $bl_u}]
        if {$h == 0 || $h == $cols + 1} {
            rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
            set ties {}
            for {set g 1} {$g <= $rows + 2} {incr g} { lappend ties [expr {$g * $pitch_y}] }
        } else {
            rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $bottom
            rect m2 [expr {$x - 0.07}] [expr {$roof + 0.14}] [expr {$x + 0.07}] $height
            rect m2 [expr {$x - 0.07}] [expr {$bottom + 0.14}] [expr {$x + 0.07}] $roof
            pin $line[expr {$h - 1}] m2 [expr {$x - 0.07}] [expr {$bottom + 0.14}] \
                [expr {$x + 0.07}] [expr {$bottom + 0.44}]
            set ties [list $bottom $height]
        }
        if {$line eq "blb"} {
            foreach y $ties { tie $x [expr {$y - $rail / 2}] }
        }
    }
}

for {set g 0} {$g <= $rows + 1} {incr g} {
    for {set h 0} {$h <= $cols + 1} {incr h} {
        if {$g == 0 || $g == $rows + 1 || $h == 0 || $h == $cols + 1} {
            set x [expr {$h * $pitch_x}]
            set y [expr {$g * $pitch_y}]
            rect m1 [expr {$x + 0.05}] [expr {$y + $ax_y - 0.115}] \
                [expr {$x + $centre - $bl_u}] [expr {$y + $ax_y + 0.115}]
            rect m1 [expr {$x + 0.05}] [expr {$y + $ax_y - 0.115}] \
                [expr {$x + 0.30}] [expr {$y + $pd_y}]
        }
    }
}

pin $supply m1 0 [expr {$pitch_y - $rail}] 0.6 $pitch_y
pin vss m2 0 [expr {$pitch_y + 0.6}] 0.14 [expr {$pitch_y + 1.2}]

# -------------------------------------------------------------
# Output
# -------------------------------------------------------------
puts [format "%s: cell %.3f x %.3f um, array %.2f x %.2f um" \
          $array_name $pitch_x $pitch_y $width $height]
file mkdir $out
cd $out
writeall force $array_name diem_cell {*}[cellname list children diem_cell]
load $array_name
gds write $array_name.gds
quit -noprompt
