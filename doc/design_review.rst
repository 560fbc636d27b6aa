Design review
=============

The plan was reviewed before any circuit was drawn, by reading and calculation against the
specification. Each finding below names the case that fails, and the bench or row that now covers it.
A second set of cases came from a later reading of the plan and is entered under R9 onwards, and
the third and fourth reviews under R16 onwards, and the fifth under R31 onwards.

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
       six rising edges after wake falls (R24). The idd bench holds the sequencer's routed cells as the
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
     - The route estimates sat in frostamp_routes in the top-level netlist until the top level was
       drawn. The testbenches that instantiate frostamp now simulate its flat extraction, routes
       included, and those that wire the leaves themselves take the extracted route capacitance
       from ``bench/routes.spice`` (29 fF on out, 22 fF on vbn, 27 fF on vbp, 11 fF on sum).
     - every row of signoff/frostamp.toml on the flat extraction, and the crossings (Crossings and
       mismatch)
   * - R15
     - At sf, -40 C, 1.62 V with out at 1.3 V, an operating point of the first cut gave Vds1 of
       0.133 V, short of the 0.15 V headroom budget.
     - minor
     - None in the circuit. The pair runs in weak inversion, where about four thermal voltages
       (80 mV at -40 C) keep it saturated, and no row moves: in the crossings run settling, gain
       and the wake at sf_cold lie between their tt and ss_cold figures.
     - crossings run at sf_cold (rows settle, gain, wake), in Crossings and mismatch

Third and fourth reviews
------------------------

