frostamp datasheet
==================

frostamp is a switched-capacitor gain-of-4 stage for the readout of a low-power sensor chip, in
SKY130 at 1.8 V. It wakes from power-down to an output within 0.8 mV of its final value in 714 to
990 ns at the four sign-off corners (903 to 1399 ns in 30 fixed-seed mismatch samples at ss_cold),
and settles an 0.8 V output step to 0.8 mV in at most 472 ns. Asleep it draws 9.0 nA at ff_hot
with the sequencer's clock stopped, and 20.8 to 28.8 uA with the clock left running. Its op-amp is
the two-stage Miller amplifier of "A system for the design of CMOS operational amplifiers"
(section 2.2), sized by that paper's worst-case procedure. A wake sequencer in sky130_fd_sc_hd
orders power-up, the precharge and the start of the conversions, and a real-number model in
SystemVerilog stands in for the stage in chip simulations.

The stage samples vin on Cs (4 pF) against the op-amp's own virtual ground while the op-amp sits in
unity gain, and then moves the charge into Cf (1 pF) when the bottom plate of Cs is switched to
vcm::

    out = vcm + vos + (Cs/Cf) (vin - vcm)

The op-amp's offset therefore reaches the output once and is not amplified. An input of 0.8 V gives
0.5 V and 1.0 V gives 1.3 V.

Block diagram
-------------

::

                 +--------------+                 pd, pre
   clk --------->|              |---------------------------------------+
   rst_n ------->| frostamp_seq |                                       |
   wake -------->|              |--- ready ---> readout                 |
                 +--------------+                  |                    |
                                      phi1e, phi1, phi2                 |
                                                   |                    |
                 +---------------------------------v--------------------v---+
   vin --------->| frostamp_sc: Cs, Cf, transmission-gate switches         |
   vcm --------->|      | sum                       ^ out                    |---> out
                 |      v                           |                        |
                 |  frostamp_opamp <---- vbn ---- frostamp_bias              |
                 |      ^ n1, ng                    | vbn, vbp               |
                 |      +------------ frostamp_wake <+                       |
                 +-----------------------------------------------------------+

The sequencer runs on vdda from the readout's clock. pd cuts every branch current of the four
analog blocks. While pre is high and pd low, the wake network precharges the bias lines and the
Miller capacitor, and the readout starts the phases once ready is high.

Pins
----

Every pin of frostamp is on the vdda domain. The logic inputs drive CMOS gates on vdda and expect
full-swing levels. The testbenches drive them from the kit's sky130_fd_sc_hd__buf_2 on vdda, so
the levels tested are that cell's full-swing output levels. The capacitance is that of
``bench/pins.sp`` at 1 MHz, with the stage awake in the reset phase (phi1 and phi1e high, phi2
low), over the four corners (``signoff sim signoff/frostamp.toml pins`` at commit 46405d8, on the
flat extraction of the drawn stage).

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 30

   * - Pin
     - Direction
     - Function
     - Capacitance
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     -
   * - vin
     - input
     - signal, 0.8 to 1.0 V, sampled while phi1 is high
     - 4.16 to 5.15 pF while sampling (Cs and the phi1 switch)
   * - vcm
     - input
     - common-mode reference, 0.9 V
     - 252 to 270 fF
   * - out
     - output
     - 0.5 to 1.3 V into the next stage's 2 pF
     -
   * - phi1e
     - input
     - early sampling phase (the feedback switch); opens first
     - 12.2 to 12.9 fF
   * - phi1
     - input
     - sampling phase, Cs bottom plate to vin
     - 14.1 to 15.5 fF
   * - phi2
     - input
     - amplification phase, Cs bottom plate to vcm
     - 24.7 to 25.2 fF
   * - pd
     - input
     - power-down, high
     - 76.4 to 76.6 fF
   * - pre
     - input
     - precharge, high; acts only while pd is low
     - 36.0 fF
   * - clk, rst_n, wake
     - input
     - of frostamp_seq: 50 MHz clock, asynchronous reset (low), wake request (high)
     -
   * - ready
     - output
     - of frostamp_seq: the phases may start
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdda
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input vin
     - 0.8
     -
     - 1.0
     - V
   * - vcm
     -
     - 0.9
     -
     - V
   * - Source impedance of vin and of vcm, as tested
     -
     - 1
     -
     - kohm
   * - Load on out
     -
     - 2
     -
     - pF
   * - Sequencer clock
     -
     - 50
     -
     - MHz

