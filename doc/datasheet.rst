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

              +--------------+  pd, pre  +----------------------------------------------+
   clk ------>|              |---------->| frostamp                                     |
   rst_n ---->| frostamp_seq |           |  frostamp_bias --vbn, vbp--> frostamp_opamp  |
   wake ----->|              |--ready--> |  frostamp_wake --vbn, vbp, n1, ng--^     |   |
              +--------------+    |      |  frostamp_sc (Cs, Cf, switches) <----sum, out|--> out
                                  v      |                                              |
                          readout phases |<-- vin, vcm                                  |
                          phi1e, phi1, --+--> phi1e, phi1, phi2                         |
                          phi2           +----------------------------------------------+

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
wake's rise until ready, and for four cycles after wake falls.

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
within 356 to 426 ns in 12 fixed-seed mismatch samples at ss_cold (runs on the extracted op-amp
and reference, with ready at 440 ns, outside CI). Ready at 460 ns opens phi1e at 470 ns, 44 ns
after the slowest of these. A precharge of 200 ns, as first planned, delayed the return of the
output by about 80 ns, and one of 60 ns left the reset short of its value by the time it opened.

ELECTRICAL_CHARACTERISTICS

Sequencer
---------

frostamp_seq is synthesised and routed on sky130_fd_sc_hd by the stock OpenROAD flow
(``make flow``, ``flow/``), and typed out as the kit's transistor netlists in
``design/frostamp_seq.spice`` by ``flow/seq_spice.py`` for the supply-current testbenches.

SEQUENCER_FIGURES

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

MODEL_FIGURES

Plots
-----

PLOTS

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