A third review read the built third release against the specification, with runs of every bench at
tt, the sequencer's flow rebuilt, RTL and synthesised mutants, and the model bench. A fourth read
the plan for the fourth and fifth releases. Their entries below are those that the fourth release
covers. R26 (the controller's clock contract), the chopped part of R28 and the controller's parts
of R30 come with the controller.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The offset bench measures the bare op-amp in unity gain, but the stage adds the charge that
       the feedback switch leaves on sum. Extrapolated to vin = vcm, the first cut's output sat
       3.99 mV high at tt, +1.0 mV at the input, and no row held it.
     - serious
     - The settle testbench measures the stage's input-referred offset, charge injection
       included, as (out - vcm)/gain - (vin - vcm) from both conversions. It is held to 2 mV at
       every corner, and its sigma from 30 fixed-seed samples at tt to 3 mV (stretch).
     - settle (rows vos_stage and vos_stage_sigma): +0.87 mV at tt, +1.52 mV at ss_cold, +0.12 mV at ss_hot and -1.46 mV at ff_hot, sigma 0.33 mV (``make signoff`` at commit 46405d8); at most 1.93 mV over the crossings (ss_cold_rc_low, ``signoff run crossings/crossings.toml`` at 46405d8)
   * - R17
     - The sequencer's testbench took its expected counts from the design, so a design with
       PRE_CYCLES 2 and READY_CYCLES 12 passed.
     - serious
     - The testbench holds the documented counts (5 and 23) and gives the design its own
       parameters only in the run with the short set (3 and 7). The planted fault
       seq_ready_short cuts READY_CYCLES to 12.
     - seq_bench (row seq_bench): the fault gives 178 failures (``make signoff`` at commit 46405d8)
   * - R18
     - The reset test ran on RTL alone, where if/else hides an unknown, and counted unknown
       outputs only at four calls. With ``stopping <= 1'b0`` removed from the reset branch RTL
       gave no unknown.
     - serious
     - seq_bench also runs the testbench on the flow's routed netlist under the kit's functional
       cell models (``FUNCTIONAL``, unit delay), and the testbench counts unknown outputs at every
       clock edge. The planted fault seq_reset_stopping removes the clear.
     - seq_bench (row seq_reset): the fault gives 100 unknown outputs, all in the routed run, and none on RTL (``make signoff`` at commit 46405d8)
   * - R19
     - model_wake divides the error by the whole wake, of which the ready delay is shared. At tt
       the row read 2.87% while the part that the model computes was 6.3% off.
     - serious
     - Two own rows hold the model within 10% of the transistors on the reset recovery (pd's
       fall until out is within 0.8 mV of its reset value, the worse drift) and on the
       amplification settling from phi2's rise.
     - model (rows model_wake, model_recovery, model_settling): wake 1.31 to 3.66%, recovery -1.38 to 6.31%, settling -7.27 to 9.24% over the four corners (``make signoff`` at commit 46405d8, ss_hot by ``signoff sim`` at f6f4330)
   * - R20
     - The model's precharge state changed nothing, and its bias timer followed pre alone, so a
       wake with pre tied low resumed at full speed.
     - serious
     - While pre is high the model replays the precharge response of a block run from the nearer
       rail and moves at the precharge GB. The bias timer starts at the later of pd's and pre's
       fall.
     - tests/test_model_states.py (precharge replay, output held without a precharge), model rows
   * - R21
     - The model absorbed misuse (no supply, phi1e raised during phi2, pd raised mid-conversion),
       and its output loop woke every 0.1 ns.
     - serious
     - $error on a supply outside 1.62 to 1.98 V, on phi1 and phi2 high together, and on pd or
       pre moving while phi1e is low. The output moves in closed-form segments that start at
       events.
     - misuse cases of bench/model_tb.sv, run by tests/test_model_states.py
   * - R22
     - M3/M4 were interdigitated ABABAB, with centroids 2.58 um apart. The M7 filter's comment gave
       1.6 pF where the capacitance is about 0.98 pF.
     - minor
     - M3/M4 are drawn ABBA in single fingers with dummies, and the comment gives 0.99 pF and a
       16 MHz corner.
     - offset (vos_sigma): 0.875 mV at tt, from 1.144 mV with the interdigitated mirror (``make signoff`` at commits 46405d8 and e9ca754)
   * - R23
     - The testbench phase generator let pd rise 10 ns before phi1e returned high at sleep entry.
     - minor
     - phi2 falls with ready, and phi1 and phi1e rise half a cycle later, 10 ns before pd rises.
     - wake (row wake)
   * - R24
     - The clock had to run four cycles after wake falls, but a wake that misses the
       synchroniser's first edge needs a fifth, and no testbench stopped the clock in that window.
     - minor
     - The clock runs for six rising edges after wake falls (four, one for a missed edge, one
       spare), and the testbench stops it on the sixth and checks the sleep state, with ready
       high and during the count.
     - seq_bench (row seq_bench), on RTL and on the routed netlist
   * - R25
     - Magic's extraction has no well diode, so frostamp_sc's five well diodes could never match in
       LVS.
     - blocker
     - The diodes left the schematic before the cell was drawn. Their reverse leakage adds
       0.18 nA to idd_pd at ff_hot (9.04 nA with them, 8.86 nA without, ``signoff sim`` idd at
       commits 6833067 and fda70b7). A probe nfet in an isolated p-well extracted through
       ``signoff extract`` as an nfet with its body on the well net and the junctions as
       capacitance, and matched.
     - LVS of frostamp_sc and of the flat frostamp (signoff/frostamp_sc.toml,
       signoff/frostamp_top.toml)
   * - R27
     - The first-cut model missed both new figures: settling +12.3% at ff_hot, recovery after the
       drift to vssa -30.6% at ss_cold.
     - serious
     - The settling time constant comes from an AC run of the closed amplification network, and
       the running reset's slew rate and time constant from block runs that release pre after a
       drift to each rail.
     - model (rows model_recovery, model_settling)
   * - R28
     - The model's chopped target read vin then vcm in a pol = 1 amplification, the model moved
       only while phi1e or phi2 was high, and its overlap check counted phi2 against phi1e.
     - serious
     - The model's part: v_bottom,1 is sampled when phi1e falls and v_bottom,2 is the plate's
       drive while phi1e is low, the output moves whenever a phase is high, overlap means phi1
       and phi2 high together, and pd and pre are checked against phi1e low. The chopped rows
       come with the fifth release.
     - tests/test_model_states.py (chopped and plain conversions, misuse cases)
   * - R29
     - Under the seq_pre_with_pd fault the transistors need more than 4.4 us at ss_cold, but the
       model still woke in 913.3 ns.
     - serious
     - With pre high for less than PRE_CYCLES after pd fell, the model holds its output until the
       bias-up time of a block run with pre held low.
     - the model testbench at ss_cold on a patched copy of commit f6f4330: neither model nor transistors settle within the 4490 ns of the wake conversion after either drift, so it gives no figure (datasheet, Model)
   * - R30
     - "Every nfet in a p+ ring on vssa" would short the isolated wells, and a model bench that
       lists only the leaves no longer simulates the netlist that the wake row judges.
     - minor
     - Each p-well has its ring on its own body net, and the model bench lists frostamp with its
       layout, so its transistor wake runs on the flat extraction.
     - LVS of frostamp_sc; model (configured netlists)

Fifth review
------------

The fifth review read the fourth release, with the whole stage drawn, against the specification,
with runs of the settle testbench at ss, -40 C, 1.98 V and at ff_hot, the sequencer's testbench and
flow, and the model testbench at ff_hot. Its entries below are those that the fifth release
covers. R26 and the entries on the controller and the chopped mode (R32, R35, R38, R41, R44, R45,
and R40's items for an integrator) come with the controller.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The controller's clock contract: its phases need the clock for as long as the stage is
       awake, not only until ready.
     - serious
     - Open. It comes with the controller.
     - pending until the controller is built
   * - R31
     - The stage's own offset missed its 2 mV at ss, -40 C, 1.98 V (+2.566 mV with low passives)
       against -1.456 mV at ff_hot. The 4.0 mV spread is charge that the 40 um feedback switch
       leaves on sum, and no dummy width fits it inside +-2 mV.
     - serious
     - A fifth locked corner, ss_cold_high (ss, 1.98 V, -40 C, low passives). The feedback switch is 16 um (from 40 um) with its dummies scaled, which leaves 0.4 of the charge on sum.
     - settle (row vos_stage) at the five corners: +0.115 mV at tt, +0.285 mV at ss_cold, +0.034 mV at ss_hot, -0.530 mV at ff_hot and +0.488 mV at ss_cold_high (``make signoff`` at commit 568b02c), and -0.421 to +0.388 mV at the crossings (``doc/crossings.rst``)
   * - R33
     - The model's offset was the bare op-amp's, so its final output sat 5.8 mV from the
       transistors' at ff_hot, and no row compared the two levels.
     - serious
     - The model takes the stage offset from a block run of the drawn stage at vin = vcm and applies
       it when phi1e falls. An own row model_level holds the model's final output within 0.8 mV of
       the transistors'.
     - model (row model_level): +0.191 mV at tt, -0.638 mV at ss_cold, +0.128 mV at ss_hot, +0.072 mV at ff_hot and +0.102 mV at ss_cold_high (``make signoff`` at commit 568b02c)
   * - R34
     - model_recovery compared the transistors with themselves, because the model's rail tables and
       recovery time constant came from runs of the same drift and precharge as the judged wake.
     - serious
     - The recovery row is judged on cases that no parameter was fitted to: a partial drift and a
       precharge of another length. The model takes the precharge's length from pre.
     - model (row model_recovery): -4.2% at tt, +4.2% at ss_cold, +5.2% at ss_hot, +8.9% at ff_hot and -5.0% at ss_cold_high (``make signoff`` at commit 568b02c)
   * - R36
     - The release's figures came from four runs at different commits.
     - serious
     - Every figure of the README and the datasheet comes from one ``make signoff`` at the
       release's final commit.
     - README and ``doc/datasheet.rst``, which cite ``make signoff`` at commit 568b02c once
   * - R37
     - vbn_precharge ran at tt, ss_cold and ff_hot only, and its own comment put the replica about
       3% low at ss_hot, over its +-5 mV.
     - serious
     - The replica's current comes from a copy of the reference's beta multiplier, with a start-up
       of its own, so that it follows the reference over supply and temperature. The row runs at
       the five corners, each started by the supply ramp and by a release with pre high.
     - signoff/frostamp_wake.toml (row vbn_precharge) at the five corners: -0.72 mV at tt, -0.74 mV at ss_cold, -1.02 mV at ss_hot, -0.88 mV at ff_hot and -0.61 mV at ss_cold_high (``make signoff`` at commit 568b02c)
   * - R39
     - Measurements without tests: noise_post, the model testbench's pick of the worst signed
       error, wake_post's pre_lead and ordered options, the ready delay's worst pick with unequal
       delays, and a loop test that called no product code.
     - minor
     - Each has a known-answer test, both orders where a pick is made, and missing or garbled
       input.
     - tests/test_measure.py, tests/test_model_states.py, tests/test_loop.py
   * - R42
     - The slowest mismatch wake at ss_cold (1398.6 ns, sample 12) is an error frozen on Cs when
       phi1e first falls. A rerun of the sample with sum and phi1e saved found sum within 0.1 mV of
       its value 40.3 ns before that fall, and the wake conversion 0.78 mV low.
     - serious
     - Ready rises 36 cycles (720 ns) after pd's fall, and the wake testbench reports the time from
       sum's slowest recovery to phi1e's first fall, held to at least 100 ns by an own row.
     - wake (row wake_reset_margin) at the five corners and with mismatch at ss_cold and
       ss_cold_high: at least 219.0 ns (ss_cold) (``make signoff`` at commit 568b02c), and at least 187.4 ns with 30 mismatch samples at each of ss_cold and ss_cold_high (``signoff run crossings/mismatch.toml`` at commit 08de91d)
   * - R43
     - A 16 um feedback switch gives about 3 kohm at ss_cold with the pmos off, which no budget
       covered in the reset loop or the wake's reset recovery.
     - serious
     - pm_reset, gm_reset and the mismatch wake were rerun at the new size.
     - loop (rows pm_reset, gm_reset): pm_reset 67.89 to 70.47 deg and gm_reset 14.95 to 18.98 dB at the five corners (``make signoff`` at commit 568b02c), pm_reset 56.16 deg at fs_cold (``doc/crossings.rst``), and with mismatch at least 65.42 deg and 13.08 dB