Every testbench feeds vin and vcm through 1 kohm from ideal sources, so the figures below hold for
sources of that impedance or less. The load is the kit's cap_mim_m3_1 of 31.5 by 31.5 um.

Timing
------

A rising wake reaches the sequencer's counter after its two-flip-flop synchroniser, and the next
edge releases pd. pre falls PRE_CYCLES later and ready rises READY_CYCLES after pd, both counted in
clock cycles. The readout then opens phi1e, phi1 and closes phi2 in turn, and the first
amplification phase ends with the output settled. A falling wake clears ready on the next edge, the
phases return to their sleep state (phi2 low, then phi1 and phi1e high), and pd and pre rise one
edge after ready, also when wake falls during the count.

The clock may stop while the stage sleeps. It must run from wake's rise until ready, and for six
rising edges after wake falls. The sequencer needs four (two synchroniser stages, ready, pd), a
fifth when wake's fall misses the first edge's setup time, and one is spare. The sequencer's
testbench stops the clock on the sixth edge and checks the sleep state.

::

    clk    _|~|_|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_|~|_|~|_
    wake   ___/~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~ ... ~~~~~~~\_______________________
    pd     ~~~~~~~~~~~\_________ ... _________________ ... ___________________/~~~~~~~~~~~
    pre    ~~~~~~~~~~~~~~~~~~~~~ ... \_______________ ... ___________________/~~~~~~~~~~~
    ready  _____________________ ... _________/~~~~~~~ ... ~~~~~~~~~~~~~\_________________
    phi1e  ~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~\_____ ... _____/~~~~~~~~~~~~~~~~~~~~~~~~~~
    phi1   ~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~\___ ... ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~
    phi2   _____________________ ... _______________/~ ... ~\_____________________________
                     |<- t_pre ->|
                     |<----- t_ready ----->|
                     |<------------ t_wake (out within 0.8 mV) ------>|

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Interval
     - Min
     - Typ
     - Max
     - Unit
   * - t_pre: pd's fall to pre's fall (PRE_CYCLES = 5)
     -
     - 100
     -
     - ns
   * - t_ready: pd's fall to ready (READY_CYCLES = 36)
     - @@
     - @@
     - @@
     - ns
   * - Between successive phase edges (phi1e, phi1, phi2 and back)
     - 5
     - 10
     -
     - ns
   * - Amplification phase (phi2 high), for the settling row
     - 1000
     - 4000
     -
     - ns
   * - Reset phase between conversions (phi1e high)
     - 1000
     -
     -
     - ns
   * - Phases in their sleep state before pd rises
     - 10
     -
     -
     - ns
   * - t_wake: pd's fall to out within 0.8 mV of 1.3 V (limit 2000)
     - 714.2
     - 810.7
     - 990.4
     - ns
   * - Settling from phi2's rise to 0.8 mV of the final value (limit 1000)
     - 241.5
     - 325.5
     - 472.4
     - ns
   * - Clock after wake's fall
     - 6 rising edges
     -
     -
     -

The intervals of the sequencer are clock cycles at 50 MHz; the measured t_ready is that of the
wake testbench, whose clock edge and d_cosim bridges add a fraction of a nanosecond. The phase
intervals are those that the testbenches apply: 5 ns between phases in the settle, idd, loop and
noise testbenches, 10 ns (half a clock cycle) in the wake testbench, 4 us of amplification and
1 us of reset in the settle testbench. The wake and settling figures are those of the
electrical characteristics below.

Ready is placed so that phi1e first falls at least 100 ns after sum has recovered to within 0.1 mV
of its value at that fall, after a drift to either rail. An error left on sum then is frozen on Cs
and lasts through the first conversion. The wake testbench reports this margin (own row
wake_reset_margin). It is @@MARGIN_MIN ns at the slowest corner (@@MARGIN_CORNER), and @@MARGIN_MM ns in the slowest of
30 mismatch samples at ss_cold and ss_cold_high (Verification).

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low) and
ss_cold_high (ss, 1.98 V, -40 C, low), and typ is tt. A figure given at fewer corners names them.
Every figure in this datasheet comes from ``make signoff`` at commit @@X.

Sources, in signoff's words:

- met (configured netlists): every cell that the testbench holds is simulated from its layout,
  extracted with wiring capacitance only. The stage is the flat extraction of the drawn top level,
  its routes included, and the kit's standard cells (the buf_2 drivers, the sequencer's routed
  cells) come from the kit's own layouts.
