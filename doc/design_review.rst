Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. Each finding below names the case that fails, and the bench or row that now covers it.
A second set of cases came from a later reading of the plan and is entered under R9 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A feedback switch (out to sum) with its p-well tied to one terminal forward-biases a junction
       in the amplification phase, where out sits 0.4 V from sum. The leakage (about 0.2 uA at 85 C)
       flows into Cf and drags the output, and the other junction adds its capacitance across Cf.
     - blocker
     - The feedback switch's p-well is switched: to sum while phi1e is high, to vssa while it is low,
       break-before-make. Only the bottom-plate switches keep a well tied to a terminal.
     - settle (rows settle, gain, gain_typical), with both output ends and the final value from the
       last 100 ns of a 4 us phase
   * - R2
     - The first transfer function had the wrong sign. The stage is non-inverting, 0.8 V in gives 0.5 V
       out and 1.0 V gives 1.3 V, so a bench written from the old sign would wake to 0.5 V and never
       test the 1.3 V end, where the output device has the least headroom.
     - major
     - Equation and levels corrected.
     - settle (three conversions 0.5, 1.3, 0.5 V, gain over both steps); wake gives no figure unless
       its final value is within 20 mV of 1.3 V
   * - R3
     - The reset phase was budgeted on a 2 pF load. In phase 1 the op-amp also drives Cs through the
       feedback switch, the phi1 switch and the 1 kohm source, about 6.4 pF in all, and the switch adds
       a pole. Sized for 2 pF the reset loop would ring.
     - major
     - Reset loop sized on the real network: gm6 of about 1 mS, p2 at least 1.5 GB into 6.4 pF.
     - loop (rows pm_reset, pm_amp), broken at the op-amp output inside the whole stage with the
       phases held
   * - R4
     - A wake bench that takes its final value from the wake conversion itself hides an error frozen
       on Cs when phi1e opens.
     - major
     - The final value comes from a second, normally clocked conversion of the same input.
     - wake (row wake)
   * - R5
     - pre is held high through power-down. A precharge that acted then would fight the pd clamps and
       draw tens of microamps.
     - major
     - The precharge acts only while pd is low. The idd bench holds pd and pre high together.
     - idd (row idd_pd)
   * - R6
     - In the amplification configuration sum has no DC path, so an operating point for .ac or .noise
       lands anywhere.
     - major
     - The loop and noise benches put a noiseless 1 Gohm across Cf, record V(sum) and V(out), and
       give no figure if either is more than 50 mV off.
     - loop (row pm_amp), noise (stretch row noise)
   * - R7
     - The phi1 switch samples inputs up to 1.0 V, where its nmos has the least overdrive and the pfet
       is off at the slow cold corner.
     - minor
     - The phi1 switch width is set at vin = 1.0 V and ss_cold.
     - settle at ss_cold through the 1.3 V sample (rows settle, gain)
   * - R8
     - An input pair at gm/Id of 10 leaves the tail too little Vds at ss_cold.
     - minor
     - The input pair runs at gm/Id of 15 or more, in weak inversion.
     - settle and offset at ss_cold (rows settle, vos_sys)
   * - R9
     - A wake bench that sleeps only 10 us starts from out, sum and Cc still near their awake
       voltages. After a long sleep they leak to a rail, and the op-amp must first slew about 0.9 V,
       which can push the reset past the opening of phi1e.
     - major
     - The wake bench sleeps twice, with out pulled to vssa in the first sleep and to vdda in the
       second and released before pd falls, and reports the worse wake time. The sequencer's
       ready is placed from this case. At ss_cold sum is back within 0.1 mV of its reset value
       about 400 ns after pd falls, and the wake reads 981.4 ns after the drift to vssa against
       957.0 ns after the drift to vdda (``make signoff`` at commit e9ca754).
     - wake (row wake)
   * - R10
     - The sequencer runs on vdda from a 50 MHz clock. Its flip-flops' clock pins alone would draw
       microamps in power-down, many times the power-down limit, and no bench saw it: the idd
       bench had no sequencer, and in the wake bench the flip-flops run in Icarus.
     - serious
     - The clock may stop while the stage sleeps. It runs from wake's rise until ready, and for
       four cycles after wake falls. The idd bench holds the sequencer's routed cells as the
       kit's transistor netlists on vdda, asleep with the clock stopped. The current with the
       clock left running is a datasheet figure.
     - idd (row idd_pd at ff_hot), with design/frostamp_seq.spice typed out from the routed
       netlist: 9.04 nA against 1.94 nA without the sequencer (``make signoff`` at commits
       e9ca754 and 781d892)
   * - R11
     - A model driven by pd alone misses a sequencer slip that leaves pre high into the
       conversion. pre then ties the first stage's nodes, the op-amp's gain falls to that of the
       precharge, and the output lands about 16 mV low, inside the wake bench's 20 mV window,
       while the model still wakes on time.
     - serious
     - The model has three states (off, precharge with the gain A_pre from a block run, and
       running from t_bias after pre falls). The sequencer's testbench checks that pre falls
       before ready rises, and the wake bench gives no figure if it does not.
     - seq_bench (row seq_bench), wake (row wake), model (row model_wake)
   * - R12
     - With pd, pre and ready alone in the d_cosim output vector, the phases made beside the
       sequencer either never leave Icarus or reach the switch gates from an ideal bridge.
     - minor
     - The output vector holds pd, pre, ready, phi1e, phi1 and phi2, and each drives its node
       through a bridge with set delays and the kit's buf_2 on vdda.
     - wake (row wake)
   * - R13
     - A model that scales the whole amplification target, vcm included, by the finite-gain
       factor puts its output about 1.3 mV low at ff_hot, outside the 0.8 mV band, so it never
       settles by the wake criterion.
     - minor
     - Only the deviation from vcm carries the finite-gain error, and the model takes its final
       value from its own normally clocked conversion.
     - model (row model_wake)
   * - R14
     - A drawn cell loses its wire-load capacitors, among them the estimates of routes outside it
       (55 fF on out, 10 fF on vbn, 5 fF on vbp). Extraction sees only each cell's own wiring, so
       those routes would vanish from every row once the op-amp and the reference are drawn.
     - minor
     - The route estimates sit in frostamp_routes in the top-level netlist, which LVS never
       compares. The top level places it, and so does every testbench that wires the leaves itself.
     - every row of signoff/frostamp.toml on the extracted cells, and the crossings on the extracted
       cells (Crossings and mismatch)
   * - R15
     - At sf, -40 C, 1.62 V with out at 1.3 V, an operating point of the first cut gave Vds1 of
       0.133 V, short of the 0.15 V headroom budget.
     - minor
     - None in the circuit. The pair runs in weak inversion, where about four thermal voltages
       (80 mV at -40 C) keep it saturated, and no row moves: in the crossings run settling, gain
       and the wake at sf_cold lie between their tt and ss_cold figures.
     - crossings run at sf_cold (rows settle, gain, wake), in Crossings and mismatch
