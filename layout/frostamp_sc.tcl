units internal
snap internal
drc off
load frostamp_sc

# HELPERS

# Guard rings get met1 contacts on their top and bottom edges only, because with all four
# sides the generator's corner contacts break mcon spacing. close_ring lays met1 over the sides.
set ring {viagb 100 viagt 100}

proc grid_units {value} {
    return [expr {round($value * 200)}]
}

proc area {x1 y1 x2 y2} {
    box [grid_units [expr {min($x1, $x2)}]] [grid_units [expr {min($y1, $y2)}]] \
        [grid_units [expr {max($x1, $x2)}]] [grid_units [expr {max($y1, $y2)}]]
}

proc rectangle {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hline {layer y x1 x2 width} {
    rectangle $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rectangle $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {kind x y {width 0} {height 0}} {
    set size [dict get {via1 0.26 via2 0.3 via3 0.34} $kind]
    if {$width == 0} {set width $size}
    if {$height == 0} {set height $size}
    area [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::${kind}_draw
}

# met2 up to met4, with enough met3 for its minimum area
proc riser {x y} {
    via via2 $x $y
    via via3 $x $y
    rectangle metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# met1 up to met4
proc stack {x y} {
    rectangle metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 $x $y
    rectangle metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    riser $x $y
}

# a via1 on a ring edge, with met1 and met2 pads around it
proc ring_via {x y} {
    rectangle metal1 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    via via1 $x $y
    rectangle metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc label_net {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# the generator puts a cell's corner at the box, so each one is moved to sit on its origin
proc place {name device x y orientation args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set cell [instance list celldef $name]
    delete
    box [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    getcell $cell {*}$orientation child 0 0
    identify $name
}

# side is the edge that holds the gate contacts
proc transistor {name device x y w l nf side args} {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place $name sky130_fd_pr__$device $x $y {} w $w l $l nf $nf {*}$contacts {*}$::ring {*}$args
    set ::device($name) [list $x $y $w $l $nf $side [string index $device 0]]
    close_ring $name
}

# GENERATOR GEOMETRY
# Offsets from the device centre, as the kit's mos_draw lays them out: gate contact
# centre, diffusion shift away from the contacts, and guard ring centre line.

# contacted pitch, which the minimum length widens
proc pitch {l} {
    expr {max($l + 0.29, 0.48)}
}

proc column {name i} {
    lassign $::device($name) x y w l nf
    expr {$x + ($i - $nf / 2.0) * [pitch $l]}
}

proc finger {name j} {
    lassign $::device($name) x y w l
    expr {[column $name $j] + [pitch $l] / 2.0}
}

# Several fingers at the minimum length leave no room for a row of gate contacts, so the
# generator puts every other contact on the far side, even with topc or botc cleared.
proc staggered {name} {
    lassign $::device($name) x y w l nf
    expr {$nf > 1 && $l < 0.26}
}

proc pad {name} {
    lassign $::device($name) x y w l nf side kind
    if {[staggered $name]} {
        set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    } else {
        set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.12 : 0.14)}]
    }
    expr {$side eq "top" ? $y + $offset : $y - $offset}
}

proc far_pad {name} {
    set y [lindex $::device($name) 1]
    expr {2 * $y - [pad $name]}
}

# centre of the diffusion, which the generator moves away from a single row of contacts
proc middle {name} {
    lassign $::device($name) x y w l nf side kind
    if {[staggered $name]} {return $y}
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    expr {$side eq "top" ? $y - $shift : $y + $shift}
}

proc ring_height {name} {
    lassign $::device($name) x y w l nf side kind
    if {[staggered $name]} {
        return [expr {$w / 2.0 + ($kind eq "n" ? 0.785 : 0.83)}]
    }
    expr {$w / 2.0 + ($kind eq "n" ? 0.63 : 0.655)}
}

proc far_ring {name} {
    lassign $::device($name) x y w l nf side
    expr {$side eq "top" ? $y - [ring_height $name] : $y + [ring_height $name]}
}

proc near_ring {name} {
    lassign $::device($name) x y w l nf side
    expr {$side eq "top" ? $y + [ring_height $name] : $y - [ring_height $name]}
}

proc ring_edge {name sign} {
    lassign $::device($name) x y w l nf
    expr {$x + $sign * ($nf * [pitch $l] / 2.0 + 0.57)}
}

# WIRING

proc close_ring {name} {
    set y [lindex $::device($name) 1]
    set half [expr {[ring_height $name] + 0.115}]
    foreach sign {-1 1} {
        set x [ring_edge $name $sign]
        rectangle metal1 [expr {$x - 0.115}] [expr {$y - $half}] [expr {$x + 0.115}] [expr {$y + $half}]
    }
}

# source or drain columns straight to the guard ring on the side away from the gates
proc jumper {name columns} {
    set far [far_ring $name]
    set y [middle $name]
    foreach i $columns {
        set x [column $name $i]
        rectangle metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $far
    }
}

# Vias on neighbouring columns at the minimum pitch: met1 is widened by only 0.03 um a side,
# since the kit's via1_draw leaves 0.12 um between them.
proc strap {name y x1 x2 columns {width 0.8}} {
    rectangle metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    set half [expr {($width - 0.3) / 2.0}]
    foreach i $columns {
        set x [column $name $i]
        rectangle via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
        rectangle metal1 [expr {$x - 0.16}] [expr {$y - $half - 0.06}] [expr {$x + 0.16}] [expr {$y + $half + 0.06}]
    }
}

# CAPACITOR ARRAY
# Nine equal units on a 27.06 by 26.6 um pitch, Cf in the middle. Each unit's generator brings
# its bottom plate up to a met4 strip on one side, so Cs west and Cs east are mirrored to keep
# the sum bridges clear of those strips, and Cs east reaches sum through the upper gap.
set pitch_x 27.06
set pitch_y 26.6
set units {
    xcf 0 0 {}
    xcs1 0 1 {}
    xcs2 0 -1 {}
    xcs3 -1 0 {h}
    xcs4 1 0 {h}
    xdummy1 -1 1 {}
    xdummy2 1 1 {}
    xdummy3 -1 -1 {}
    xdummy4 1 -1 {}
}
foreach {name column row orientation} $units {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y $orientation w 22.2 l 22.2
}

# sum bridges on met4
set gap_y [expr {$pitch_y / 2.0}]
vline metal4 0 10.7 [expr {$pitch_y - 10.7}] 2
vline metal4 0 [expr {10.7 - $pitch_y}] -10.7 2
hline metal4 0 -15.6 -11.4 2
vline metal4 18.2 10.7 [expr {$gap_y + 0.7}] 1.4
hline metal4 $gap_y -1 18.9 1.4

# out from Cf's plate through the lower gap, 1.6 um from every MIM edge
rectangle metal3 10.0 [expr {-$gap_y - 0.6}] 12.03 -11.0
hline metal3 -$gap_y 10.0 43.6 1.2
vline metal3 43.0 [expr {-$gap_y - 0.6}] -5.8 1.2

# bottom plates of Cs, gathered on met2 around the array
foreach {x y} {0 39.2 0 -39.2} {
    vline metal3 $x [expr {$y > 0 ? 37.0 : -39.7}] [expr {$y > 0 ? 39.7 : -37.0}] 2
    via via2 $x $y 0.6 0.6
}
hline metal3 0 -41.6 -38.8 2
via via2 -41.0 0 0.6 0.6
hline metal3 -4.8 38.8 41.6 1
via via2 41.0 -4.8 0.6 0.6
hline metal2 39.2 -41.5 0.5 1
vline metal2 -41.0 -39.7 39.7 1
hline metal2 -39.2 -41.5 41.5 1
vline metal2 41.0 -39.7 -4.3 1

# dummies: top plate to its strip, then out to vssa
foreach {column row} {-1 1 1 1 -1 -1 1 -1} {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rectangle metal4 [expr {$x + 10.0}] [expr {$y - 1}] [expr {$x + 11.8}] [expr {$y + 1}]
    set edge [expr {$x + $column * 12.03}]
    set tap [expr {$column * 44.0}]
    hline metal3 $y [expr {$edge - $column * 0.2}] [expr {$tap + $column * 0.3}] 1
    via via2 $tap $y 0.6 0.6
    via via1 $tap $y 0.6 0.6
}

# vssa frame around the array
foreach side {-1 1} {
    hline metal1 [expr {$side * 44.0}] -44.5 44.5 1
    vline metal1 [expr {$side * 44.0}] -44.5 44.5 1
}
label_net vssa metal1 0 -44.0

# SWITCHES
# One deep n-well holds three p-wells, split by n-well walls: sum (xdumn), well_fb (xs3n and
# xwell_on) and bottom (xs2n and xs1n). The pfets sit in a row below, 4.7 um from the deep
# n-well. Between the rows run sum (met4), bottom (met2) and out (met3), each on its own
# layer, so that the gate lines, which leave upward and downward, meet none of them.
set nmos_y 6.0
set pmos_y -12.8
set sum_y -3.5
set bottom_y -4.8
set out_y -6.3
set trim_side 3.5
set switch_width 4
set dumn_width 4.73
set dump_width 12
set north {phi1d 52.0 phi2d 50.8 phi1en 49.6 phi1ep 48.4 well_on 47.2}
set south {phi1b -52.0 phi2b -50.8 phi1ep -49.6 phi1eq -48.4 well_off -47.2}

# deep n-well with its n+ ring brought up to met1 all round
proc deep_well {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set left [expr {$x1 - 0.03}]
    set right [expr {$x2 + 0.03}]
    set low [expr {$y1 - 0.03}]
    set high [expr {$y2 + 0.03}]
    foreach y [list $low $high] {
        hline metal1 $y [expr {$left - 0.145}] [expr {$right + 0.145}] 0.29
        for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.6}]} {
            rectangle mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    foreach x [list $left $right] {
        vline metal1 $x [expr {$low - 0.145}] [expr {$high + 0.145}] 0.29
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.5} {set y [expr {$y + 0.6}]} {
            rectangle mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# The far row of gate contacts is joined on met1 and brought round the device's side on met2
# to the gate line, which leaves from the near row.
proc gate_hook {name sign target} {
    lassign $::device($name) x y w l nf side kind
    set near_parity [expr {$side eq "top" ? 1 : 0}]
    set near {}
    set far {}
    for {set j 0} {$j < $nf} {incr j} {
        if {$j % 2 == $near_parity} {lappend near $j} else {lappend far $j}
    }
    set pick [expr {$sign < 0 ? 0 : "end"}]
    set near_finger [lindex $near $pick]
    set far_finger [lindex $far $pick]
    gate_bar_at $name [pad $name] [lindex $near 0] [lindex $near end]
    gate_bar_at $name [far_pad $name] [lindex $far 0] [lindex $far end]

    set gate_x [finger $name $near_finger]
    set far_x [finger $name $far_finger]
    set side_x [expr {[ring_edge $name $sign] + $sign * 0.55}]
    set outward [expr {$side eq "top" ? 0.6 : -0.6}]
    set hook_y [expr {[near_ring $name] + $outward}]
    via via1 $gate_x [pad $name]
    via via1 $far_x [far_pad $name]
    hline metal2 [far_pad $name] $far_x $side_x 0.26
    vline metal2 $side_x [far_pad $name] $hook_y 0.26
    hline metal2 $hook_y $side_x $gate_x 0.26
    vline metal2 $gate_x [pad $name] $target 0.3
    via via2 $gate_x $target
    return $gate_x
}

proc gate_bar_at {name y first last} {
    rectangle metal1 [expr {[finger $name $first] - 0.145}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + 0.145}] [expr {$y + 0.115}]
}

proc gate_single {name target} {
    set x [lindex $::device($name) 0]
    via via1 $x [pad $name]
    vline metal2 $x [pad $name] $target 0.3
    via via2 $x $target
    return $x
}

deep_well 47.0 -2.0 75.0 14.0
foreach {x1 x2} {52.47 53.97 62.225 63.725} {
    rectangle nwell $x1 -2.0 $x2 14.0
}

# The feedback switch and its nmos dummy are shorter than the row. Their diffusion starts
# where the row's does, so that the sum and out straps cross them at the row's heights.
set base [expr {$nmos_y - 5.0}]
transistor xdumn nfet_01v8 50.25 [expr {$base + $dumn_width / 2.0}] $dumn_width 0.15 3 top
transistor xs3n nfet_01v8 56.63 [expr {$base + $switch_width / 2.0}] $switch_width 0.15 4 top
transistor xwell_on nfet_01v8 60.05 [expr {$nmos_y - 5.785 + 1.13}] 1 0.5 1 top
transistor xs2n nfet_01v8 66.4 $nmos_y 10 0.15 4 top
transistor xs1n nfet_01v8 70.74 $nmos_y 10 0.15 6 top

# xdump hangs from the vdda rail, level with the other pfets' rings
set rail [expr {$pmos_y + 5.83}]
transistor xdump pfet_01v8 50.25 [expr {$rail - $dump_width / 2.0 - 0.655}] $dump_width 0.15 1 bottom
transistor xs3p pfet_01v8 56.63 [expr {$rail - $switch_width / 2.0 - 0.83}] $switch_width 0.15 4 bottom
transistor xwell_off nfet_01v8 60.05 -9.13 1 0.15 1 bottom
transistor xs2p pfet_01v8 66.4 $pmos_y 10 0.15 4 bottom
transistor xs1p pfet_01v8 70.74 $pmos_y 10 0.15 6 bottom

# one n-well under xs2p and xs1p, whose own wells would sit too close
rectangle nwell 67.9 [expr {$pmos_y - 6.095}] 68.8 [expr {$pmos_y + 6.095}]

# gates to the phase lines above and below, hooks on the side away from sum
set ends {}
foreach {name sign line} {xdumn -1 phi1ep xs3n 1 phi1en xs2n -1 phi2d xs1n 1 phi1d} {
    dict lappend ends north.$line [gate_hook $name $sign [dict get $north $line]]
}
foreach {name sign line} {xs3p 1 phi1ep xs2p -1 phi2b xs1p 1 phi1b} {
    dict lappend ends south.$line [gate_hook $name $sign [dict get $south $line]]
}
dict lappend ends north.well_on [gate_single xwell_on [dict get $north well_on]]
dict lappend ends south.phi1eq [gate_single xdump [dict get $south phi1eq]]
dict lappend ends south.well_off [gate_single xwell_off [dict get $south well_off]]

# sum
set strap_a 2.0
set strap_b 3.2
set pstrap_a -8.8
set pstrap_b -10.0
# xdumn's fingers are shorter, so its strap sits higher, clear of the far gate row
set x [expr {[column xdumn 3] + 0.3}]
set y [expr {$strap_a + 0.6}]
strap xdumn $y [expr {[column xdumn 0] - 0.3}] [expr {[ring_edge xdumn 1] + 0.2}] {0 1 2 3}
via via1 [ring_edge xdumn 1] $y
strap xdump $pstrap_a [expr {[column xdump 0] - 0.3}] [expr {$x + 0.3}] {0 1}
riser $x $y
riser $x $pstrap_a
vline metal4 $x $pstrap_a $y 0.6

# Each sum riser stands clear of the gate bars that it passes, so that sum crosses no phase
# metal. xs3's is at the edge of its ring.
set x [expr {[column xs3n 1] - 0.7}]
strap xs3n $strap_a [expr {$x - 0.3}] [expr {[column xs3n 3] + 0.3}] {1 3}
strap xs3p $pstrap_b [expr {$x - 0.3}] [expr {[column xs3p 3] + 0.3}] {1 3}
riser $x $strap_a
riser $x $pstrap_b
vline metal4 $x $pstrap_b $strap_a 0.5

set x [column xwell_on 1]
set y [expr {[middle xwell_on] - 0.1}]
via via1 $x $y
riser $x $y
vline metal4 $x $sum_y $y 0.6
hline metal4 $sum_y 38.0 [expr {$x + 0.3}] 1.0
label_net sum metal4 45.0 $sum_y

# out
strap xs3n $strap_b [expr {[column xs3n 0] - 0.3}] [expr {[column xs3n 4] + 0.3}] {0 2 4}
strap xs3p $pstrap_a [expr {[column xs3p 0] - 0.3}] [expr {[column xs3p 4] + 0.3}] {0 2 4}
set x [column xs3n 4]
via via2 $x $strap_b
via via2 $x $pstrap_a
vline metal3 $x $pstrap_a $strap_b 0.6
hline metal3 $out_y 42.4 [expr {$x + 0.3}] 1.0
label_net out metal3 45.0 $out_y

# well_fb: both rings of its p-well, and xwell_off's drain
set low [far_ring xs3n]
rectangle metal1 [ring_edge xs3n 1] [expr {$low - 0.115}] [ring_edge xwell_on -1] [expr {$low + 0.115}]
jumper xwell_on 0
set x [ring_edge xwell_on 1]
ring_via $x 1.0
hline metal2 1.0 $x 61.6 0.4
via via2 61.5 1.0
jumper xwell_off 0
set y [middle xwell_off]
via via1 [column xwell_off 1] $y
hline metal2 $y [column xwell_off 1] 61.6 0.36
via via2 61.5 $y
vline metal3 61.5 $y 1.0 0.4

# bottom, shared by xs2 and xs1 on one met2 line between them, and vcm and vin
set shared 68.33
strap xs2n $strap_a [expr {[column xs2n 0] - 0.3}] [expr {$shared + 0.2}] {0 2 4}
strap xs2p $pstrap_a [expr {[column xs2p 0] - 0.3}] [expr {$shared + 0.2}] {0 2 4}
strap xs1n $strap_a [expr {$shared - 0.2}] [expr {[column xs1n 6] + 0.3}] {0 2 4 6}
strap xs1p $pstrap_a [expr {$shared - 0.2}] [expr {[column xs1p 6] + 0.3}] {0 2 4 6}
rectangle metal1 [ring_edge xs2n 1] [expr {$strap_a - 0.3}] [ring_edge xs1n -1] [expr {$strap_a + 0.3}]
via via1 $shared $strap_a
vline metal2 $shared $pstrap_a $strap_a 0.4
hline metal2 $bottom_y 40.5 [expr {$shared + 0.2}] 1.0

foreach {nmos pmos drains port} {xs2n xs2p {1 3} vcm xs1n xs1p {1 3 5} vin} {
    set x [column $nmos [lindex $drains end]]
    strap $nmos $strap_b [expr {[column $nmos 1] - 0.3}] [expr {$x + 0.3}] $drains
    strap $pmos $pstrap_b [expr {[column $pmos 1] - 0.3}] [expr {$x + 0.3}] $drains
    via via2 $x $strap_b
    via via2 $x $pstrap_b
    vline metal3 $x $pstrap_b $strap_b 0.6
    label_net $port metal3 $x -1.0
}

# ratio trim between sum and bottom, beside the array
set trim_x 44.5
set trim_y 2.5
place xtrim sky130_fd_pr__cap_mim_m3_1 $trim_x $trim_y {} w $trim_side l $trim_side
vline metal3 $trim_x $bottom_y $trim_y 0.8
via via2 $trim_x $bottom_y 0.6 0.6
vline metal4 [expr {$trim_x - 1.0}] $sum_y $trim_y 1.0

# vdda: pfet rings, the deep n-well's ring and the east end of the supply loop
hline metal1 $rail 49.0 77.3 0.3
vline metal1 75.03 $rail -2.0 0.29
stack 77.0 $rail
label_net vdda metal1 53.5 $rail

# vssa for xwell_off, from the frame
set x [ring_edge xwell_off 1]
vline metal1 $x -22.0 [near_ring xwell_off] 0.3
hline metal1 -22.0 43.5 [expr {$x + 0.15}] 0.6

# DRIVERS
# One inverter a column, nfet below and pfet above, gates facing the channel between them.
# Each nfet's far ring sits on the vssa rail and each pfet's on the vdda rail, so every
# drain is reached at the same height, from which a met3 line carries the stage's output.
set nfet_rail -8.0
set pfet_rail 8.0
set chain_y -4.4
set stages {
    1 xinv1n 2 xinv1p 6 0.35
    2 xbuf1n 2 xbuf1p 6 0.35
    3 xinv2n 2 xinv2p 6 0.35
    4 xbuf2n 2 xbuf2p 6 0.35
    5 xinv3n 1 xinv3p 3 0.35
    6 xbuf3n 2 xbuf3p 6 0.35
    7 xinv4n 2 xinv4p 6 0.35
    8 xinv5n 1 xinv5p 3 0.35
    9 xnon2a 0.42 xnop2a 1 0.35
    10 xnon2b 0.42 xnop2b 1 0.35
    11 xnon1a 0.42 xnop1a 1 0.35
    12 xnon1b 0.42 xnop1b 1 0.35
}
proc stage_x {index} {
    expr {-92.0 + ($index - 1) * 3.7}
}
foreach {index nname nw pname pw pl} $stages {
    set x [stage_x $index]
    transistor $nname nfet_01v8 $x [expr {$nfet_rail + $nw / 2.0 + 0.63}] $nw 0.15 1 top
    transistor $pname pfet_01v8 $x [expr {$pfet_rail - $pw / 2.0 - 0.655}] $pw $pl 1 bottom
    jumper $nname 0
    if {$index != 10 && $index != 12} {
        jumper $pname 0
    }

    # gate line across the channel
    set low [pad $nname]
    set high [pad $pname]
    via via1 $x $low
    via via1 $x $high
    vline metal2 $x $low $high 0.26

    # drains, the ends of each strip
    set out [expr {$x + 0.8}]
    via via1 [column $nname 1] -7.36
    hline metal2 -7.36 [column $nname 1] $out 0.26
    via via2 $out -7.36
    if {$index != 9 && $index != 11} {
        via via1 [column $pname 1] 7.36
        hline metal2 7.36 [column $pname 1] $out 0.26
        via via2 $out 7.36
        vline metal3 $out -7.36 7.36 0.5
    }
}
hline metal1 $nfet_rail [expr {[stage_x 1] - 1.0}] -43.5 0.4
hline metal1 $pfet_rail -96.3 [expr {[stage_x 12] + 1.0}] 0.4

# the NOR gates' series pfets, and their first nfet's drain joined to the output column
foreach {first second} {9 10 11 12} {
    set xa [stage_x $first]
    set xb [stage_x $second]
    hline metal2 7.36 [column [lindex $stages [expr {($first - 1) * 6 + 3}]] 1] \
        [column [lindex $stages [expr {($second - 1) * 6 + 3}]] 0] 0.26
    via via1 [column [lindex $stages [expr {($first - 1) * 6 + 3}]] 1] 7.36
    via via1 [column [lindex $stages [expr {($second - 1) * 6 + 3}]] 0] 7.36
    vline metal3 [expr {$xa + 0.8}] -9.75 -7.36 0.5
    vline metal3 [expr {$xb + 0.8}] -9.75 -7.36 0.5
    hline metal3 -9.5 [expr {$xa + 0.55}] [expr {$xb + 1.05}] 0.5
}

# stage to stage in the channel on met2, and across other stages on met4
proc output_x {index} {
    expr {[stage_x $index] + 0.8}
}
foreach {from to} {1 2 3 4 5 6 6 7 7 8} {
    via via2 [output_x $from] $chain_y
    hline metal2 $chain_y [output_x $from] [stage_x $to] 0.26
}
proc drop {x y} {
    via via2 $x $y
    via via3 $x $y
    rectangle metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
foreach {from to y} {6 9 -3.2 7 11 -1.9 12 10 -0.6 10 12 0.6} {
    via via3 [output_x $from] $y
    drop [stage_x $to] $y
    hline metal4 $y [output_x $from] [stage_x $to] 0.6
}

# outputs to the phase lines; the line that starts furthest west runs outermost
foreach {index line} {2 phi1d 4 phi2d 6 phi1en 7 phi1ep 12 well_on} {
    set y [dict get $north $line]
    vline metal3 [output_x $index] 7.0 [expr {$y + 0.3}] 0.5
    hline metal3 $y [expr {[output_x $index] - 0.25}] [expr {[tcl::mathfunc::max {*}[dict get $ends north.$line]] + 0.3}] 0.6
}
foreach {index line} {1 phi1b 3 phi2b 7 phi1ep 8 phi1eq 10 well_off} {
    set y [dict get $south $line]
    vline metal3 [output_x $index] [expr {$y - 0.3}] -7.0 0.5
    hline metal3 $y [expr {[output_x $index] - 0.25}] [expr {[tcl::mathfunc::max {*}[dict get $ends south.$line]] + 0.3}] 0.6
}

foreach {port index} {phi1 1 phi2 3 phi1e 5} {
    label_net $port metal2 [stage_x $index] -2.5
}

# vdda loop from the drivers' rail over the top to the switches
stack -96.0 $pfet_rail
vline metal4 -96.0 $pfet_rail 56.3 0.6
hline metal4 56.0 -96.3 77.3 0.6
vline metal4 77.0 $rail 56.3 0.6

# TOP-LEVEL PINS
# Every port rises to a met5 pad, where the top level's routes land. from is the lowest
# metal that the net has at the pad. The met3 under a phase pin stays west of the driver's
# output line.
proc top_pin {x y from} {
    if {$from <= 1} {via via1 $x $y}
    if {$from <= 2} {
        via via2 $x $y
        rectangle metal3 [expr {$x - 0.75}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    if {$from <= 3} {via via3 $x $y}
    area [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    sky130::via4_draw
}

top_pin 40.0 $sum_y 4
top_pin 44.0 $out_y 3
top_pin 66.88 -4.0 3
top_pin 71.7 -4.0 3
foreach index {1 3 5} {
    top_pin [stage_x $index] -2.5 2
}
top_pin 0.0 56.0 4
top_pin 0.0 -44.0 1

select top cell
gds write ../../gds/frostamp_sc.gds
quit -noprompt