- model: the real-number model, with parameters from the model testbench's block runs on the same
  configured netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 24 8 8 8 7 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Settling to 0.8 mV of the final value (limit 1000)
     - 0.8 V output step, from phi2's rise
     - 241.5
     - 325.5
     - 472.4
     - ns
     - met
   * - Wake, pd's fall to within 0.8 mV of the final 1.3 V (limit 2000)
     - vin 1.0 V, out at a rail during the sleep, worse of vssa and vdda
     - 714.2
     - 810.7
     - 990.4
     - ns
     - met, sequencer in d_cosim
   * - Closed-loop gain (limits 3.92 to 4.08, 3.96 to 4.04 at tt)
     - 0.8 V and 1.0 V inputs
     - 3.987
     - 3.997
     - 4.004
     -
     - met
   * - Input offset of the stage, charge injection included (limit 2)
     - (out - vcm)/gain - (vin - vcm), no mismatch
     - -1.456
     - 0.875
     - 1.520
     - mV
     - met
   * - Input offset sigma of the stage (limit 3)
     - 30 fixed-seed mismatch samples, tt
     -
     - 0.334
     -
     - mV
     - met
   * - Systematic input offset of the op-amp (limit 2)
     - unity gain at 0.9 V, no mismatch
     - 0.034
     - 0.041
     - 0.063
     - mV
     - met
   * - Input offset sigma of the op-amp (limit 3)
     - 30 fixed-seed mismatch samples, tt
     -
     - 0.875
     -
     - mV
     - met
   * - Output noise, integrated 1 kHz to 1 GHz (stretch limit 300)
     - amplification phase, .noise estimate, no sampled kT/C
     - 226.9
     - 275.4
     - 317.7
     - uV rms
     - missed at ff_hot
   * - Phase margin, amplification phase (limit 55)
     -
     - 86.84
     - 87.65
     - 91.21
     - deg
     - met
   * - Phase margin, reset phase (limit 45)
     -
     - 69.23
     - 71.75
     - 76.81
     - deg
     - met
   * - Gain margin, amplification phase (own limit 10)
     -
     - 24.33
     - 25.08
     - 26.14
     - dB
     - met
   * - Gain margin, reset phase (own limit 10)
     -
     - 15.38
     - 16.50
     - 17.53
     - dB
     - met
   * - Loop crossover, amplification phase
     -
     - 2.17
     - 2.87
     - 3.80
     - MHz
     - met
   * - Loop crossover, reset phase
     -
     - 9.53
     - 14.63
     - 19.33
     - MHz
     - met
   * - Supply current, amplifying (limit 400 at tt)
     - averaged over a clock cycle; tt and ff_hot
     -
     - 233.2
     - 321.6
     - uA
     - met
   * - Supply current, power-down (limit 300 at ff_hot)
     - pd and pre high, sequencer asleep with its clock stopped; tt and ff_hot
     -
     - 1.53
     - 8.97
     - nA
     - met
   * - Reference current after a slow supply ramp and a power-down release (limit 1)
     -
     - 6.99
     - 10.02
     - 13.94
     - uA
     - met
   * - Reference restart from power-down
     -
     - 9.1
     - 12.0
     - 21.9
     - ns
     - met
   * - Sequencer current, clock running, asleep
     - 50 MHz
     - 20.85
     - 24.05
     - 28.76
     - uA
     - seq_idd testbench, no row
   * - Sequencer current, clock running, counting
     - 50 MHz
     - 26.75
     - 30.90
     - 37.35
     - uA
     - seq_idd testbench, no row
   * - Model wake error against the transistors (limit 10)
     - worse of the two drifts
     - 1.12
     - 1.31
     - 3.66
     - %
     - model
   * - Model reset recovery error (own limit -10 to 10)
     - pd's fall to 0.8 mV of the reset value, worse drift
     - -1.38
     - -1.38
     - 6.31
     - %
     - model
   * - Model amplification settling error (own limit -10 to 10)
     - phi2's rise to 0.8 mV of the final value, worse drift
     - -7.27
     - 3.29
     - 9.24
     - %
     - model

