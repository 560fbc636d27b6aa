Design failures
===============

Each entry is a failure met while the stage was built, with its cause and the fix that went in.
Figures come from scratch ngspice decks on the block, unless the entry names a testbench run through
signoff sim.

Reference
---------

Stuck after a slow ramp at ss_cold
   The first kick fed current from vdda into vbn through an nfet whose source sat on vbn, and its
   gate drive stayed below threshold at ss_cold. The copy current read 5e-5 uA after the ramp. The
   kick now pulls vbp to vssa, with its drive referred to ground, and the mirror pfet lifts vbn.

Late start when hot
   The pull-down on the start-up's sense node was a 5/1 nfet, which turned on in subthreshold at
   vbn of about 0.2 V and switched the kick off early. At ff_hot the reference crawled until vdda
   reached about 1.5 V. A weak 0.42/2 pull-down and a stronger sense pfet fixed it.

Start-up that let go too early
   The first start-up sensed vbp - vbn against a pfet threshold. Forced DC runs showed its kick
   switching off once the copy current passed 4.4 pA at ss_cold (1.1 nA at tt, 57 nA at ff_hot), so
   the reference started only because the kick overshot. Scratch runs with the op-amp on vbn had
   reported a reference stalled at ss_cold after a power-down release. The startup testbench with the
   real op-amp and wake cells on vbn and vbp did not reproduce the stall (the first cut restarted in
   34 ns at ss_cold), but nothing held the kick on until the reference ran. The start-up now compares
   a copy of vbn against a weak pull-up and lets go between 13% and 64% of Iref over the corners and
   crossings. The testbench carries the real loads and reports the restart time.

Start-up pull-up coupled by pd
   A pull-up gated by pd coupled the start-up node to -0.39 V when pd fell, and the kick waited
   190 ns at ss_hot. The pull-up gates now sit at vssa, and the start-up node is held at vdda during
   power-down, so the kick acts as soon as pd falls.

Scratch figures differed from the sign-off runs
   signoff runs ngspice with ngbehavior=hsa, under which a multi-finger device bins on its finger
   width. Scratch decks without it gave 3% more reference current, and the sizing sweeps failed on a
   long, narrow pfet of the start-up. Scratch decks and the sizing sweeps now use the same setting,
   and Rs was trimmed under it.

False current in power-down
   Trapezoidal ringing on the clamped vbn read as about 0.13 uA in the copy device. The startup
   testbench integrates with Gear.

Op-amp
------

Input polarity swapped
   inp first drove the diode side of the mirror. The unity-gain operating point still converged, and
   the error showed only when an operating point with shifted feedback latched at ss. inn now drives
   M1, the diode side.

Gain-bandwidth short at ss_hot
   With a 20 uA tail and Cc of 3 pF the amplification-phase crossover was 1.68 MHz at ss_hot, below
   the 1.8 MHz that settling needs. The tail was raised to 30 uA.

Output noise of 386 uV
   Reference noise copied by M7 with a gain of 18, and the 1/f noise of a 24 um2 input pair. The pair
   grew to 96 um2 and M7's gate got a low-pass filter.

Wake frozen by the M7 gate filter
   The first filter had 100 kohm and a 170 ns time constant. After a power-down release vb7 was
   still about 5 mV short of vbn when phi1e opened at 700 ns, sum was 0.3 to 1.3 mV off, and Cs froze
   that error into the wake conversion (wake_ns read the whole phase, 4709 ns, at tt). The resistor
   is now 10 kohm, at the cost of some noise (283 uV against 249 uV in the noise testbench at tt).

Mirror at L = 0.5 um
   Offset sigma rose to 1.93 mV. The mirror went back to 42/1.

Headroom at sf, -40 C
   Vds1 was 0.09 V with a 21/1 mirror. 42/1 brings it to 0.133 V, still short of the 0.15 V budget
   at that crossing, although no row fails there.

