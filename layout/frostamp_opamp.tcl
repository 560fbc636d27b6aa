units internal
snap internal
drc off
load frostamp_opamp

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

proc label_net {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# the generator puts a cell's corner at the box, so each one is moved to sit on its origin
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set cell [instance list celldef $name]
    delete
    box [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    getcell $cell child 0 0
    identify $name
}

# side is the edge that holds the gate contacts
proc transistor {name device x y w l nf side} {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place $name sky130_fd_pr__$device $x $y w $w l $l nf $nf {*}$contacts {*}$::ring
    set ::device($name) [list $x $y $w $l $nf $side [string index $device 0]]
    close_ring $name
}

# GENERATOR GEOMETRY
# Offsets from the device centre, as the kit's mos_draw lays them out: gate contact
# centre, diffusion shift away from the contacts, and guard ring centre line.

proc column {name i} {
    lassign $::device($name) x y w l nf
    expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}
}

proc finger {name j} {
    lassign $::device($name) x y w l
    expr {[column $name $j] + ($l + 0.29) / 2.0}
}

proc pad {name} {
    lassign $::device($name) x y w l nf side kind
    set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.12 : 0.14)}]
    expr {$side eq "top" ? $y + $offset : $y - $offset}
}

proc far_edge {name} {
    lassign $::device($name) x y w l nf side kind
    set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.155 : 0.18)}]
    expr {$side eq "top" ? $y - $offset : $y + $offset}
}

proc ring_height {name} {
    lassign $::device($name) x y w l nf side kind
    expr {$w / 2.0 + ($kind eq "n" ? 0.63 : 0.655)}
}

proc far_ring {name} {
    lassign $::device($name) x y w l nf side
    expr {$side eq "top" ? $y - [ring_height $name] : $y + [ring_height $name]}
}

proc ring_edge {name sign} {
    lassign $::device($name) x y w l nf
    expr {$x + $sign * ($nf * ($l + 0.29) / 2.0 + 0.57)}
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

# source columns straight to the guard ring on the side away from the gates
proc jumper {name columns} {
    set edge [far_edge $name]
    set ring [far_ring $name]
    set inward [expr {$ring < $edge ? 0.1 : -0.1}]
    foreach i $columns {
        set x [column $name $i]
        rectangle metal1 [expr {$x - 0.115}] [expr {$edge + $inward}] [expr {$x + 0.115}] $ring
    }
}

proc strap {name y x1 x2 columns {width 0.8}} {
    rectangle metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    foreach i $columns {
        via via1 [column $name $i] $y 0.26 [expr {$width - 0.3}]
    }
}

proc gate_bar {name first last} {
    set y [pad $name]
    rectangle metal1 [expr {[finger $name $first] - 0.2}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + 0.2}] [expr {$y + 0.115}]
}

# a dummy's gate contact joined to the next column with a narrow piece of met1, kept
# clear of the neighbouring gate contact
proc tie_dummy {name j i} {
    set y [pad $name]
    set x [column $name $i]
    set sign [expr {[lindex $::device($name) 5] eq "top" ? 1 : -1}]
    if {$i > $j} {
        set x1 [expr {$x - 0.3}]; set x2 [expr {$x - 0.02}]
    } else {
        set x1 [expr {$x + 0.02}]; set x2 [expr {$x + 0.3}]
    }
    rectangle metal1 $x1 [expr {$y - $sign * 0.5}] $x2 [expr {$y + $sign * 0.115}]
}

# via1 on a gate contact and a met2 stub to a met3 line
proc gate_stub {name j shift target {width 0.4}} {
    set x [expr {[finger $name $j] + $shift}]
    set y [pad $name]
    via via1 $x $y
    rectangle metal2 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $target
    via via2 $x $target
}

proc sequence {first last {step 1}} {
    set values {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend values $i}
    return $values
}

# TAIL M5
transistor xm5 nfet_01v8 0 5.0 5 1 3 bottom
jumper xm5 {1 3}
strap xm5 5.5 -2.1 0.8 {0 2}
gate_bar xm5 0 2
gate_stub xm5 1 0 1.0

