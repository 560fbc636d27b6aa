frostamp datasheet
==================

frostamp is a switched-capacitor gain-of-4 stage for the readout of a low-power sensor chip, in
SKY130 at 1.8 V. It sleeps between samples with a few nanoamps of supply current, and wakes and
settles to 0.1% of an 0.8 V output step within 1 us. Its op-amp is the two-stage Miller amplifier of
"A system for the design of CMOS operational amplifiers" (section 2.2), sized by that paper's
worst-case procedure. A wake sequencer in sky130_fd_sc_hd orders power-up, the precharge and the
start of the conversions, and a real-number model in SystemVerilog stands in for the stage in chip
simulations.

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

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
   * - vin
     - input
     - signal, 0.8 to 1.0 V, sampled while phi1 is high
   * - vcm
     - input
     - common-mode reference, 0.9 V
   * - out
     - output
     - 0.5 to 1.3 V into the next stage's 2 pF
   * - phi1e, phi1, phi2
     - input
     - early sampling phase (feedback switch), sampling phase, amplification phase;
       non-overlapping by at least 5 ns, phi1e opening first
   * - pd
     - input
     - power-down, high
   * - pre
     - input
     - precharge, high; acts only while pd is low
   * - clk, rst_n, wake
     - input
     - of frostamp_seq: 50 MHz clock, asynchronous reset (low), wake request (high)
   * - ready
     - output
     - of frostamp_seq: the phases may start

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
   * - Amplification phase (phi2 high)
     -
     - 4
     -
     - us

The testbenches drive every logic input of the stage through the kit's sky130_fd_sc_hd__buf_2 on
vdda, and vin and vcm through 1 kohm.

Wake sequence
-------------

A rising wake reaches the sequencer's counter after its two-flip-flop synchroniser, and the next
edge releases pd. pre falls PRE_CYCLES later and ready rises READY_CYCLES after pd, both counted in
clock cycles. A falling wake clears ready on the next edge, and pd and pre rise one edge after that,
also when wake falls during the count. The clock may stop while the stage sleeps. It must run from
wake's rise until ready, and for six rising edges after wake falls. The sequencer needs four (two
synchroniser stages, ready, pd), a fifth when wake's fall misses the first edge's setup time, and
one is spare. The sequencer's testbench stops the clock on the sixth edge and checks the sleep state.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event, from pd's fall
     - Cycles
     - Time at 50 MHz
     - Parameter
   * - pre falls
     - 5
     - 100 ns
     - PRE_CYCLES
   * - ready rises
     - 23
     - 460 ns
     - READY_CYCLES
   * - phi1e falls (testbench phase generator)
     - 23.5
     - 470 ns
     -
   * - phi2 rises (testbench phase generator)
     - 24.5
     - 490 ns
     -

We placed ready from wake testbench runs at ss_cold, in which the output had drifted to vssa during
the sleep and must first return to vcm in the reset phase. With pre held for 100 ns, sum settled
within 0.1 mV of its reset value 400 ns after pd's fall at ss_cold and 406 ns at ss_hot, and
within 356 to 426 ns in 12 fixed-seed mismatch samples at ss_cold. Ready at 460 ns opens phi1e
at 470 ns, 44 ns after the slowest of these. A precharge of 200 ns, as first planned, delayed the
return by about 80 ns (sum within 0.1 mV 480 ns after pd's fall at ss_cold), and one of 60 or
80 ns gained no more than 10 ns. These were ``signoff sim`` runs of the wake testbench on scratch
copies of the tree with the counts changed and sum saved, on the extracted op-amp and reference,
outside CI; the mismatch samples had ready at 440 ns.

With ready at 460 ns, 30 mismatch samples at ss_cold woke in 870.6 to 1164.6 ns, and 7 of them
took longer than 1 us. In the slowest the drift to vssa cost 102 ns more than the drift to vdda,
against at most 53 ns in the others, so the margin of ready is used up there. The crossings of the
specification's ranges (sf and fs at 1.62 V and -40 C, ff at 1.98 V and -40 C, ff at 1.62 V and
85 C, ss at 1.98 V and 85 C, and the resistors and capacitors against the transistors at ff_hot
and ss_cold) woke in 754.3 to 929.6 ns.
Both runs are ``signoff sim`` at commit e9ca754, outside CI.

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high) and ff_hot (ff, 1.98 V, 85 C, low), and
typ is tt. A figure given at fewer corners names them. Every figure comes from ``make signoff`` at
commit e9ca754 unless the source says otherwise.

Sources:

- extracted: the op-amp and the reference from their drawn layouts, extracted with wiring
  capacitance only, beside the schematics of the wake network and the switched-capacitor network
  with their estimated wire loads, and the estimates of the routes between the cells (55 fF on out,
  10 fF on vbn, 5 fF on vbp).
