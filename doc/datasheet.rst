frostamp datasheet
==================

frostamp is a switched-capacitor gain-of-4 stage for the readout of a low-power sensor chip, in
SKY130 at 1.8 V. It wakes from power-down to an output within 0.8 mV of its final value in 970.9 to
1217.0 ns at the five sign-off corners, and settles an 0.8 V output step to 0.8 mV in at most
470.6 ns. Asleep it draws 9.6 nA at ff_hot with the sequencer's clock stopped, and 21.9 to 30.0 uA
with the clock left running. Its op-amp is the two-stage Miller amplifier of "A system for the
design of CMOS operational amplifiers" (section 2.2), sized by that paper's worst-case procedure.
A wake sequencer in sky130_fd_sc_hd orders power-up, the precharge and the start of the
conversions, and a real-number model in SystemVerilog stands in for the stage in chip simulations.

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
the levels tested are that cell's full-swing output levels. The capacitance is that of the pins
testbench (``bench/pins.sp``) at 1 MHz on the flat extraction of the drawn stage, with the stage
awake in the reset phase (phi1 and phi1e high, phi2 low), over the five corners.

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
     - 4.09 to 5.12 pF while sampling (Cs and the phi1 switch)
   * - vcm
     - input
     - common-mode reference, 0.9 V
     - 252 to 268 fF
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
     - 76.5 to 76.8 fF
   * - pre
     - input
     - precharge, high; acts only while pd is low
     - 36.2 to 36.3 fF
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
     - 99.9
     - 99.9
     - 99.9
     - ns
   * - t_ready: pd's fall to ready (READY_CYCLES = 36)
     - 719.7
     - 719.8
     - 719.9
     - ns
   * - Between successive phase edges (phi1e, phi1, phi2 and back)
     - 5
     - 10
     -
     - ns
   * - Amplification phase (phi2 high), for the settling row
     - 1000
     - 4000
     - 4000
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
     - 970.9
     - 1066.2
     - 1217.0
     - ns
   * - Settling from phi2's rise to 0.8 mV of the final value (limit 1000)
     - 231.3
     - 324.1
     - 470.6
     - ns
   * - Clock after wake's fall
     - 6 rising edges
     -
     -
     -

The sequencer's intervals are counts of the 50 MHz clock. t_pre and t_ready are measured in the
wake testbench after both drifts, and differ from the counts by the delays of its d_cosim bridges
and buffers. The phase intervals are those that the testbenches apply: 5 ns between phases in the
settle, idd, loop and noise testbenches, 10 ns (half a clock cycle) in the wake testbench, 4 us of
amplification and 1 us of reset in the settle testbench. 4 us is the longest amplification phase
that any testbench applies, and the held output is not characterised beyond it. The settling and
offset figures hold for amplification phases of 1 to 4 us, the range tested: they are taken in 4 us
phases, and the settling row holds the output within 0.8 mV of its final value from 1 us on. The
wake and settling figures are those of the electrical characteristics below.