Each drawn cell also passes its own configuration of kind analog at tt, ss_cold and ff_hot, with
zero DRC errors (Magic's full rules and the kit's KLayout deck) and an LVS match, in
``signoff run`` of each at commit b52c3eb. The frostamp row is signoff/frostamp_top.toml's, from
the settle testbench on the flat extraction:

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 12 12 12

   * - Cell
     - Own row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - frostamp_opamp
     - open-loop DC gain into 2 pF (dB)
     - 83.62
     - 80.66
     - 83.87
     - >= 60
   * - frostamp_bias
     - reference current (uA)
     - 10.02
     - 7.06
     - 13.86
     - 5 to 20
   * - frostamp_sc
     - Cs/Cf from an AC testbench
     - 3.9989
     - 4.0063
     - 3.9905
     - 3.98 to 4.02
   * - frostamp_wake
     - precharged vbn less the reference's (mV)
     - -0.16
     - 1.08
     - -3.86
     - -5 to 5
   * - frostamp
     - closed-loop gain of the whole drawn stage
     - 3.997
     - 4.004
     - 3.987
     - 3.92 to 4.08

Sequencer
---------

frostamp_seq is synthesised and routed on sky130_fd_sc_hd by the stock OpenROAD flow
(``make flow``, ``flow/``), and typed out as the kit's transistor netlists in
``design/frostamp_seq.spice`` by ``flow/seq_spice.py`` for the supply-current testbenches.

The flow runs with CORNERS = slow fast (``sky130_fd_sc_hd__ss_100C_1v60`` and
``sky130_fd_sc_hd__ff_n40C_1v95``) and a 5% derate, and OpenSTA then times the routed design with
one corner's Liberty at a time and the flow's extracted parasitics. wake and rst_n are
asynchronous. They are held to a 5 ns delay bound with no hold or removal check, which is what
sets the setup slack below, and pd, pre and ready are given 10 ns of output delay.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 4.500
     - 4.858
   * - Worst hold slack (ns)
     - 0.628
     - 0.157
   * - Routing violations
     - 0
     -

The self-checking testbench (``bench/seq_tb.sv``) drives reset, wake, sleep, a wake that falls
before pre falls and one that falls between pre and ready, wake again one cycle after sleep, wake
pulses shorter than a cycle that straddle an edge or fall between edges, reset while awake, a clock
stopped while asleep, and a clock stopped on the sixth rising edge after wake falls, with ready high
and during the count. It holds the documented counts (PRE_CYCLES 5, READY_CYCLES 36) and checks
the order and cycle counts of pd, pre and ready against them, that pre falls before ready rises,
and the outputs after reset, and it counts unknown outputs at every clock edge. seq_bench runs it
three times: on the RTL with its own counts, on the RTL given PRE_CYCLES = 3 and READY_CYCLES = 7,
and on the flow's routed netlist (``6_final.v``) under the kit's functional cell models with unit
delays, rebuilt from scratch in its own folder. All three runs give no failure and no unknown
output. The routed run shows the unknowns that the RTL's if/else hides, as the seq_reset_stopping
fault does (Verification).

Model
-----

``model/frostamp_model.sv`` is a real-number model of wake-up, slew and settling. Its ports are
those of frostamp, with vdda, vssa, vin, vcm and out as ``real``. It has four states: off while pd
is high (the output holds), precharge while pd is low and pre high, biasing until t_bias has passed
after the later of pd's and pre's fall, and running. A pre that was high for less than PRE_CYCLES
after pd fell takes the bias-up time of a block run with pre held low (t_bias_cold), as the
transistors do under the seq_pre_with_pd fault. The output holds while no phase is high and moves
whenever any phase is high, in closed-form segments that start at each event: a pull towards the
target at (target - out)/tau limited to the slew rate, or a replay of block runs in the reset
phase. Block runs from five levels at which the power-down left the output (vssa, a quarter, half
and three quarters of the supply, vdda) give the precharge response from pd's fall and the reset
from pre's fall after the sequencer's precharge and after twice it. The model mixes the two runs
whose levels enclose the one it was left at, by that level, and the two precharge lengths by the
length it saw.

The reset target is vcm + vos. In amplification the target follows from charge conservation, with
v_bottom,1 the bottom plate's voltage sampled when phi1e falls, v_bottom,2 the plate's drive while
phi1e is low (vin with phi1, vcm with phi2), and e_reset the error that phi1e freezes on sum::

    out = vcm + [vos - (Cs/Cf) (v_bottom,2 - v_bottom,1) - (Cs/Cf) e_reset] / (1 + 1/(A beta))

with beta = Cf/(Cf + Cs + Cin) and A = A_pre or A0 by state, so a chopped conversion needs no
case of its own. The amplification time constant is tau_amp from an AC run of the closed
amplification network, which holds the second pole. Where the output at pre's fall differs from
the mixed runs' start, the difference decays at the running reset's own time constant for its
direction, from the release runs from each rail. Without a full precharge the running reset pulls
at that slew rate and time constant.
Misuse is reported by ``$error`` and the model carries on: a supply outside 1.62 to 1.98 V, phi1
and phi2 high together, and pd or pre moving while phi1e is low. Each case is run by
``tests/test_model_states.py`` through ``bench/model_tb.sv``.

