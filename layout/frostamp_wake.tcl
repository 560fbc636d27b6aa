units internal
snap internal
drc off
load frostamp_wake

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

proc label_net {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

proc sequence {first last {step 1}} {
    set values {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend values $i}
    return $values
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

# nfets stand on the vssa rail with their gates up, pfets hang from the vdda rail with their
# gates down, so every gate contact faces the channel between the rows
set vssa_y -3.13
set vdda_y 24.8

proc nmos {name x w l nf} {
    transistor $name nfet_01v8 $x [expr {$::vssa_y + $w / 2.0 + 0.63}] $w $l $nf top
}

proc pmos {name x w l nf} {
    transistor $name pfet_01v8 $x [expr {$::vdda_y - $w / 2.0 - 0.655}] $w $l $nf bottom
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

proc middle {name} {
    lassign $::device($name) x y w l nf side kind
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    expr {$side eq "top" ? $y - $shift : $y + $shift}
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

proc gate_bar {name first last} {
    set y [pad $name]
    rectangle metal1 [expr {[finger $name $first] - 0.2}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + 0.2}] [expr {$y + 0.115}]
}

# drain columns of a diode-connected device joined to its gate bar
proc diode {name columns} {
    lassign $::device($name) x y w l nf side
    set end [expr {[middle $name] + ($side eq "top" ? 1 : -1) * ($w / 2.0 - 0.1)}]
    foreach i $columns {
        set x [column $name $i]
        rectangle metal1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] [pad $name]
    }
}

proc strap {name x1 x2 columns {offset 0}} {
    set y [expr {[middle $name] + $offset}]
    rectangle metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach i $columns {
        via via1 [column $name $i] $y 0.26 0.5
    }
}

# channel tracks on met3
proc track {y x1 x2} {
    rectangle metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# met2 from a via at (x, y) to a track
proc drop {x y target} {
    rectangle metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
    via via2 $x $target
}

proc gate_lead {name j target} {
    set x [finger $name $j]
    set y [pad $name]
    via via1 $x $y
    drop $x $y $target
}

# A single finger's columns are too close for a lead each, so column i leaves sideways to x
# first. offset moves its via along the column, apart from the gate via and the other column's.
proc side_lead {name i x target offset} {
    set column_x [column $name $i]
    set y [expr {[middle $name] + $offset}]
    via via1 $column_x $y
    rectangle metal2 $column_x [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    drop $x $y $target
}

# CHANNEL
# Tracks that never share an x range share a height: pd, pre, preb and enmid serve the
# enable logic only. Every nfet lead that climbs above a pfet lead at the same x is the
# same net, which the order below keeps true.
array set line {
    vbn 6.8 pd 6.8
    psink 7.6 pre 7.6 cs 7.6
    bsink 8.4 preb 8.4
    nrep 9.2
    en 10.0
    n1 10.8 enmid 10.8
    ng 11.6 x 11.6
    vbp 12.4 cn 12.4
    vbrep 13.2 cp 13.2
    prep 14.0
    ntop 14.8
    enb 15.6
}

# VBN REPLICA
# The copy of the reference and its start-up stand to the left of the eight vbn units. One
# pfet of 20 fingers holds the copy's MP2 (column 1), its MP1 (column 3) and the mirror into
# nrep (columns 5 to 19), which share gate and source. Sources are strapped high and drains
# low, so that the drain leads pass below the source strap.
# the header's halves face each other, their drains meeting on one lead between them
pmos xnsw1 3.5 7 0.35 1
pmos xnsw2 0.5 7 0.35 1
foreach {name source drain} {xnsw1 1 0 xnsw2 0 1} {
    jumper $name $source
    side_lead $name $drain 2.0 $line(ntop) 0.1
    gate_lead $name 0 $line(enb)
}

pmos xcopy -14.4 5 1 20
gate_bar xcopy 0 19
diode xcopy 1
strap xcopy [expr {[column xcopy 0] - 0.3}] [expr {[column xcopy 20] + 0.3}] [sequence 0 20 2] 1.2
drop [column xcopy 0] [expr {[middle xcopy] + 1.2}] $line(ntop)
strap xcopy [expr {[column xcopy 5] - 0.3}] [expr {[column xcopy 19] + 0.3}] [sequence 5 19 2] -1.2
drop [column xcopy 15] [expr {[middle xcopy] - 1.2}] $line(nrep)
via via1 [column xcopy 3] [expr {[middle xcopy] - 1.2}] 0.26 0.5
drop [column xcopy 3] [expr {[middle xcopy] - 1.2}] $line(cn)
gate_lead xcopy 11 $line(cp)

# a single finger's bar runs on over its drain column, which the diode joins
nmos xcn1 -9.3 5 1 1
jumper xcn1 0
rectangle metal1 [expr {[finger xcn1 0] - 0.2}] [expr {[pad xcn1] - 0.115}] \
    [expr {[column xcn1 1] + 0.115}] [expr {[pad xcn1] + 0.115}]
diode xcn1 1
gate_lead xcn1 0 $line(cn)

nmos xcn2 -14.8 5 1 4
gate_bar xcn2 0 3
strap xcn2 [expr {[column xcn2 1] - 0.3}] [expr {[column xcn2 3] + 0.3}] {1 3} 1.2
drop [column xcn2 3] [expr {[middle xcn2] + 1.2}] $line(cp)
strap xcn2 [expr {[column xcn2 0] - 0.3}] [expr {[column xcn2 4] + 0.3}] {0 2 4} -1.2
drop [column xcn2 0] [expr {[middle xcn2] - 1.2}] $line(cs)
gate_lead xcn2 1 $line(cn)

# xcrs stands upright on the vssa rail, its lower end on the rail and its upper end on cs
set length 13.3
set resistor_x -20.9
set centre [expr {$vssa_y + $length / 2.0 + 2.63}]
place xcrs sky130_fd_pr__res_high_po_0p69 $resistor_x $centre w 0.69 l $length {*}$ring
set low [expr {$centre - $length / 2.0 - 1.0}]
rectangle metal1 [expr {$resistor_x - 0.15}] $vssa_y [expr {$resistor_x + 0.15}] $low
set high [expr {$centre + $length / 2.0 + 1.0}]
via via1 $resistor_x $high
drop $resistor_x $high $line(cs)

# eight units of the reference's own 5/1 finger
nmos xnrep 8.0 5 1 8
jumper xnrep [sequence 0 8 2]
gate_bar xnrep 0 7
diode xnrep [sequence 1 7 2]
gate_lead xnrep 3 $line(nrep)

nmos xnlink 15.8 4 0.15 1
side_lead xnlink 0 14.4 $line(nrep) -0.4
side_lead xnlink 1 17.2 $line(vbn) 0.4
gate_lead xnlink 0 $line(en)

# COPY START-UP
pmos xsup -34.0 0.42 8 1
side_lead xsup 0 [expr {[column xsup 0] + 0.8}] $line(ntop) 0.1
side_lead xsup 1 [expr {[column xsup 1] - 0.8}] $line(x) 0.1
gate_lead xsup 0 $line(enb)

nmos xsense -5.7 4 1 1
jumper xsense 0
via via1 [column xsense 1] [middle xsense] 0.26 0.5
drop [column xsense 1] [middle xsense] $line(x)
gate_lead xsense 0 $line(cn)

nmos xkick -2.4 1 0.5 1
jumper xkick 0
side_lead xkick 1 -1.0 $line(cp) -0.1
gate_lead xkick 0 $line(x)

nmos xcoff 0.5 1 0.15 1
jumper xcoff 1
side_lead xcoff 0 -1.0 $line(cp) 0.1
gate_lead xcoff 0 $line(enb)

# FIRST-STAGE REPLICA
# 32 fingers of the mirror's 7/1, gates down as in M3
pmos xprep 27.2 7 1 32
jumper xprep [sequence 0 32 2]
gate_bar xprep 0 31
diode xprep [sequence 1 31 2]
gate_lead xprep 16 $line(prep)

nmos xpsink 23.7 5 1 8
jumper xpsink [sequence 0 8 2]
gate_bar xpsink 0 7
strap xpsink [expr {[column xpsink 1] - 0.3}] [expr {[column xpsink 7] + 0.3}] [sequence 1 7 2]
drop [column xpsink 3] [middle xpsink] $line(psink)
gate_lead xpsink 0 $line(vbn)

nmos xpsw 31.4 8 0.15 1
side_lead xpsw 0 30.0 $line(psink) -0.4
side_lead xpsw 1 32.8 $line(prep) 0.4
gate_lead xpsw 0 $line(en)

# n1 and ng switches, each nfet under its pfet so that their leads meet on the same tracks
foreach {n p x net} {xn1n xn1p 50.4 n1 xngn xngp 54.0 ng} {
    nmos $n $x 4 0.15 1
    pmos $p $x 4 0.35 1
    foreach name [list $n $p] {
        side_lead $name 0 [expr {$x - 1.4}] $line($net) -0.4
        side_lead $name 1 [expr {$x + 1.4}] $line(prep) 0.4
    }
    gate_lead $n 0 $line(en)
    gate_lead $p 0 $line(enb)
}

# VBP REPLICA
# four units of the reference's 5/1 vbp finger
pmos xbrep 62.7 5 1 4
jumper xbrep {0 2 4}
gate_bar xbrep 0 3
diode xbrep {1 3}
gate_lead xbrep 1 $line(vbrep)

nmos xbsink 35.3 5 1 2
jumper xbsink {0 2}
gate_bar xbsink 0 1
via via1 [column xbsink 1] [middle xbsink] 0.26 0.5
drop [column xbsink 1] [middle xbsink] $line(bsink)
gate_lead xbsink 0 $line(vbn)

nmos xbsw 39.1 2 0.15 1
side_lead xbsw 0 37.7 $line(bsink) -0.4
side_lead xbsw 1 40.5 $line(vbrep) 0.4
gate_lead xbsw 0 $line(en)

nmos xbn 57.6 2 0.15 1
pmos xbp 57.6 2 0.35 1
foreach name {xbn xbp} {
    side_lead $name 0 56.2 $line(vbp) -0.4
    side_lead $name 1 59.0 $line(vbrep) 0.4
}
gate_lead xbn 0 $line(en)
gate_lead xbp 0 $line(enb)

# ENABLE
# Apart from the replicas at the right end, as pairs of an nfet under a pfet.
foreach {n p x gate drain wn wp} {
    xpreinvn xpreinvp 69.0 pre preb 0.42 1
    xeninvn xeninvp 79.8 en enb 1 2
} {
    nmos $n $x $wn 0.15 1
    pmos $p $x $wp 0.35 1
    jumper $n 0
    jumper $p 0
    side_lead $n 1 [expr {$x + 1.4}] $line($drain) -0.1
    side_lead $p 1 [expr {$x + 1.4}] $line($drain) 0.1
    gate_lead $n 0 $line($gate)
    gate_lead $p 0 $line($gate)
}

# en = pre and not pd: nfets in parallel, pfets in series through enmid
nmos xennpd 72.6 0.42 0.15 1
pmos xenppd 72.6 2 0.35 1
jumper xennpd 0
jumper xenppd 0
side_lead xennpd 1 74.0 $line(en) -0.1
side_lead xenppd 1 74.0 $line(enmid) 0.1
gate_lead xennpd 0 $line(pd)
gate_lead xenppd 0 $line(pd)

nmos xennpre 76.2 0.42 0.15 1
pmos xenppre 76.2 2 0.35 1
jumper xennpre 0
side_lead xennpre 1 77.6 $line(en) -0.1
side_lead xenppre 0 74.8 $line(enmid) -0.4
side_lead xenppre 1 77.6 $line(en) 0.4
gate_lead xennpre 0 $line(preb)
gate_lead xenppre 0 $line(preb)

# TRACKS
track $line(vbn) 17.0 34.9
track $line(psink) 22.2 30.2
track $line(bsink) 35.1 37.9
track $line(nrep) -8.2 14.6
track $line(en) 15.6 80.0
track $line(n1) 46.4 49.8
track $line(ng) 52.0 53.2
track $line(vbp) 55.6 58.1
track $line(vbrep) 40.3 62.3
track $line(prep) 27.6 55.6
track $line(ntop) -37.6 2.4
track $line(enb) -34.2 81.4
track $line(cp) -16.0 -0.8
track $line(cn) -23.6 -5.5
track $line(x) -30.8 -2.2
track $line(cs) -21.1 -17.2
track $line(pd) 71.8 75.6
track $line(pre) 65.4 69.6
track $line(preb) 70.2 76.4
track $line(enmid) 73.8 75.0

# SUPPLIES
# one well under every pfet
rectangle nwell -40.0 16.2 81.6 25.6
rectangle metal1 -40.0 -3.6 81.6 -3.015
rectangle metal1 -40.0 24.685 81.6 25.3

# PORTS
label_net vssa metal1 40.0 -3.3
label_net vdda metal1 40.0 25.0
label_net pd metal3 72.2 $line(pd)
label_net pre metal3 68.6 $line(pre)
label_net vbn metal3 26.0 $line(vbn)
label_net vbp metal3 55.9 $line(vbp)
label_net n1 metal3 48.9 $line(n1)
label_net ng metal3 52.3 $line(ng)

# TOP-LEVEL PINS
# Every port rises to a met5 pad, where the top level's routes land. from is the lowest
# metal that the net has at the pad. The pads must stand 3.64 um apart, so some tracks run
# on past their last lead.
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

top_pin 34.0 $line(vbn) 3
top_pin 47.0 $line(n1) 3
top_pin 52.6 $line(ng) 3
top_pin 57.5 $line(vbp) 3
top_pin 66.0 $line(pre) 3
top_pin 75.0 $line(pd) 3
top_pin 3.0 -3.3 1
top_pin 40.0 25.0 1

select top cell
gds write ../../gds/frostamp_wake.gds
quit -noprompt