Output noise at ff_hot, three attempts
   The stretch noise row reads 326.7 uV at ff_hot against 300 uV (noise testbench, schematic).
   A per-device breakdown of that run puts the input pair (thermal and 1/f) near 30% of the noise
   power, the reference's devices copied into out by M7 near 23%, M3 and M4 14%, M7 itself 9%, and
   Rf, Rz and M6 the rest. Each attempt below was made in a scratch copy of the project and judged
   with signoff sim or signoff run on that copy. None was taken, so the row stays missed.

   1. A slower M7 gate filter, 10 kohm with four times the MOS capacitor (tau about 64 ns), gave
      295.6 uV. The wake testbench then read the whole amplification phase (4709 ns) at ss_hot,
      because vb7 still lagged vbn when phi1e opened and Cs froze the error. 20 kohm with three
      times the capacitor gave 294.3 uV and failed the wake at ss_cold and ss_hot the same way.
   2. Cc of 4 pF with a 40 uA tail (four vbn fingers, M6 at 54 fingers to keep S6/S4 = 2 S7/S5),
      which keeps GB and the slew rate and lowers the kT/Cc floor, gave 300.8 uV.
   3. Attempt 2 with a 20 kohm, 28/10 filter gave 279.6 uV, and every row held at the four
      corners. It was not taken, because settling at ss_cold rose from 442.5 to 465.5 ns and the
      wake from 1154 to 1179 ns, margin given up on two binding rows for a stretch row.

Switched-capacitor network and wake
-----------------------------------

False well current from the kit's junction diodes
   The kit's pw2dn and ps2dn models set their series resistance per unit area, about 1e11 S for a
   real well, and ngspice's round-off then left microamps of false current on the well nodes, with
   time steps too small in transients. Each junction is now given a token area and the whole well in
   its perimeter, which keeps the capacitance within 10%.

Feedback switch charge injection
   The nmos channel charge stayed on sum and gave a +35 mV output offset. A dummy in the switch's
   own well cancelled only a third of it, through body effect. A half-size nmos dummy in its own
   p-well tied to sum, a quarter-size pfet dummy and gates staggered one stage apart bring the
   offset to between -4.0 and +4.4 mV over the corners.

vbp replica off by 8 mV
   The enable switches sat on the source side of the replica's current sinks and cut their
   gate-source voltage. They moved to the drain side.

Cs/Cf low once drawn
   The first drawn frostamp_sc gave a capacitor ratio of 3.944 at tt in its own AC testbench, and
   the stage's gain of 3.941 missed gain_typical. The extraction puts the feedback switch's source
   and drain strips across Cf, 59.1 fF from out to sum where 45.0 fF remained with those strips
   cut out of a copy of the GDS. Thinner strips would have added resistance, so a 5.1 by 5.1 um MIM
   (xtrim) from bottom to sum was added in the schematic and the layout. The ratio is 3.9994 at
   tt, 4.0067 at ss_cold and 3.9910 at ff_hot (``signoff run signoff/frostamp_sc.toml``).

Stage offset of 3.4 mV once drawn
   With xdumn at half of xs3n, the extracted frostamp_sc gave vos_stage of +3.39 mV at tt and
   +3.46 mV at ss_cold. Halving xdump moved it by only -0.5 mV. xdumn went to 25.59 um in three
   8.53 um fingers, which still fit its well, and the settle testbench then gave +0.80 mV at tt,
   +1.55 mV at ss_cold and -1.48 mV at ff_hot (``signoff sim`` with frostamp_sc extracted, the
   other leaves as then drawn). The cause of the remaining corner spread was not isolated.