The model testbench (``bench/model_bench.py``) lists the four leaves and the drawn top level, so
its transistor wake is the flat extraction that the wake row judges. It takes every parameter from
block runs at the corner, never from a wake run, runs the model in Icarus through the wake
testbench's own sequence, and compares the wake, the reset recovery and the amplification settling
of model and transistors for each drift.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gb_mhz, running
     - 15.84
     - 11.81
     - 11.82
     - 21.17
   * - gb_pre_mhz, pre high
     - 2.94
     - 0.79
     - 2.27
     - 5.18
   * - slew_v_per_us
     - 7.93
     - 4.64
     - 6.82
     - 11.96
   * - a0
     - 15165
     - 11219
     - 11259
     - 15780
   * - a_pre
     - 14.5
     - 4.4
     - 17.7
     - 22.5
   * - vos_mv
     - -0.041
     - -0.063
     - -0.053
     - -0.034
   * - t_bias_ns, t_bias_cold_ns
     - 9.3, 49.1
     - 12.4, 67.9
     - 21.4, 219.1
     - 10.5, 146.1
   * - tau_amp_ns
     - 52.7
     - 74.8
     - 71.4
     - 39.3
   * - cs_pf, cf_pf (with parasitics)
     - 4.23, 1.06
     - 4.73, 1.18
     - 4.74, 1.18
     - 3.76, 0.94
   * - Reset recovery, drift to vssa, model / transistors (ns)
     - 243.0 / 246.4
     - 345.7 / 352.4
     - 296.8 / 298.7
     - 184.9 / 187.6
   * - Reset recovery, drift to vdda, model / transistors (ns)
     - 196.2 / 196.3
     - 230.9 / 217.2
     - 177.5 / 169.8
     - 200.3 / 197.4
   * - Settling from phi2, drift to vssa, model / transistors (ns)
     - 327.8 / 320.8
     - 464.1 / 500.5
     - 444.0 / 453.0
     - 244.4 / 224.3
   * - Wake, model / transistors (ns)
     - 817.8 / 810.7
     - 959.5 / 990.4
     - 934.0 / 942.8
     - 734.4 / 714.2
   * - wake_error_pct, recovery_error_pct, settling_error_pct
     - 1.31, -1.38, 3.29
     - 3.66, 6.31, -7.27
     - 1.12, 4.49, 2.35
     - 2.91, 1.48, 9.24

The settling error at ff_hot (9.24%) has the least margin. The AC time constant is 5 to 7% longer
than the tail of the transistors' transient step, which is most of it.

Layout and views
----------------