# INPUT PAIR M1/M2
# Two rows of two-finger units, M1 (A) and M2 (B) as ABBA over BAAB with a dummy at each
# end. Every odd column is the tail, and both rows turn their gates to the channel between
# them, where the inp and inn lines run.
set inp_line 22.43
set inn_line 23.44
transistor xpair_bottom nfet_01v8 0 15.29 12 1 10 top
transistor xpair_top nfet_01v8 0 30.58 12 1 10 bottom
foreach {row sign ng_columns n1_columns a_fingers} {
    xpair_bottom -1 {4 6} {2 8} {3 4 5 6}
    xpair_top 1 {2 8} {4 6} {1 2 7 8}
} {
    set y [lindex $::device($row) 1]
    strap $row [expr {$y + $sign * 4.0}] -6.65 6.65 {0 1 3 5 7 9 10}
    strap $row [expr {$y + $sign * 1.0}] -8.6 6.65 $ng_columns
    strap $row [expr {$y - $sign * 2.0}] -6.65 8.6 $n1_columns
    via via2 -8.3 [expr {$y + $sign * 1.0}]
    via via2 8.3 [expr {$y - $sign * 2.0}]
    riser 0 [expr {$y + $sign * 4.0}]
    tie_dummy $row 0 1
    tie_dummy $row 9 9
    # the two rows' stubs sit side by side on each gate contact
    set shift [expr {$sign * 0.3}]
    foreach j [sequence 1 8] {
        gate_stub $row $j $shift [expr {$j in $a_fingers ? $inn_line : $inp_line}]
    }
}
foreach {net y} [list inp $inp_line inn $inn_line] {
    rectangle metal3 -5.2 [expr {$y - 0.25}] 5.2 [expr {$y + 0.25}]
    label_net $net metal3 -2 $y
}

# tail from the middle of both rows down to M5
rectangle metal4 -0.3 5.3 0.3 34.8
riser 0 5.5

# rings joined across the channel and down to M5
rectangle metal1 -7.135 21.92 -6.6 23.95
rectangle metal1 6.6 21.92 7.135 23.95
rectangle metal1 -2.62 8.13 2.62 8.66

# MIRROR M3/M4
# M3 (A, diode) and M4 (B) as ABBAABBAABBA in single fingers, so both centroids sit on the
# middle column, with a dummy at each end. A and B meet on vdda columns, and each pair of
# like fingers shares its drain. The end fingers' drains are ng, so each dummy has every
# terminal but its body on ng.
transistor xmirror pfet_01v8 0 43.42 7 1 14 bottom
jumper xmirror [sequence 2 12 2]
strap xmirror 41.92 -9.2 9.2 {0 1 5 9 13 14}
strap xmirror 44.62 -9.2 9.2 {3 7 11}
via via2 -8.3 41.92
via via2 8.3 44.62
gate_bar xmirror 1 12
tie_dummy xmirror 0 0
tie_dummy xmirror 13 14
set x [finger xmirror 1]
via via1 $x [pad xmirror]
rectangle metal2 [expr {$x - 0.2}] [pad xmirror] [expr {$x + 0.2}] 41.92

# ng and n1 verticals beside the pair
rectangle metal3 -8.6 13.9 -8.0 49.5
rectangle metal3 8.0 10.5 8.6 49.5
label_net ng metal3 -8.3 27
label_net n1 metal3 8.3 27

# SECOND STAGE M7 AND M6
set stage_x 22.31
transistor xm7 nfet_01v8 $stage_x 5.0 5 1 18 bottom
jumper xm7 [sequence 0 18 2]
strap xm7 5.2 [expr {[column xm7 1] - 0.3}] 40.5 [sequence 1 17 2]
via via2 40.1 5.2
gate_bar xm7 0 17
gate_stub xm7 0 0 0
gate_stub xm7 17 0 0

# M6 in four rows of 18 fingers, even columns on vdda and odd columns on out
foreach row {0 1 2 3} {
    set name xm6_$row
    set y [expr {14.42 + 8.84 * $row}]
    transistor $name pfet_01v8 $stage_x $y 7 1 18 bottom
    jumper $name [sequence 0 18 2]
    strap $name [expr {$y + 0.7}] [expr {[column $name 1] - 0.3}] 40.5 [sequence 1 17 2]
    via via2 40.1 [expr {$y + 0.7}]
    gate_bar $name 0 17
    set gate [pad $name]
    via via1 [finger $name 0] $gate
    rectangle metal2 8.0 [expr {$gate - 0.18}] [expr {[finger $name 0] + 0.2}] [expr {$gate + 0.18}]
    via via2 8.3 $gate
    if {$row < 3} {
        rectangle metal1 [expr {[ring_edge $name -1] - 0.115}] [expr {$y + 4.155}] \
            [expr {[ring_edge $name 1] + 0.115}] [expr {$y + 8.84 - 4.155}]
    }
}

# out bus on met3 into the capacitors' bottom plates
rectangle metal3 39.5 4.7 41.3 45.0
label_net out metal3 40.4 30

# vdda band over the top row of M6 and down both sides, joined to the mirror's ring
rectangle metal1 9.485 44.98 34.6 47.69
rectangle metal1 9.485 10.15 10.245 47.69
rectangle metal1 34.375 10.15 35.2 47.69
label_net vdda metal1 20 46.3