Ready is placed so that phi1e first falls at least 100 ns after sum has recovered to within 0.1 mV
of its value at that fall, after a drift to either rail. An error left on sum then is frozen on Cs
and lasts through the first conversion. The wake testbench reports this margin (own row
wake_reset_margin). The least margin is 219.0 ns, at ss_cold. With mismatch the least is 187.4 ns,
also at ss_cold, in 30 samples at each of ss_cold and ss_cold_high (Known limits).

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low) and
ss_cold_high (ss, 1.98 V, -40 C, low), and typ is tt. A figure given at fewer corners names them.
Every simulated figure in this datasheet comes from ``make signoff`` at commit 568b02c, except the
mismatch figures in Timing and Known limits, which name their own run. The sizing figures in the
last two sections are calculations of the sizing scripts.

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
     - 231.3
     - 324.1
     - 470.6
     - ns
     - met
   * - Wake, pd's fall to within 0.8 mV of the final 1.3 V (limit 2000)
     - vin 1.0 V, out at a rail during the sleep, worse of vssa and vdda
     - 970.9
     - 1066.2
     - 1217.0
     - ns
     - met, sequencer in d_cosim
   * - Closed-loop gain (limits 3.92 to 4.08, 3.96 to 4.04 at tt)
     - 0.8 V and 1.0 V inputs
     - 3.992
     - 3.997
     - 4.001
     -
     - met
   * - Input offset of the stage, charge injection included (limit 2)
     - (out - vcm)/gain - (vin - vcm), no mismatch
     - -0.530
     - 0.115
     - 0.488
     - mV
     - met
   * - Input offset sigma of the stage (limit 3)
     - 30 fixed-seed mismatch samples, tt
     -
     - 0.222
     -
     - mV
     - met
   * - Systematic input offset of the op-amp (limit 2)
     - unity gain at 0.9 V, no mismatch
     - -0.063
     - -0.041
     - -0.034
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
     - 226.6
     - 275.0
     - 317.4
     - uV rms
     - missed at ff_hot
   * - Phase margin, amplification phase (limit 55)
     -
     - 86.89
     - 87.69
     - 91.26
     - deg
     - met
   * - Phase margin, reset phase (limit 45)
     -
     - 67.89
     - 70.47
     - 70.47
     - deg
     - met
   * - Gain margin, amplification phase (own limit 10)
     -
     - 23.79
     - 25.01
     - 26.06
     - dB
     - met
   * - Gain margin, reset phase (own limit 10)
     -
     - 14.95
     - 16.65
     - 18.98
     - dB
     - met
   * - Loop crossover, amplification phase
     -
     - 2.18
     - 2.89
     - 3.99
     - MHz
     - met
   * - Loop crossover, reset phase
     -
     - 7.15
     - 14.32
     - 20.06
     - MHz
     - met
   * - Supply current, amplifying (limit 400 at tt)
     - averaged over a clock cycle, at tt and ff_hot only
     -
     - 233.1
     - 321.7
     - uA
     - met
   * - Supply current, power-down (limit 300 at ff_hot)
     - pd and pre high, sequencer asleep with its clock stopped, at tt and ff_hot only
     -
     - 1.65
     - 9.57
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
     - 8.6
     - 12.0
     - 21.9
     - ns
     - met
   * - Sequencer current, clock running, asleep
     - 50 MHz
     - 21.93
     - 25.13
     - 30.04
     - uA
     - seq_idd testbench, no row
   * - Sequencer current, clock running, counting
     - 50 MHz
     - 28.23
     - 32.55
     - 39.11
     - uA
     - seq_idd testbench, no row
   * - Model wake error against the transistors (limit 10)
     - worse of the two drifts
     - 0.27
     - 0.94
     - 1.98
     - %
     - model
   * - Model reset recovery error (own limit -10 to 10)
     - pd's fall to 0.8 mV of the reset value, worse drift
     - -5.00
     - -4.24
     - 8.89
     - %
     - model
   * - Model amplification settling error (own limit -10 to 10)
     - phi2's rise to 0.8 mV of the final value, worse drift
     - -0.73
     - 3.13
     - 8.59
     - %
     - model
   * - Model output level less the transistors' (own limit -0.8 to 0.8)
     - final value of the wake conversion, worse drift
     - -0.638
     - 0.191
     - 0.191
     - mV
     - model

Each drawn cell also passes its own configuration of kind analog at the five corners, with zero
DRC errors (Magic's full rules and the kit's KLayout deck) and an LVS match. The frostamp row is
``signoff/frostamp_top.toml``'s, from the settle testbench on the flat extraction:

.. list-table::
   :header-rows: 1
   :widths: 16 28 10 10 10 10 10 10

   * - Cell
     - Own row
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_high
     - Limit
   * - frostamp_opamp
     - open-loop DC gain into 2 pF (dB)
     - 83.62
     - 80.66
     - 80.99
     - 83.87
     - 85.40
     - >= 60
   * - frostamp_bias
     - reference current (uA)
     - 10.02
     - 7.06
     - 9.48
     - 13.86
     - 10.90
     - 5 to 20
   * - frostamp_sc
     - Cs/Cf from an AC testbench
     - 3.9986
     - 4.0026
     - 4.0027
     - 3.9939
     - 3.9939
     - 3.98 to 4.02
   * - frostamp_wake
     - precharged vbn less the reference's (mV)
     - -0.72
     - -0.74
     - -1.02
     - -0.88
     - -0.61
     - -5 to 5
   * - frostamp
     - closed-loop gain of the whole drawn stage
     - 3.997
     - 4.001
     - 4.000
     - 3.992
     - 3.993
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
     - 4.503
     - 4.858
   * - Worst hold slack (ns)
     - 0.625
     - 0.156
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
length it saw. The longer run takes over fully once the wake network's replicas have settled
(t_copy, from a block run that holds pre high).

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
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_high
   * - gb_mhz, running
     - 15.84
     - 11.81
     - 11.81
     - 21.17
     - 22.10
   * - gb_pre_mhz, pre high
     - 2.91
     - 0.73
     - 2.97
     - 5.37
     - 3.86
   * - slew_v_per_us
     - 7.93
     - 4.64
     - 6.82
     - 11.96
     - 9.22
   * - a0
     - 15165
     - 11219
     - 11259
     - 15780
     - 18695
   * - a_pre
     - 14.5
     - 4.2
     - 19.9
     - 22.8
     - 14.8
   * - vos_mv
     - -0.041
     - -0.063
     - -0.053
     - -0.034
     - -0.038
   * - t_bias_ns, t_bias_cold_ns
     - 61.5, 49.1
     - 10.2, 67.9
     - 121.2, 219.1
     - 18.7, 146.1
     - 56.3, 106.8
   * - t_copy_ns
     - 117.0
     - 107.3
     - 122.8
     - 105.3
     - 120.9
   * - tau_amp_ns
     - 52.4
     - 74.4
     - 71.0
     - 39.1
     - 37.5
   * - cs_pf, cf_pf (with parasitics)
     - 4.20, 1.05
     - 4.70, 1.18
     - 4.70, 1.18
     - 3.73, 0.93
     - 3.73, 0.93
   * - Reset recovery, drift to vssa, model / transistors (ns)
     - 271.1 / 283.1
     - 511.9 / 515.7
     - 313.8 / 323.7
     - 237.7 / 218.3
     - 235.7 / 248.1
   * - Reset recovery, drift to vdda, model / transistors (ns)
     - 246.3 / 244.3
     - 412.3 / 395.6
     - 281.1 / 267.1
     - 240.6 / 239.5
     - 223.4 / 222.0
   * - Settling from phi2, drift to vssa, model / transistors (ns)
     - 326.1 / 316.3
     - 463.7 / 466.9
     - 441.5 / 433.8
     - 243.2 / 223.9
     - 233.8 / 221.0
   * - Wake, model / transistors (ns)
     - 1076.1 / 1066.2
     - 1213.7 / 1217.0
     - 1191.5 / 1183.7
     - 993.2 / 973.9
     - 983.8 / 971.0
   * - wake_error_pct, recovery_error_pct, settling_error_pct
     - 0.94, -4.24, 3.13
     - 0.27, 4.20, -0.73
     - 0.67, 5.23, 1.80
     - 1.98, 8.89, 8.59
     - 1.32, -5.00, 5.75
   * - level_error_mv
     - 0.191
     - -0.638
     - 0.128
     - 0.072
     - 0.102

The reset recovery error at ff_hot (8.89%) has the least margin against its 10% limit.

Layout and views
----------------