Each drawn cell is one Magic Tcl script in ``layout/`` that places the kit's generated devices and
wires them with straight segments. The top level places the four leaves and routes between them on
met4 and met5: each leaf brings its ports up to met5 pads, the routes run on met4 in the channels
around the op-amp and on met5 over the leaves, and vdda and vssa rails run along the top and
bottom, joined at the edges. The routes add 29 fF to out, 22 fF to vbn, 27 fF to vbp, 11 fF to
sum, 19 fF to vcm and 48 fF to pd, against the leaves' own extraction (tt). The testbenches that
wire the leaves themselves (loop, noise, offset, startup and the model's block runs) take the
first five from ``bench/routes.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 16 32

   * - Cell
     - Outline (um)
     - Area (um2)
     - Devices
     - Matching
   * - frostamp_opamp
     - 95.9 by 57.9
     - 5592
     - 16 (136 extracted)
     - M1/M2 ABBA over BAAB with dummies, M3/M4 ABBA with dummies
   * - frostamp_bias
     - 48.5 by 22.8
     - 1104
     - 16 (25)
     - MN2's units around MN1 with dummies, MP1/MP2 interdigitated
   * - frostamp_wake
     - 82.8 by 30.4
     - 2573
     - 24 (73)
     - replicas on the fingers of the devices they copy
   * - frostamp_sc
     - 173.6 by 108.6
     - 18978
     - 40 (68)
     - 3x3 MIM array, Cf in the centre, Cs around it, dummy corners
   * - frostamp
     - 304.0 by 180.1
     - 54750
     - 96 (302)
     - the four leaves

Devices count the schematic's devices and, in brackets, the extracted ones, where every finger is
a device. Every cell has zero DRC errors in Magic's full rules and the kit's KLayout deck, and an
LVS match (``signoff run`` of each configuration at commit b52c3eb). The areas are signoff's.

The LEF abstract ``build/lef/frostamp.lef`` (CLASS BLOCK) gives an outline of 304.0 by 180.1 um
with its origin 225.5 um from the west edge and 63.6 um from the south edge, and these pins, in the
cell's own coordinates (um); all other metal up to met5 is an obstruction.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Layer
     - Edge
     - Shape
   * - vdda
     - met5
     - north
     - rail from x -225.5 to 78.5 at y 108.5 to 111.5
   * - vssa
     - met5
     - north
     - rail from x -225.5 to 78.5 at y 113.5 to 116.5
   * - pd, pre
     - met5
     - west
     - from x -224.8, at y 71 and 75
   * - phi1, phi2, phi1e
     - met5
     - west
     - from x -224.8, at y -2.2, -8.0 and -14.0
   * - out
     - met5
     - east
     - to x 77.8, at y 40
   * - vin, vcm
     - met4
     - south
     - from y -63.6, at x -45.8 and 4.0

.. list-table::
   :header-rows: 1
   :widths: 26 30 30 14

   * - View
     - File
     - Made by
     - Status
   * - Schematics
     - ``design/*.spice``
     - hand-written, one subcircuit a block
     - committed
   * - Sequencer cells
     - ``design/frostamp_seq.spice``
     - ``make seq-spice`` from the routed sequencer
     - committed, generated
   * - Sequencer RTL
     - ``rtl/frostamp_seq.sv``
     - hand-written
     - committed
   * - Layout
     - ``build/gds/CELL.gds``
     - ``make layout`` from ``layout/CELL.tcl``
     - built, never committed
   * - LEF abstract
     - ``build/lef/frostamp.lef``
     - ``make layout``, Magic's ``lef write``
     - built, never committed
   * - Routed sequencer
     - ``build/flow/``
     - ``make flow``
     - built, never committed
   * - Extracted netlists
     - in signoff's run folders
     - signoff (Magic, wiring capacitance only)
     - built
   * - Real-number model
     - ``model/frostamp_model.sv``
     - hand-written, parameters from the model testbench
     - committed
   * - Liberty
     -
     -
     - not delivered

Verification
------------

``make check`` runs the unit tests, builds the layouts and the sequencer's netlist, and runs every
configuration in ``signoff/``: the stage's rows at the four corners (``signoff/frostamp.toml``),
and each drawn cell's own configuration of kind analog. signoff's fault check applies each planted
fault in ``tests/faults/`` to a copy of the project, rebuilds what it names, and reruns the row
that must catch it at every corner. The figures are those of ``make signoff`` at commit 46405d8.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Slip
     - Caught by
   * - mirror_ratio
     - one unit of the first-stage mirror moved from M4 to M3, in the schematic and the layout
     - vos_sys, 25.0 to 35.4 mV
   * - layout_mirror_unit
     - one unit of the reference's MN2 drawn as a second MN1
     - LVS of frostamp_bias
   * - seq_pre_with_pd
     - the sequencer releases pre on the same edge as pd, so the precharge never acts
     - seq_bench, 180 failures
   * - seq_ready_short
     - READY_CYCLES cut from 36 to 12, so ready rises 240 ns after pd
     - seq_bench, 178 failures
   * - seq_reset_stopping
     - the reset branch no longer clears the sleep flag, which only the routed netlist shows
     - seq_reset, 100 unknown outputs
   * - wake_vbn_link
     - the switch that joins the wake network's vbn replica to vbn takes the enable's complement,
       in the schematic and the layout
     - settle, 722 to 2147 ns

Outside CI, ``make crossings`` and ``make mismatch`` run the crossings of the specification's
ranges and 30 mismatch samples at ss_cold (``doc/crossings.rst``).

Known limits
------------

- The stretch noise row is missed at ff_hot (317.7 uV against 300 uV) and at two crossings. The
  input pair, the reference's noise copied by M7, and the mirror dominate. Three attempts are
  recorded in ``doc/failures.rst``, and the one that met the row gave up settling and wake margin.
- The stage's offset moves from -1.46 mV at ff_hot to +1.52 mV at ss_cold, and reaches 1.93 mV at
  the crossing ss_cold_rc_low, against 2 mV. It comes from the charge that the feedback switch and
  its dummies leave on sum. A constant offset does not change the step gain.
- The schematic's multi-finger devices bin on their finger width, and the extracted fingers are
  separate devices. At ss, -40 C a scratch run gave 182.6 uA for one nfet of W=90 nf=18 against
  180.1 uA for 18 devices of W=5, so schematic and extracted currents differ by about 1% at ss.
- At sf, -40 C, with the output at 1.3 V, Vds1 is 0.133 V in a scratch operating point, short of the
  0.15 V budget. No row moves there (``doc/crossings.rst``, entry R15 of the design review).
- With mismatch at ss_cold the wake reaches 1398.6 ns (limit 2000 ns), and 17 of 30 samples take
  longer than 1 us, because the reset phase after the drift to vssa is not always settled when
  phi1e opens 470 ns after pd's fall. A later ready would buy margin at the cost of the wake at the
  nominal corners.
- frostamp_wake's own row is run at tt, ss_cold and ff_hot. At ss_hot the precharged vbn is about
  3% low on the schematic, because the replica's resistor current follows the supply and the
  reference's current follows temperature. The stage's wake at ss_hot is met (942.7 ns).
- The sequencer's flow times the kit's slow Liberty at 1.60 V and 100 C, beyond the stage's range,
  and its fast Liberty at 1.95 V, the kit's highest, 30 mV under the stage's 1.98 V.
- The supply current against sample rate (``make current-rate``) leaves out the precharge current
  above the active current and the sequencer's current with its clock running.
- The top level is 54750 um2, about twice the sum of its leaves (28247 um2), because frostamp_sc's
  height sets the channels. The reference's restart from power-down (9.1 to 21.9 ns) has no row.
- Antenna rules are not run by signoff's DRC, and the extraction has no wire resistance.

Plots
-----

Each plot comes from ``make signoff`` at commit 46405d8 (``make plots`` and ``make current-rate``).

.. image:: wake.png

.. image:: settle.png

.. image:: loop_gain.png

.. image:: noise_density.png

The average supply current in duty-cycled use comes from the model at tt, sampling each wake
2000 ns after pd falls (the wake limit), with the active and power-down currents of the idd
testbench at tt. It does not count the precharge current above the active current, nor the
sequencer with its clock running (@@ uA while counting at tt, Electrical characteristics).

.. image:: current_rate.png

.. image:: frostamp.png

.. image:: frostamp_opamp.png

.. image:: frostamp_bias.png

.. image:: frostamp_sc.png

.. image:: frostamp_wake.png

Changes from the original design
--------------------------------

frostamp keeps the paper's circuit: an N-channel input pair (M1, M2) with a P-channel mirror load
(M3, M4) and an N tail (M5), a P-channel common-source second stage (M6) with its N sink (M7), and
a Miller capacitor Cc. It also keeps the order of the sizing steps, run at the slow corner with
each specification pre-distorted to 27 C. Everything else changed with the process and with the
job of a duty-cycled stage.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Item
     - Paper (example of section 3)
     - frostamp
   * - Process and supply
     - 10 um CMOS, split supply (read as +-5 V)
     - SKY130, single 1.8 V (1.62 to 1.98 V)
   * - Channel length
     - 10 um for every device
     - 1 um for M1 to M7
   * - Device model for sizing
     - square law, temperature exponents of mobility and bias current
     - inversion coefficient for the pair, exponents fitted from kit sweeps
   * - Right-half-plane zero
     - placed by a ratio to GB
     - moved by Rz in series with Cc
   * - Bias
     - a bias current with its own exponent
     - constant-gm beta multiplier with start-up and power-down
   * - Function
     - stand-alone op-amp into a fixed load
     - switched-capacitor gain of 4, power-down, fast wake

- Supply. With 1.62 V at the slow corner there is no room for a strongly inverted input pair. The
  pair runs in weak inversion (gm/Id of about 23 at 14 uA), which keeps the tail saturated at
  ss_cold, and the mirror load is W/L 42 so that M1 keeps its Vds with the output at 1.3 V.
- Short channels. M1 to M7 are 1 um long, a tenth of the paper's length, and still give 80.7 to
  83.9 dB of open-loop gain on the extracted op-amp. The pair (96 um2 a side) and the mirror are
  sized by offset and 1/f noise, not by the sizing steps. Long channels are kept only where a weak
  device is wanted (the reference's start-up at 20 um, M7's gate filter at 10 um).
- Exponents and inversion level. The paper pre-distorts GB with strong-inversion gm, exponent
  (a_mu + a_I)/2. In weak inversion gm = Id (gm/Id), and gm/Id falls about as 1/T, so the sizing
  script fits a_I and a_gmid from ngspice sweeps at ss over -40 to 85 C and uses their sum. The
  fitted GB exponent is -0.007, so GB needs a factor of 1.001 where the square law asks for 1.062.
  The slew rate is pre-distorted by 1.190 (from -40 C). The pair's W/L comes from its inversion
  coefficient.
- The zero. In the paper the feed-forward path through Cc leaves a right-half-plane zero at gm6/Cc.
  Rz in series with Cc (res_high_po, about 1.9 kohm) turns it into a left-half-plane zero near
  2 GB, so the reset loop, which has a feedback factor of 1 and about 6.4 pF of load, keeps its
  phase margin at ff_hot. Cc is 3.0 pF against the script's 2.38 pF, for output noise.
- The switched-capacitor wrapper. Cs of 4 pF and Cf of 1 pF set the op-amp's specification: a GB of
  10 MHz at every corner, a slew rate of 6 V/us for the 0.4 V half step in under 70 ns, and the
  6.4 pF reset-phase load in place of a single load. The switches are transmission gates whose nmos
  sit in isolated p-wells, and the feedback switch has a switched well and charge-injection dummies.
- The worst corner. The paper sizes at its slow parameter set because, with a fixed bias current,
  slow devices give the least gm and GB. frostamp's currents come from a constant-gm reference,
  which sets gm through Rs, so a slow MOS draws more current for the same gm and the MOS process
  drops out of GB to first order, leaving Rs and Cc. The least GB then lies with high resistors
  and capacitors, which the sizing's slow corner and the sign-off corners ss_cold and ss_hot carry.
- The fast-wake network. The paper's op-amp never sleeps. frostamp cuts every branch current in
  power-down, and on a wake the wake network precharges vbn, vbp and both ends of Cc from replicas
  of the reference's own units while pre is high, so that the loop closes near its operating point.

The procedure on the paper's example
------------------------------------

``sizing/paper_example.py`` runs the steps of section 2.2 on the example of section 3. It reuses the
compensation step and the mirror-ratio rule of ``sizing/size.py``, keeps the paper's square law, and
pre-distorts nothing, because the example gives no legible temperature range. Each width is rounded
up to a whole micrometre as it is found, as every published width is.

The stored text of the paper is a garbled extraction, so some inputs were read rather than copied.
The supply is taken as +-5 V, which gives back the program's output limits. The load is taken as
20 pF, which gives back the published M1 (27/10), so M1 is no independent check. The oxide
thickness is read as 42 nm and the p threshold as -1.0 V, and the zero is placed at 10 GB as in
``sizing/size.py``, since the paper does not print its ratio.

.. list-table::
   :header-rows: 1
   :widths: 28 8 12 12 10 12 18

   * - Figure
     - Unit
     - Specification
     - Program
     - SPICE
     - This run
     - Paper's widths
   * - GB
     - MHz
     - >= 1
     - 1
     - 1.1
     - 1.01
     - 1.01
   * - Phase margin
     - deg
     - >= 60
     - 64
     - 65
     - 59.81
     - 62.71
   * - Slew rate
     - V/us
     - >= 2
     - 2
     - 2
     - 2.00
     - 2.00
   * - Input common mode, low
     - V
     - <= -3
     - -3
     - -3.5
     - -3.01
     - -3.01
   * - Input common mode, high
     - V
     - >= 3
     - 4.1
     - 4.5
     - 4.05
     - 4.11
   * - Output, low
     - V
     - <= -4
     - -4.3
     - -4.6
     - -4.33
     - -4.33
   * - Output, high
     - V
     - >= 4
     - 4
     - 4.1
     - 4.00
     - 4.06

The widths of this run are 27, 7, 12, 200 and 188 um for M1, M3, M5, M6 and M7, against the
paper's 27, 8, 12, 238 and 197 um. The column "paper's widths" applies the same square-law analysis
(section 2.3) to the published widths with this run's Cc (4.43 pF) and tail current (8.86 uA), and
lands within 0.07 V of the program's limits and on its GB, which supports the readings above. The
run's phase margin is 0.19 deg short of 60 deg, because rounding M1 up raises gm1 by 0.7%. The
paper's program would then redefine the margin and size again (section 2.3), a loop the script
does not make. The DC gain and PSRR are not computed, because the output-conductance parameters of
the example are not legible.