Stage offset over the supply range
   The release run (``make signoff`` at 47bec80) read vos_stage of +0.875 mV at tt, +1.520 mV at
   ss_cold, +0.116 mV at ss_hot, -1.456 mV at ff_hot and +2.566 mV at ss_cold_high, and up to
   +1.934 mV at the crossings (ss_cold_rc_low). The 4.0 mV spread is charge that the 40 um feedback
   switch leaves on sum, and at ss, -40 C it grows by 1.46 mV per volt of supply (design review
   R31). Dummy widths only shift the whole spread, which no width fits inside the +-1 mV budget,
   so the charge itself had to shrink.

   The first attempt (commit e8439f0) took xs3n and xs3p to 16 um in four fingers each, 0.4 of the
   charge. xdumn went to 14.19 um in three fingers and xdump to 12 um, both set on the extracted
   cell to centre the offset. The shorter strips put 52.0 fF from out to sum in the extraction
   instead of 59.1 fF, so xtrim went from 5.1 to 3.5 um square. This attempt met the budget at
   every corner and crossing, and was kept. Every figure below is from the extracted cells.

   ==================== ============ ============================================================
   Condition            vos_stage    Run (``signoff sim ... settle -j 2``, folder ``build/sc/``)
   ==================== ============ ============================================================
   tt                   +0.115 mV    ``signoff/frostamp.toml``, ``a1_settle``
   ss_cold              +0.285 mV    ``signoff/frostamp.toml``, ``a1_settle``
   ss_hot               +0.034 mV    ``signoff/frostamp.toml``, ``a1_settle``
   ff_hot               -0.530 mV    ``signoff/frostamp.toml``, ``a1_settle``
   ss_cold_high         +0.488 mV    ``signoff/frostamp.toml``, ``a1_settle``
   sf_cold              +0.060 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   fs_cold              +0.100 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ff_cold              -0.128 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ff_hot_low           -0.349 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ss_hot_high          +0.096 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ff_hot_rc_high       -0.421 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ss_cold_rc_low       +0.365 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ss_cold_high_rc_high +0.388 mV    ``crossings/crossings.toml --samples 0``, ``a1_cross``
   ==================== ============ ============================================================

   With mismatch, 30 samples at ss_cold_high read -0.126 to +0.907 mV (sigma 0.252 mV,
   ``a1_settle_mm_high``), where 9 of 11 samples exceeded 2 mV before. The 30 samples at ss_cold
   read -0.358 to +0.735 mV, in ``a1_settle``, a run stopped after them.

   The price is the reset loop's switch resistance. In a scratch bench run through ``signoff sim``
   (``build/sc/ron``) the switch gives 3.9 kohm at 0.9 V and ss_cold, and xs3n alone 4.1 kohm,
   against 1.15 kohm at 40 um. The loop testbench reads pm_reset of 70.5, 70.0, 67.9, 68.8 and
   68.8 deg at tt, ss_cold, ss_hot, ff_hot and ss_cold_high (``a1_loop``) and 56.2 deg at fs_cold
   (``a1_loop_fs``, 64.3 deg before), and gm_reset of at least 14.95 dB (ss_cold_high). After the
   drift to vssa, sum now recovers 505 ns after pd's fall at ss_cold, which leaves a
   wake_reset_margin of 144.5 ns, the least of the five corners (``a1_wake``). The cap_ratio row
   reads 3.9939 to 4.0026, and both drawn configurations reach SIGNOFF PASS (``final`` and
   ``final_top``). ``signoff run crossings/crossings.toml -j 2`` (``a1_cross_full``) ends in
   SIGNOFF PASS, with pm_reset of at least 56.2 deg (fs_cold), gm_reset of at least 16.3 dB and
   wake_reset_margin of at least 218.4 ns (fs_cold, ready still at 32 cycles) at the crossings.

   With mismatch at ss_cold (``signoff sim crossings/mismatch.toml wake --corner ss_cold -j 2``,
   ``a1_wake_mm``) every sample wakes within 1093 to 1326 ns, but sum recovers 465 to 586 ns after
   pd's fall, where the slowest sample took 429.5 ns with the 40 um switch. Sample 14 leaves only
   63.9 ns of wake_reset_margin, and the next least is 107.0 ns (sample 22). A wider switch would
   buy recovery only with charge, which the offset budget limits, so the ready count moved
   instead (Wake aim missed with mismatch at ss_cold). At 36 cycles (720 ns) sample 14's recovery
   at 586 ns leaves it 134 ns by calculation. With that count the wake testbench reads 970.9 to
   1217.0 ns and a wake_reset_margin of at least 219.0 ns (ss_cold) at the five corners
   (``signoff sim signoff/frostamp.toml wake --samples 0``, ``a2_wake``).

vbn replica trimmed without hsa
   The replica's resistor had been trimmed in plain ngspice to vbn within 1 mV at tt. Under
   ngbehavior=hsa, which signoff uses, the same length gave a precharged vbn 5.7 mV above the
   reference's. The resistor went from 22 to 24.4 um, found by a sweep with hsa set.

vbn replica off at ss_hot and ss_cold_high
   The replica's current came from a resistor across its header, so it followed the supply, while
   the reference's current is set by its beta multiplier and follows temperature. The row was run
   at tt, ss_cold and ff_hot only. At all five corners, with the copy started both by the supply ramp
   and by a power-down release with pre high, that design read -0.16 mV at tt, +1.08 mV at ss_cold,
   -19.41 mV at ss_hot, -3.86 mV at ff_hot and +13.77 mV at ss_cold_high (main at commit cff1d85,
   run in build/wake/resistor_cff1d85). The replica's current now comes from its own copy of the
   reference's beta multiplier, device for device, with a start-up that pulls the copy's pfet gates
   low until it carries about a tenth of its current (commit c66785d). The same testbench then reads
   -0.72 mV at tt, -0.74 mV at ss_cold, -1.02 mV at ss_hot, -0.88 mV at ff_hot and -0.61 mV at
   ss_cold_high, and the two starts agree within 0.001 mV (``signoff run
   signoff/frostamp_wake.toml``, build/wake/final). vbp is not held by a row and reads up to
   +4.49 mV from the reference's, at ss_cold.