Each drawn cell is one Magic Tcl script in ``layout/`` that places the kit's generated devices and
wires them with straight segments. The top level places the four leaves and routes between them on
met4 and met5: each leaf brings its ports up to met5 pads, the routes run on met4 in the channels
around the op-amp and on met5 over the leaves, and vdda and vssa rails run along the top and
bottom, joined at the edges. The testbenches that wire the leaves themselves (loop, noise, offset,
startup and the model's block runs) take the routes' capacitance on out, vbn, vbp, sum and vcm
from ``bench/routes.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 16 32

   * - Cell
     - Outline (um)
     - Area (um2)
     - Devices
     - Matching
   * - frostamp_opamp
     - 96.6 by 57.9
     - 5592
     - 16 (136 extracted)
     - M1/M2 ABBA over BAAB with dummies, M3/M4 ABBA with dummies
   * - frostamp_bias
     - 48.5 by 22.8
     - 1104
     - 16 (25)
     - MN2's units around MN1 with dummies, MP1/MP2 interdigitated
   * - frostamp_wake
     - 121.6 by 30.3
     - 3689
     - 34 (103)
     - the copy's MP1, MP2 and mirror on the fingers of one pfet, beside the vbn units
   * - frostamp_sc
     - 173.6 by 109.3
     - 18978
     - 40 (68)
     - 3x3 MIM array, Cf in the centre, Cs around it, dummy corners
   * - frostamp
     - 304.0 by 180.1
     - 54750
     - 106 (332)
     - the four leaves

Devices count the schematic's devices and, in brackets, the extracted ones, where every finger is
a device. Every cell has zero DRC errors in Magic's full rules and the kit's KLayout deck, and an
LVS match, in its own configuration. The areas are those that signoff's LVS reports, and the
outlines and extracted devices those of its flat extraction.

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
configuration in ``signoff/``: the stage's rows at the five corners (``signoff/frostamp.toml``),
and each drawn cell's own configuration of kind analog. signoff's fault check applies each planted
fault in ``tests/faults/`` to a copy of the project, rebuilds what it names, and reruns the row
that must catch it at every corner.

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
     - LVS of frostamp_bias (MN1 W=10 against 5, MN2 W=15 against 20)
   * - seq_pre_with_pd
     - the sequencer releases pre on the same edge as pd, so the precharge never acts
     - seq_bench, 180 failures
   * - seq_ready_short
     - READY_CYCLES cut from 36 to 12, so ready rises 240 ns after pd
     - seq_bench, 384 failures
   * - seq_reset_stopping
     - the reset branch no longer clears the sleep flag, which only the routed netlist shows
     - seq_reset, 150 unknown outputs
   * - wake_vbn_link
     - the switch that joins the wake network's vbn replica to vbn takes the enable's complement,
       in the schematic and the layout
     - settle, 529.4 to 2131.1 ns, over 1000 ns at three corners

Outside CI, ``make crossings`` and ``make mismatch`` run the crossings of the specification's
ranges and 30 mismatch samples at each of ss_cold and ss_cold_high (``doc/crossings.rst``).

Known limits
------------

- The stretch noise row is missed at ff_hot (317.4 uV against 300 uV). The input pair, the
  reference's noise copied by M7, and the mirror dominate. Three attempts are recorded in
  ``doc/failures.rst``, and the one that met the row gave up settling and wake margin.
- The stage's offset without mismatch runs from -0.530 mV (ff_hot) to 0.488 mV (ss_cold_high),
  within +-1 mV. It comes from the charge that the feedback switch and its dummies leave on sum. A
  constant offset does not change the step gain.
- The sign-off runs mismatch only for the two offset sigmas at tt. A run of 30 mismatch samples at
  each of ss_cold and ss_cold_high (``signoff run crossings/mismatch.toml`` at commit 08de91d,
  whose stage is this release's) meets every row. The wake takes 938.7 to 1287.1 ns, the longest at
  ss_cold, and settling takes at most 573.2 ns. The wake reset margin is at least 187.4 ns at
  ss_cold and 380.8 ns at ss_cold_high. The stage's offset sigma is 0.234 mV at ss_cold and
  0.224 mV at ss_cold_high. The loop keeps at least 86.46 and 65.42 deg of phase margin and 21.97
  and 13.08 dB of gain margin in the amplification and reset phases.
- The schematic's multi-finger devices bin on their finger width, and the extracted fingers are
  separate devices, so schematic and extracted currents differ slightly at ss.
- At sf, -40 C, with the output at 1.3 V, a scratch operating point puts Vds1 short of its 0.15 V
  budget. No row moves there (``doc/crossings.rst``, entry R15 of the design review).
- The sequencer's flow times the kit's slow Liberty at 1.60 V and 100 C, beyond the stage's range,
  and its fast Liberty at 1.95 V, the kit's highest, 30 mV under the stage's 1.98 V.
- The supply current against sample rate (``make current-rate``) leaves out the precharge current
  above the active current and the sequencer's current with its clock running.
- The top level is 54750 um2, about 1.9 times the sum of its leaves (29363 um2), because
  frostamp_sc's height sets the channels. The reference's restart from power-down (8.6 to
  21.9 ns) has no row.
- Antenna rules are not run by signoff's DRC, and the extraction has no wire resistance.

Plots
-----

Each plot is drawn from that run by ``make plots`` and ``make current-rate``.

.. image:: wake.png

.. image:: settle.png

.. image:: loop_gain.png

.. image:: noise_density.png

The average supply current in duty-cycled use comes from the model at tt, sampling each wake
2000 ns after pd falls (the wake limit), with the active and power-down currents of the idd
testbench at tt. It does not count the precharge current above the active current, nor the
sequencer with its clock running (32.55 uA while counting at tt, Electrical characteristics).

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
  85.4 dB of open-loop gain on the extracted op-amp. The pair (96 um2 a side) and the mirror are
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