# COMPENSATION RZ AND CC
# Rz's upper end meets the first M6 row's gate line, the lower end rises to met4 (nz)
place xrz sky130_fd_pr__res_high_po_1p41 37.2 6.28 w 1.41 l 7 {*}$ring
set gate [pad xm6_0]
via via1 [finger xm6_0 17] $gate
rectangle metal2 [expr {[finger xm6_0 17] - 0.2}] [expr {$gate - 0.18}] 37.4 [expr {$gate + 0.18}]
via via1 37.2 $gate
via via1 37.2 1.78
riser 37.2 1.78

set cap_x 55.23
place xcc sky130_fd_pr__cap_mim_m3_1 $cap_x 28.0 w 27 l 27 ny 2
rectangle metal4 36.9 -1.3 37.5 2.0
rectangle metal4 36.9 -1.3 [expr {$cap_x - 0.47}] -0.7
rectangle metal4 [expr {$cap_x - 0.99}] -1.3 [expr {$cap_x - 0.47}] -0.5

# M7 GATE FILTER RF AND MCF
place xrf sky130_fd_pr__res_high_po_0p35 -12.0 9.6 w 0.35 l 10 {*}$ring
transistor xmcf nfet_01v8 -20.0 9.6 14 10 1 bottom
jumper xmcf {0 1}
gate_stub xmcf 0 0 0
# vb7 from the filter's lower end, vbn from its upper end
via via1 -12.0 3.6
rectangle metal2 -12.2 0 -11.8 3.6
via via2 -12.0 0
via via1 -12.0 15.6
rectangle metal2 -12.0 15.42 -10.1 15.78
rectangle metal2 -10.5 1.0 -10.1 15.78
via via2 -10.3 1.0

# vbn and vb7 lines under the bottom row
rectangle metal3 -10.55 0.75 0.25 1.25
rectangle metal3 -20.25 -0.25 33.5 0.25
label_net vbn metal3 -5 1.0

# vssa rail along the bottom rings, under Rz's ring and up the left side to the inverter
rectangle metal1 -26.2 -0.5 34.6 1.9
rectangle metal1 34.6 -0.5 38.6 0.25
rectangle metal1 -26.2 -0.5 -25.6 48.3
label_net vssa metal1 5 0.7

# POWER-DOWN
transistor xminvn nfet_01v8 -24.75 49.0 0.42 0.5 1 top
transistor xminvp pfet_01v8 -4.54 49.18 0.84 0.5 1 top
transistor xmcg pfet_01v8 -7.0 49.26 1 0.5 1 top
transistor xmc1 pfet_01v8 7.0 49.26 1 0.5 1 top
jumper xminvn 0
jumper xminvp 0
jumper xmcg 1
jumper xmc1 0
foreach name {xminvp xmcg xmc1} {
    set x [lindex $::device($name) 0]
    rectangle metal1 [expr {$x - 0.965}] 47.575 [expr {$x + 0.965}] 48.105
}

# pd and pdb lines above the row
rectangle metal3 -22.7 50.95 7.2 51.45
rectangle metal3 -24.95 51.95 -3.3 52.45
label_net pd metal3 -10 52.2
gate_stub xminvn 0 0 52.2 0.26
gate_stub xminvp 0 0 52.2 0.26
gate_stub xmcg 0 0 51.2 0.26
gate_stub xmc1 0 0 51.2 0.26

# inverter drains up to pdb, clamp drains across to ng and n1
foreach {name i target line} {xminvn 1 -22.5 51.2 xminvp 1 -2.2 51.2 xmcg 0 -8.3 {} xmc1 1 8.3 {}} {
    set x [column $name $i]
    set y [expr {[far_edge $name] + [lindex $::device($name) 2] / 2.0}]
    via via1 $x $y
    rectangle metal2 $x [expr {$y - 0.18}] $target [expr {$y + 0.18}]
    if {$line eq ""} {
        via via2 $target $y
    } else {
        rectangle metal2 [expr {$target - 0.2}] [expr {$y - 0.18}] [expr {$target + 0.2}] $line
        via via2 $target $line
    }
}

# TOP-LEVEL PINS
# Every port rises to a met5 pad, where the top level's routes land. from is the lowest
# metal that the net has at the pad.
proc top_pin {x y from} {
    if {$from <= 1} {via via1 $x $y}
    if {$from <= 2} {
        via via2 $x $y
        rectangle metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    via via3 $x $y
    area [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    sky130::via4_draw
}

top_pin 4.0 $inp_line 3
top_pin -4.0 $inn_line 3
top_pin 39.8 40.0 3
top_pin -8.0 1.0 3
top_pin -15.0 52.2 3
top_pin -8.3 48.5 3
top_pin 8.3 48.5 3
top_pin 20.0 46.3 1
top_pin -25.9 10.0 1

select top cell
gds write ../../gds/frostamp_opamp.gds
quit -noprompt