Layout
------

Guard-ring contacts at the corners
   With met1 contacts on every side of a generated guard ring, a lone device already failed
   Magic's mcon.2 and met1.1 rules where two contacted sides meet. Every ring now takes contacts
   on its top and bottom edges only, and the op-amp's script paints met1 over the two sides, so
   each ring is still a closed met1 loop for the source currents that return through it.

Rings of unequal devices overlapped
   Abutting two rings of different heights, or offset from each other, put their contacts out of
   line and broke the licon and mcon spacing. Only identical devices abut. The reference's small
   pfets sit 0.6 um apart with a painted n-well joining their wells.

Generator pitch at the minimum length
   frostamp_sc's script first took the contacted pitch as L + 0.29 um, as in the op-amp. At
   L = 0.15 um the kit's generator uses 0.48 um, with other ring heights and pad offsets, and with
   more than one finger it alternates the gate contacts top and bottom even with topc or botc
   cleared. Together these gave met1 errors and an out-to-sum short in LVS. The geometry
   procedures follow the generator now, and the far row of gate contacts is joined round the
   device's side on met2.

Square ends on the top level's routes
   The first top-level routes ended each straight segment at the centre of the corner, which left
   a notch of half the width at every bend and failed the met5 width rule. Every segment now
   extends by half its width. The pd and pre junctions at the west end sat 3 um apart on their
   tracks, under the 1.6 um met5 spacing with their pads, so the pre track moved up by 1 um and the
   wake network with it.

Kit cells took the library's layout
   In frostamp_top.toml a library-wide layout key also named build/gds/sky130_fd_sc_hd__buf_2.gds
   and the other kit cells, and DRC and LVS stopped on the missing files. Each drawn cell now names
   its own layout.

Testbenches
-----------

Gain read high at ss_cold
   The settle testbench first took the sampled input at phi1's falling edge, 5 ns after phi1e had
   opened and disturbed the input node. The step read 0.1972 V instead of 0.2 V and the gain 4.054.
   Sum's charge freezes when phi1e opens, so the input is now read just before that edge.

Noise analysis aborted
   The noise testbench named a source without an AC value as its input, and ngspice aborted the
   analysis. The common-mode source now has an AC value.

Mismatch at ss_cold_high not run
   The mismatch configuration gained the corner ss_cold_high, but a row's samples run at one corner
   unless the row names its corners, so ``signoff run crossings/mismatch.toml`` at commit 986a2ba
   ran its 30 samples at ss_cold alone (210 values, none at ss_cold_high). Every mismatch row now
   names both corners.

Sequencer and model
-------------------

Sequencer cells from their schematics
   With READY_CYCLES at 36 the flow chose eight cells (a211oi_1, a211oi_2, clkinv_1, mux2_2,
   nand3b_1, nand4_1, nor2b_1 and nor3_4) that the list of kit cells taken from the kit's layouts
   did not hold, so ``make signoff`` at commit 9151858 simulated them from the kit's SPICE netlists
   and judged the idd rows on the schematic. The list now holds exactly the cells of the routed
   netlist and the testbenches' drivers.

Model testbench gave no figure at sf_cold
   The model testbench held the op-amp's open-loop operating point in precharge within 0.2 V of
   0.9 V. At sf, 1.62 V, -40 C the precharge leaves the unity loop with almost no gain, and the
   output sat at 0.656 V, so the crossings run gave no model figure there. The stage's reset phase
   sits at the same point while pre is high, so the band in precharge is now 0.4 V, enough to
   reject only a loop that has run towards a rail. The rerun gave a wake error of 3.54%.

