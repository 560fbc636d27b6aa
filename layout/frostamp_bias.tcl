units internal
snap internal
drc off
load frostamp_bias

proc scaled {value} {
    return [expr {round($value * 200)}]
}

proc rectangle {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [scaled $left] [scaled $bottom] [scaled $right] [scaled $top]
    paint $layer
}

# kit device with its origin at (x, y)
# Only the top and bottom of each ring get metal1, because vias on two sides that meet
# at a corner break the mcon and metal1 rules there.
proc place {name device x y rotation args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args viagb 100 viagt 100
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values [scaled $x] [scaled $y] [scaled $x] [scaled $y]
    getcell $cell {*}$rotation child 0 0
    identify $name
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14} $level]
    box values [scaled [expr {$x - $half}]] [scaled [expr {$y - $half}]] \
        [scaled [expr {$x + $half}]] [scaled [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc track {y x1 x2} {
    rectangle metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

proc stub {x y1 y2} {
    rectangle metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc bus {y x1 x2} {
    rectangle metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
}

# terminal via, metal2 up or down to a bus, via onto the bus
proc lead {x from to} {
    via 1 $x $from
    stub $x $from $to
    via 2 $x $to
}

proc riser {x y1 y2} {
    rectangle metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# source or drain column joined to its own ring
proc tie {x y1 y2} {
    rectangle metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc rail {y x1 x2} {
    rectangle metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# dummy with gate, source and drain on its ring
proc plate {x y half_width half_height} {
    rectangle metal1 [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc pin {name layer x y} {
    box values [scaled [expr {$x - 0.1}]] [scaled [expr {$y - 0.1}]] \
        [scaled [expr {$x + 0.1}]] [scaled [expr {$y + 0.1}]]
    label $name c $layer
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# metal3 buses between the start-up rows, two of them level with the core's gate tracks
set pd_bus 0.5
set pdb_bus 1.4
set vbn_bus 2.62
set x_bus 3.8
set vbp_bus 5.145

# MN1 AND MN2
# D B B A B B D on a 2.43 um pitch, gates on top
set pitch 2.43
set pattern {dummy mn2 mn2 mn1 mn2 mn2 dummy}
for {set i 0} {$i < 7} {incr i} {
    set x [expr {1.215 + $i * $pitch}]
    set role [lindex $pattern $i]
    place n$i $nfet $x 0 {} w 5 l 1 nf 1 botc 0
    switch $role {
        dummy {
            plate $x 0 1.2 3.2
        }
        mn2 {
            via 1 $x 2.62
            via 1 [expr {$x - 0.645}] -1.5
            via 1 [expr {$x + 0.645}] 1.2
        }
        mn1 {
            via 1 $x 2.62
            # diode
            rectangle metal1 [expr {$x + 0.4}] 2.505 [expr {$x + 0.76}] 2.735
            rectangle metal1 [expr {$x + 0.53}] 2.3 [expr {$x + 0.76}] 2.735
            tie [expr {$x - 0.645}] -3.1 -2.6
        }
    }
}
rail 3.13 -0.115 17.125
track $vbn_bus 3.4 19.74 ;# vbn
track 1.2 4.1 14.2 ;# vbp
track -1.5 2.8 16.3 ;# ns

# RS
# rotated so that ns is at the right end, vssa end on its own ring
place rs sky130_fd_pr__res_high_po_0p69 8.505 -4.64 90 w 0.69 l 13.3
rectangle metal1 -0.795 -4.935 -0.095 -4.345
via 1 16.155 -4.64
stub 16.155 -4.82 -1.5
rectangle metal1 -1.03 -3.8 17.125 -3.05

# MP1 AND MP2
# D A B B A D, gates at the bottom, sources to the top ring
set pattern {dummy mp1 mp2 mp2 mp1 dummy}
for {set j 0} {$j < 6} {incr j} {
    set x [expr {2.43 + $j * $pitch}]
    set role [lindex $pattern $j]
    place p$j $pfet $x 7.785 {} w 5 l 1 nf 1 topc 0
    if {$role eq "dummy"} {
        plate $x 7.785 1.2 3.2
        continue
    }
    via 1 $x 5.145
    tie [expr {$x - 0.645}] 10.4 10.9
    if {$role eq "mp1"} {
        via 1 [expr {$x + 0.645}] 8.285
    } else {
        # diode
        rectangle metal1 [expr {$x + 0.4}] 5.03 [expr {$x + 0.76}] 5.26
        rectangle metal1 [expr {$x + 0.53}] 5.03 [expr {$x + 0.76}] 5.5
    }
}
rail 4.63 1.1 15.91
track $vbp_bus 4.6 19.74 ;# vbp
track 8.285 5.3 13.0 ;# vbn

# CORE RISERS
via 2 6.9 $vbn_bus
via 2 6.9 8.285
riser 6.9 $vbn_bus 8.285 ;# vbn
via 2 10.11 1.2
via 2 10.11 $vbp_bus
riser 10.11 1.2 $vbp_bus ;# vbp

# START-UP AND POWER-DOWN NFETS
# bottom-aligned on the vssa rail, gates and drains up to the buses
place mcn $nfet 20.965 -2.0 {} w 1 l 0.5 nf 1 botc 0
tie 20.57 -3.1 -2.6
lead 20.915 -1.38 $pd_bus
lead 21.36 -2.155 $vbn_bus
place minvn $nfet 23.495 -2.29 {} w 0.42 l 0.5 nf 1 botc 0
tie 23.1 -3.1 -2.6
lead 23.445 -1.96 $pd_bus
lead 23.89 -2.445 $pdb_bus
# one diffusion for the kick pair: vbp, gate x, kick, gate pdb, vssa
place mks $nfet 26.42 -2.0 {} w 1 l 0.5 nf 2 botc 0
tie 27.21 -3.1 -2.6
lead 25.63 -2.155 $vbp_bus
lead 26.075 -1.38 $x_bus
lead 26.815 -1.38 $pdb_bus
place mss $nfet 31.595 -2.0 {} w 1 l 5 nf 1 botc 0
tie 28.95 -3.1 -2.6
lead 31.595 -1.38 $vbn_bus
lead 34.24 -2.155 $x_bus

# START-UP AND POWER-DOWN PFETS
# top-aligned on the vdda rail, 0.6 um apart so that the ring contacts never overlap
place minvp $pfet 27.75 9.865 {} w 0.84 l 0.5 nf 1 topc 0
tie 27.355 10.4 10.9
lead 27.7 9.305 $pd_bus
lead 28.145 10.045 $pdb_bus
place mcp $pfet 30.28 9.785 {} w 1 l 0.5 nf 1 topc 0
tie 29.885 10.4 10.9
lead 30.23 9.145 $pdb_bus
lead 30.675 9.965 $vbp_bus
place mcx $pfet 32.81 10.075 {} w 0.42 l 0.5 nf 1 topc 0
tie 32.415 10.4 10.9
lead 32.76 9.725 $pdb_bus
lead 33.205 10.255 $x_bus

# PULL-UP
# three long pfets stacked, folded so that each joint is one short stub
place msu1 $pfet 36.0 12.405 {} w 0.42 l 20 nf 1 topc 0
place msu2 $pfet 36.0 14.135 {} w 0.42 l 20 nf 1 topc 0
place msu3 $pfet 36.0 15.865 {} w 0.42 l 20 nf 1 topc 0
tie 25.855 12.75 13.22

# su1, su2 and x
via 1 46.145 12.585
via 1 46.145 14.315
stub 46.145 12.585 14.315
via 1 25.855 14.315
via 1 25.855 16.045
stub 25.855 14.315 16.045
via 1 46.145 16.045
track 16.045 46.145 47.43 ;# x
stub 47.3 $x_bus 16.045
via 2 47.3 $x_bus

# rings and gates
rail 13.27 25.17 46.83
rail 15.0 25.17 46.83
foreach y {12.055 13.785 15.515} {
    via 1 36.0 $y
}

# one well for the start-up pfets and the pull-up
rectangle nwell 26.52 8.365 34.04 11.54

# SUPPLY RAILS
rail -3.13 -0.115 36.3
rail 10.94 1.1 46.83
rectangle metal1 25.17 10.825 46.83 11.655 ;# up to the pull-up ring
stub 36.0 -3.13 15.515 ;# vssa to the pull-up gates
via 1 36.0 -3.13

# BUSES
bus $pd_bus 20.72 27.895
bus $pdb_bus 23.695 32.955
bus $vbn_bus 19.405 31.79
bus $x_bus 25.88 47.495
bus $vbp_bus 19.405 30.87
via 2 19.6 $vbn_bus
via 2 19.6 $vbp_bus

# PORTS
pin vdda metal1 8.505 10.94
pin vssa metal1 8.505 -3.13
pin pd metal3 22.0 $pd_bus
pin vbn metal2 17.5 $vbn_bus
pin vbp metal2 17.5 $vbp_bus

# TOP-LEVEL PINS
# Every port rises to a met5 pad, where the top level's routes land. from is the lowest
# metal that the net has at the pad.
proc top_pin {x y from} {
    if {$from <= 1} {via 1 $x $y}
    if {$from <= 2} {
        via 2 $x $y
        rectangle metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    box values [scaled [expr {$x - 0.17}]] [scaled [expr {$y - 0.17}]] \
        [scaled [expr {$x + 0.17}]] [scaled [expr {$y + 0.17}]]
    sky130::via3_draw
    box values [scaled [expr {$x - 0.9}]] [scaled [expr {$y - 0.9}]] \
        [scaled [expr {$x + 0.9}]] [scaled [expr {$y + 0.9}]]
    sky130::via4_draw
}

top_pin 21.2 $pd_bus 3
top_pin 30.0 $vbn_bus 3
top_pin 25.0 $vbp_bus 3
top_pin 46.0 10.94 1
top_pin 10.0 -3.13 1

select clear
gds write ../../gds/frostamp_bias.gds
quit -noprompt
