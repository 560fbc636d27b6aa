units internal
snap internal
drc off

# The generators name their cells with a hash of the parameters, so a device cell that two
# leaves share is read once.
gds noduplicates true
foreach leaf {frostamp_bias frostamp_opamp frostamp_wake frostamp_sc} {
    gds read ../../gds/$leaf.gds
}
load frostamp

# HELPERS

proc grid_units {value} {
    return [expr {round($value * 200)}]
}

proc area {x1 y1 x2 y2} {
    box [grid_units [expr {min($x1, $x2)}]] [grid_units [expr {min($y1, $y2)}]] \
        [grid_units [expr {max($x1, $x2)}]] [grid_units [expr {max($y1, $y2)}]]
}

proc place_leaf {cell name x y} {
    box [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    getcell $cell child 0 0
    identify $name
}

# Routes are straight segments, 1.6 um wide on met5 and 1.2 um on met4, with square ends so
# that corners are whole, and a via4 joins them wherever a net changes layer.
proc wire {layer x1 y1 x2 y2 {width 0}} {
    if {$width == 0} {
        set width [expr {$layer eq "metal5" ? 1.6 : 1.2}]
    }
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        area [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        area [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y2 + $half}]
    }
    paint $layer
}

proc junction {x y} {
    area [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    sky130::via4_draw
}

# a port label on a small square of metal at the cell's edge
proc edge_port {name layer x y class use} {
    area [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# FLOORPLAN
# The op-amp sits at the origin with the wake network above it and the reference below.
# frostamp_sc is on the left, its sum and out side facing the op-amp across the left channel.
place_leaf frostamp_opamp xamp 0 0
set wake_y 80.6
place_leaf frostamp_wake xwake -20 $wake_y
place_leaf frostamp_bias xbias -38 -31
place_leaf frostamp_sc xsc -117.5 0.3

# Channels around the op-amp carry the met4 tracks, and met5 crosses over them and the leaves.
set top_track [dict create ng 59 n1 62 vbn 65 vbp 68 pd 71 pre 75]
set bottom_track [dict create vbn -4 vbp -7 pd -10]
set left_lane [dict create vbn -29 vbp -32 pd -35 vssa -38]
set left_edge -224
set right_edge 77
set vdda_rail 110
set vssa_rail 115
set bottom_rail -60

# BIAS LINES
# Each leaves the reference upward, turns along the bottom channel to its lane on the left,
# climbs it, and turns along the top channel to the wake network.
foreach {net bias_x wake_x} {vbn -8 14 vbp -13 37.5 pd -16.8 55} {
    set low [dict get $bottom_track $net]
    set high [dict get $top_track $net]
    set lane [dict get $left_lane $net]
    set pin_y [dict get {vbn -28.38 vbp -25.855 pd -30.5} $net]
    wire metal5 $bias_x $pin_y $bias_x $low
    junction $bias_x $low
    wire metal4 $lane $low $bias_x $low
    wire metal4 $lane $low $lane $high
    wire metal4 $lane $high $wake_x $high
    junction $wake_x $high
    wire metal5 $wake_x $high $wake_x [expr {$wake_y + [dict get {vbn 6.8 vbp 12.4 pd 6.8} $net]}]
}

# vbn continues up into the op-amp
wire metal5 -8 -4 -8 1.0

# pd from the op-amp's own pin
wire metal5 -15 52.2 -15 [dict get $top_track pd]
junction -15 [dict get $top_track pd]

# FIRST-STAGE NODES
foreach {net amp_x wake_x pin_y} {ng -8.3 32.6 11.6 n1 8.3 27 10.8} {
    set y [dict get $top_track $net]
    wire metal5 $amp_x 48.5 $amp_x $y
    junction $amp_x $y
    wire metal4 $amp_x $y $wake_x $y
    junction $wake_x $y
    wire metal5 $wake_x $y $wake_x [expr {$wake_y + $pin_y}]
}

# PRECHARGE AND POWER-DOWN PORTS
foreach {net wake_x pin_y} {pre 46 7.6} {
    set y [dict get $top_track $net]
    wire metal4 [expr {$left_edge + 8}] $y $wake_x $y
    junction $wake_x $y
    wire metal5 $wake_x $y $wake_x [expr {$wake_y + $pin_y}]
}
foreach net {pd pre} {
    set y [dict get $top_track $net]
    set x [expr {$left_edge + 8}]
    if {$net eq "pd"} {
        wire metal4 $x $y [dict get $left_lane pd] $y
    }
    junction $x $y
    wire metal5 $left_edge $y $x $y
    edge_port $net metal5 [expr {$left_edge + 0.3}] $y input signal
}

# SUPPLIES
# vdda and vssa rails run along the top, joined to the reference and frostamp_sc by straps at
# the edges.
wire metal5 $left_edge $vdda_rail $right_edge $vdda_rail 3
wire metal5 $left_edge $vssa_rail $right_edge $vssa_rail 3
wire metal5 $left_edge $bottom_rail $right_edge $bottom_rail 3

# op-amp and wake network vdda
wire metal5 20 46.3 20 $vdda_rail

# wake network vssa up to the outer rail
wire metal4 -17 [expr {$wake_y - 3.3}] -17 $vssa_rail
junction -17 $vssa_rail

# reference vdda by a strap on the right edge
wire metal5 8 -20.06 [expr {$right_edge - 3}] -20.06
junction [expr {$right_edge - 3}] -20.06
wire metal4 [expr {$right_edge - 3}] -20.06 [expr {$right_edge - 3}] $vdda_rail
junction [expr {$right_edge - 3}] $vdda_rail

# op-amp and reference vssa down to the bottom rail
wire metal5 [dict get $left_lane vssa] 10.0 -25.9 10.0
junction [dict get $left_lane vssa] 10.0
wire metal4 [dict get $left_lane vssa] 10.0 [dict get $left_lane vssa] $bottom_rail
junction [dict get $left_lane vssa] $bottom_rail
wire metal5 -28 -34.13 -28 $bottom_rail

# bottom rail up the left edge to the top vssa rail
wire metal4 [expr {$left_edge + 1}] $bottom_rail [expr {$left_edge + 1}] $vssa_rail
junction [expr {$left_edge + 1}] $bottom_rail
junction [expr {$left_edge + 1}] $vssa_rail

# The supply labels cover their whole rails, because the LEF pin stops at the first via.
proc rail_port {name y class use} {
    area [expr {$::left_edge - 1.5}] [expr {$y - 1.5}] [expr {$::right_edge + 1.5}] [expr {$y + 1.5}]
    label $name c metal5
    port make
    port class $class
    port use $use
}
rail_port vdda $vdda_rail inout power
rail_port vssa $vssa_rail inout ground

# SUM
# Up the side of frostamp_sc and across to the op-amp's inverting input, on met5 alone
wire metal5 -77.5 -3.2 -77.5 23.44
wire metal5 -77.5 23.44 -4.0 23.44

# OUTPUT
# From the feedback switch down, under the reference's pins on met4, and up into the op-amp's
# output, which then runs on to the east edge
wire metal5 -73.5 -6.0 -73.5 -16.0
wire metal5 -73.5 -16.0 -25.0 -16.0
junction -25.0 -16.0
wire metal4 -25.0 -16.0 39.8 -16.0
junction 39.8 -16.0
wire metal5 39.8 -16.0 39.8 40.0
wire metal5 39.8 40.0 $right_edge 40.0
edge_port out metal5 [expr {$right_edge - 0.3}] 40.0 output signal

# COMMON MODE
wire metal5 -50.62 -3.7 -50.62 15.0
wire metal5 -50.62 15.0 4.0 15.0
wire metal5 4.0 22.43 4.0 [expr {$bottom_rail + 5}]
junction 4.0 [expr {$bottom_rail + 5}]
wire metal4 4.0 [expr {$bottom_rail + 5}] 4.0 [expr {$bottom_rail - 3}]
edge_port vcm metal4 4.0 [expr {$bottom_rail - 2.7}] input signal

# INPUT
wire metal5 -45.8 -3.7 -45.8 -12.0
junction -45.8 -12.0
wire metal4 -45.8 -12.0 -45.8 [expr {$bottom_rail - 3}]
edge_port vin metal4 -45.8 [expr {$bottom_rail - 2.7}] input signal

# PHASES
foreach {net x y} {phi1 -209.5 -2.2 phi2 -202.1 -8.0 phi1e -194.7 -14.0} {
    wire metal5 $x -2.2 $x $y
    wire metal5 $left_edge $y $x $y
    edge_port $net metal5 [expr {$left_edge + 0.3}] $y input signal
}

# frostamp_sc supplies
wire metal5 -117.5 56.3 -117.5 $vdda_rail
wire metal5 -117.5 -43.7 -117.5 $bottom_rail

select top cell
gds write ../../gds/frostamp.gds
lef write ../../lef/frostamp.lef -hide
quit -noprompt