Wake aim missed with mismatch at ss_cold
   Ready was first placed at 440 ns, which opens phi1e 24 ns after the slowest reset settling seen
   in 12 mismatch samples at ss_cold (426 ns), and one sample woke in 1102 ns. Ready moved to 460 ns. With 30 samples the
   wake still reads up to 1164.6 ns, over the aim of 1 us but far inside the 2 us row, and a later
   ready would cost the aim at the nominal corners.

   On the drawn stage the slowest of 30 samples at ss_cold woke in 1398.6 ns (sample 12, make
   signoff at commit 47bec80). That sample was rerun at commit 9111da9, which has the same design,
   with sum and phi1e recorded. After the drift to vssa sum reached 0.1 mV of its value at phi1e's
   first fall 429.5 ns after pd's fall, and phi1e fell at 469.8 ns, 40.3 ns later. The wake
   conversion ended 0.78 mV below the next conversion's value (1.30685 V against 1.30764 V). After
   the drift to vdda sum recovered at 323.9 ns and the wake conversion ended 0.05 mV low. The error
   is frozen on Cs at phi1e's first fall, not slow settling, and the replica's mismatch does not
   enter. Ready moved to 32 cycles (640 ns) after pd's fall, and the wake testbench reports the
   time from sum's recovery to phi1e's first fall, held to at least 100 ns by the own row
   wake_reset_margin at every corner, crossing and mismatch sample.

   The 16 um feedback switch (Stage offset over the supply range) slows the recovery of sum at
   ss_cold, and with mismatch there sample 14 left 63.9 ns of margin at 32 cycles. Ready now rises
   36 cycles (720 ns) after pd's fall, which adds 80 ns to every wake.

Model settling from the wrong drive
   The closed amplification network's AC run first drove the op-amp input from its own ideal
   source and read the closed-loop pole at 2.75 MHz at tt. Driven in series with the bottom plate,
   so that the input shares vcm's 1 kohm as in the stage, it reads 2.94 MHz.

Model recovery 23% short at ss_cold
   With the precharge responses replayed from each rail, but the running reset pulled at the
   op-amp's slew rate and 1/(2 pi GB), recovery after the drift to vdda read 158.5 ns against
   205.1 ns for the transistors at ss_cold (-22.7%). The running reset now takes its slew rate and
   time constant for each direction from the block run that releases pre at the sequencer's
   delay, and every row is met (model testbench at the four corners, on the schematic of the
   wake and switched-capacitor networks, at commit 886c684).

Model recovery 32% short after a partial drift
   Judged on a drift that stops 0.3 V short of each rail and a 150 ns precharge, the model replayed
   the rail's precharge table from where it first reached the level left by the power-down. The
   transistors first fall for about 50 ns from any level, because pd holds n1 at vdda and M7 pulls
   out down until n1 comes back, and then rise slowly under pre. From 1.32 V at ss_hot they were at
   0.81 V when pre fell, where the model was already at 0.90 V. signoff sim of the model bench at
   the five corners (build/model/corners, commit 38c98c3) read -32.3% at ss_hot after the high drift
   (216.4 ns against 319.5 ns) and -11.5% at ss_cold after the low one (353.3 ns against 399.4 ns).

   The precharge now replays five block runs from vssa, a quarter, half and three quarters of the
   supply and vdda, the two around the level left by the power-down mixed by that level
   (build/model/tables, commit c8e4885). The low drifts then read +2.2% to +5.8%, but the high ones
   still read -16.8% at tt, -15.6% at ss_hot and -10.9% at ff_hot, since the running reset pulled
   from pre's fall with the time constant that was solved on a full drift. The reset after a full
   precharge now replays release runs from the same five levels, and the difference that a longer
   precharge leaves at pre's fall decays at the reset's own time constant (build/model/releases,
   commit 544f698). That met every case but one: at ss_hot after the high drift the model read
   240.2 ns against 319.5 ns (-24.8%). The transistors there keep a tail 2.8 mV below the final
   value 100 ns after pre's fall, which neither release run around that level showed (+0.6 mV from
   three quarters of the supply, -0.2 mV from vdda). Diagnostic decks through signoff sim on the
   extracted stage (not committed) found vbn 10.6 mV low when pre falls after 100 ns, and back
   within 4 mV 20 ns later, but 19.8 mV low after the 150 ns precharge and still 3.9 mV low 100 ns
   later. The replica, 3% low at ss_hot, pulls vbn further the longer pre is high, and the output's
   tail follows vbn's slow recovery.

   The bench now adds release runs after twice the sequencer's precharge, and the model mixes the
   two lengths by the precharge it saw (build/model/long, commit cce2a07):

   +--------------+--------------+--------------+
   | Corner       | Low drift    | High drift   |
   +==============+==============+==============+
   | tt           | +0.8%        | -3.6%        |
   +--------------+--------------+--------------+
   | ss_cold      | +0.1%        | +7.6%        |
   +--------------+--------------+--------------+
   | ss_hot       | +0.1%        | -11.6%       |
   +--------------+--------------+--------------+
   | ff_hot       | +2.0%        | -3.0%        |
   +--------------+--------------+--------------+
   | ss_cold_high | +2.3%        | +3.9%        |
   +--------------+--------------+--------------+

   The row is still missed at ss_hot after the high drift (282.4 ns against 319.5 ns). The mix is
   linear in the precharge's length, while vbn's pull by the replica is likely to slow as it nears
   the replica's level, which would give the 150 ns case less of the tail than the transistors
   show. A replica that tracks the reference (review R37) would remove the tail itself.

   After main's beta-multiplier replica was merged (commit 3352488), the release run from vdda
   ends its precharge within a few millivolts of the final value, and the bench read a reset fall
   rate of 0.037 V/us from it at tt. The model's conversion after the wake could not reset, and
   make signoff gave no model figure at four corners (build/model/final3). The bench now gives
   the op-amp's rate and time constant to a direction whose release leaves under 0.1 V to go
   (commit a8fdc14). signoff sim of the model bench at the five corners (build/model/merged) then
   meets model_wake, model_settling and model_level, but model_recovery after the high drift
   reads -14.8% at tt, -11.8% at ff_hot and -16.9% at ss_cold_high (ss_cold +5.7%, ss_hot +3.2%,
   every low drift within +5.3%). That miss is still open.