- schematic: transistor netlists without a layout (the sequencer's routed cells).
- model: the real-number model with parameters from the model testbench's block runs.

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
     - 236.9
     - 325.2
     - 469.7
     - ns
     - extracted
   * - Wake, pd's fall to within 0.8 mV of the final 1.3 V (limit 2000)
     - vin 1.0 V, out at a rail during the sleep, worse of vssa and vdda
     - 719.0
     - 810.4
     - 981.4
     - ns
     - extracted, sequencer in d_cosim
   * - Ready after pd's fall
     - 50 MHz
     - 459.9
     - 459.9
     - 459.9
     - ns
     - sequencer in d_cosim
   * - Closed-loop gain
     - 0.8 V and 1.0 V inputs
     - 3.995
     - 3.995
     - 4.002
     -
     - extracted
   * - Systematic input offset
     - no mismatch
     - 0.034
     - 0.041
     - 0.063
     - mV
     - extracted
   * - Input offset sigma
     - 30 fixed-seed mismatch samples, tt
     -
     - 1.144
     -
     - mV
     - extracted
   * - Output noise, integrated 1 kHz to 1 GHz
     - amplification phase, .noise estimate, no sampled kT/C
     - 228.0
     - 276.5
     - 319.1
     - uV rms
     - extracted
   * - Phase margin, amplification phase (limit 55)
     -
     - 87.13
     - 87.87
     - 91.17
     - deg
     - extracted
   * - Phase margin, reset phase (limit 45)
     -
     - 70.20
     - 72.66
     - 77.09
     - deg
     - extracted
   * - Gain margin, amplification phase
     -
     - 24.26
     - 24.95
     - 26.02
     - dB
     - extracted
   * - Gain margin, reset phase
     -
     - 15.15
     - 16.21
     - 17.21
     - dB
     - extracted
   * - Loop crossover, amplification phase
     -
     - 2.17
     - 2.88
     - 3.80
     - MHz
     - extracted
   * - Loop crossover, reset phase
     -
     - 9.63
     - 14.83
     - 19.63
     - MHz
     - extracted
   * - Supply current, amplifying (limit 400 at tt)
     - averaged over a clock cycle; tt and ff_hot
     -
     - 233.0
     - 321.6
     - uA
     - extracted
   * - Supply current, power-down (limit 300 at ff_hot)
     - pd and pre high, sequencer asleep with its clock stopped; tt and ff_hot
     -
     - 1.50
     - 9.04
     - nA
     - extracted
   * - Reference current after a slow supply ramp and a power-down release
     -
     - 6.99
     - 10.02
     - 13.94
     - uA
     - extracted
   * - Reference restart from power-down
     -
     - 8.5
     - 11.3
     - 20.7
     - ns
     - extracted
   * - Op-amp open-loop DC gain
     - into 2 pF; tt, ss_cold, ff_hot
     - 80.66
     - 83.62
     - 83.87
     - dB
     - extracted op-amp alone
   * - Sequencer current, clock running, asleep
     - 50 MHz
     - 11.5
     - 13.6
     - 17.0
     - uA
     - schematic (run B)
   * - Sequencer current, clock running, counting
     - 50 MHz
     - 15.3
     - 18.2
     - 22.7
     - uA
     - schematic (run B)
   * - Model wake error against the transistors (limit 10)
     - worse of the two drifts
     - 1.75
     - 2.87
     - 3.99
     - %
     - model and extracted

The op-amp is 5550 um2 and the reference 1104 um2, both drawn, and the sequencer's 50 logic
cells and 16 tap cells take 558 um2 of a 50 by 50 um block. Run B is ``signoff sim signoff/frostamp.toml seq_idd --corner tt,ss_cold,ss_hot,ff_hot`` at commit
e9ca754, the testbench ``bench/seq_idd.sp`` (no row holds it). The sequencer's cells on vdda
leak about 7.5 nA at ff_hot: the power-down current there was 1.94 nA without them (the second
release's ``make signoff`` at commit 781d892).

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
pulses shorter than a cycle that straddle an edge or fall between edges, reset while awake, and a
clock stopped while asleep. It checks the order and cycle counts of pd, pre and ready, that pre
falls before ready rises, and the outputs after reset, once with the sequencer's own counts and
once with PRE_CYCLES = 3 and READY_CYCLES = 7. Both runs give no failure and no unknown output.

Model
-----

``model/frostamp_model.sv`` is a real-number model of wake-up, slew and settling. Its ports are
those of frostamp, with vin, vcm and out as ``real``. It has three states: off while pd is high
(the output holds), precharge while pre is high with the op-amp's gain reduced to A_pre, and
running once t_bias has passed after pre's fall. In each phase the output moves towards its target
at (target - out)/tau, limited to the slew rate, with tau = 1/(2 pi beta GB). The reset target is
vcm + vos. The amplification target follows from charge conservation, with the reset error
e_reset frozen on sum when phi1e falls::

    out = vcm + [vos + (Cs/Cf) (vin - vcm) - (Cs/Cf) e_reset] / (1 + 1/(A beta))

The model testbench (``bench/model_bench.py``) takes every parameter from block runs at the
corner, never from a wake run: the bias and wake network after pd falls (t_bias, the time after
pre's fall for vbn and vbp to stay within 1% of their final values), the op-amp's open-loop
A0 and GB from an .ac run (GB as A0 times the -3 dB frequency), its gain A_pre with pre high, its
slew rate (the slower edge of a unity-gain step) and offset, and the capacitor ratio from the
netlist. It then runs the model in Icarus through the wake testbench's own sequence, and the
transistor wake from the wake testbench's own deck, and compares the two wake times.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gb_hz (MHz)
     - 15.84
     - 11.82
     - 11.82
     - 21.17
   * - slew_v_per_s (V/us)
     - 7.92
     - 4.65
     - 6.87
     - 12.08
   * - a0
     - 15165
     - 11219
     - 11259
     - 15780
   * - a_pre
     - 15.5
     - 6.1
     - 18.6
     - 23.5
   * - vos_v (mV)
     - -0.041
     - -0.063
     - -0.053
     - -0.034
   * - t_bias_ns
     - 6.8
     - 6.4
     - 9.5
     - 7.4
   * - cs_pf, cf_pf
     - 4.00, 1.00
     - 4.49, 1.12
     - 4.49, 1.12
     - 3.53, 0.88
   * - Model wake (ns)
     - 830.6
     - 944.3
     - 942.9
     - 747.2
   * - Transistor wake (ns)
     - 810.4
     - 981.4
     - 945.8
     - 719.0
   * - wake_error_pct
     - 2.87
     - 3.77
     - 1.75
     - 3.98

The model uses one GB and slew rate in the precharge and running states. With pre high the
op-amp's GB is much lower (3.3 MHz at tt), so the model's output already moves during the
precharge, where the transistors' barely does, and then takes less time to return from a rail.
A_pre is 6 to 24, well below the 130 first estimated, because the precharge ties the first stage's
nodes hard.

Plots
-----

Each plot comes from ``make signoff`` at commit e9ca754 (``make plots`` and ``make current-rate``).

.. image:: wake.png

.. image:: settle.png

.. image:: loop_gain.png

.. image:: noise_density.png

The average supply current in duty-cycled use comes from the model at tt, sampling each wake
2000 ns after pd falls (the wake limit), with the active and power-down currents of the idd
testbench at tt. It does not count the precharge current above the active current, nor the
sequencer with its clock running (about 18 uA while awake at tt, run B).

.. image:: current_rate.png

.. image:: frostamp_opamp.png

.. image:: frostamp_bias.png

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
- The fast-wake network. The paper's op-amp never sleeps. frostamp cuts every branch current in
  power-down, and on a wake the wake network precharges vbn, vbp and both ends of Cc from replicas
  of the reference's own units while pre is high, so that the loop closes near its operating point.

Why slow-slow is not the worst corner
-------------------------------------

The paper sizes at its slow parameter set because, with a fixed bias current, slow devices give the
least gm and GB. frostamp's currents come from a constant-gm reference, which sets gm through Rs. A
slow MOS then draws more current for the same gm, and the MOS process drops out of GB to first
order, leaving Rs and Cc. At 27 C and 1.8 V with nominal resistors and capacitors, the extracted
op-amp at ss draws 2.0% more current than at tt and has 1.9% more GB (4.4% and 4.5% on the
schematic). High resistors and capacitors take about 23% off GB at ss, 27 C, and with them the
fast MOS gives the least GB. Temperature moves GB by about 1% over -40 to 85 C, in line with the
fitted exponent.

.. list-table::
   :header-rows: 1
   :widths: 12 20 12 12 22 22

   * - MOS
     - Resistors and capacitors
     - Supply (V)
     - Temp. (C)
     - Op-amp current (uA)
     - GB (MHz)
   * - tt
     - nominal
     - 1.8
     - 27
     - 208.58
     - 17.17
   * - ss
     - nominal
     - 1.8
     - 27
     - 212.81
     - 17.49
   * - ss
     - high
     - 1.8
     - 27
     - 180.28
     - 13.45
   * - ff
     - high
     - 1.8
     - 27
     - 173.74
     - 13.00
   * - ss
     - high
     - 1.62
     - -40
     - 146.47
     - 12.66
   * - ss
     - high
     - 1.62
     - 85
     - 197.53
     - 12.75
   * - ff
     - high
     - 1.62
     - -40
     - 141.82
     - 12.29
   * - ff
     - low
     - 1.98
     - 85
     - 288.87
     - 23.09

The least GB, 12.29 MHz, lies at ff with high resistors and capacitors, 1.62 V and -40 C, and is
still above the 10 MHz that the sizing asks for. The sizing holds because its slow corner already
carries high resistors at 1.62 V. The figures come from scratch ngspice runs outside signoff of
the extracted op-amp and reference of commit 781d892 (the layouts of this release), open loop
into the 2 pF load with the reference in place of an ideal bias. The current is that of the
op-amp's own supply, and GB is its unity-gain frequency.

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