Model recovery too fast after the high drift, with the replicas settling in precharge
   signoff sim of the model bench at the five corners at commit 8bbead5 (build/lead/model1) read
   -12.7% at tt, -11.7% at ff_hot and -16.5% at ss_cold_high after the high drift. At tt the
   transistors' output overshot after pre's fall and came back to the reset value from below, 1.78 mV
   low 50 ns after pre's fall and 0.71 mV low 100 ns after it (244.3 ns recovery). The model came
   from above (0.83 mV high 50 ns after pre's fall) and was inside the band by 213.2 ns. The
   release tables leave the opposite tails after the two precharges (+1.9 mV and +1.6 mV 100 ns
   after pre's fall from three quarters of the supply and vdda after 100 ns, -0.7 mV and -0.8 mV
   after 200 ns), and the 150 ns case had the long precharge's tail at every corner. The linear mix
   gave it half of each. In the bias block run vbp was still 67 mV below its running level when pre
   fell after 100 ns at tt, so the wake network's replicas were still moving the bias lines.

   A first fix took the replicas' settling as the reference's cold start (t_bias_cold_ns) and
   mixed by an exponential decay. This met tt (+0.2%) but gave only 0.74 of the long tables at
   ss_hot, where the cold start takes 219 ns, and read -12.6% there and -8.7% at ss_cold_high
   (build/model2/copy). The bias block run now adds a third run that holds pre for ten times the
   sequencer's precharge, and the bench reads t_copy_ns, from pd's fall until vbn and vbp stay
   within 1% of the levels they hold before pre falls (117.0 ns at tt, 122.8 ns at ss_hot). The
   model moves from the release tables to the long ones in step with the precharge's length and
   takes the long ones alone from t_copy_ns on.
   signoff sim of the model bench at the five corners (build/model2/arrival) meets model_wake,
   model_settling and model_level, and model_recovery reads:

   +--------------+----------+--------------+--------------+
   | Corner       | t_copy   | Low drift    | High drift   |
   +==============+==========+==============+==============+
   | tt           | 117.0 ns | -4.2%        | +0.8%        |
   +--------------+----------+--------------+--------------+
   | ss_cold      | 107.3 ns | -0.7%        | +4.2%        |
   +--------------+----------+--------------+--------------+
   | ss_hot       | 122.8 ns | -3.1%        | +5.2%        |
   +--------------+----------+--------------+--------------+
   | ff_hot       | 105.3 ns | +8.9%        | +0.5%        |
   +--------------+----------+--------------+--------------+
   | ss_cold_high | 120.9 ns | -5.0%        | +0.6%        |
   +--------------+----------+--------------+--------------+

   The low drift at ff_hot is now the worst case (237.7 ns against 218.3 ns), since it also takes
   the long tables in full. signoff run of the whole configuration at commit 9f561db
   (build/model2/final) gives the same figures and passes.
