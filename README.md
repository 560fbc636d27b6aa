# frostamp

frostamp is a duty-cycled switched-capacitor gain-of-4 stage for the readout of a low-power sensor
chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It wakes from power-down and settles an
0.8 V output step to 0.1% within 1 us, so the channel can sleep between samples. Its op-amp is the
two-stage Miller amplifier of "A system for the design of CMOS operational amplifiers" (section 2.2),
sized by that paper's worst-case procedure at the slow corner, with temperature exponents fitted to
the kit in place of the square law.

Cs (4 pF) samples the input against the op-amp's own virtual ground while the op-amp sits in unity
gain, and then moves its charge into Cf (1 pF) when its bottom plate is switched to vcm:

    out = vcm + vos + (Cs/Cf) (vin - vcm)

An input of 0.8 V gives 0.5 V and 1.0 V gives 1.3 V.

A wake sequencer on sky130_fd_sc_hd (`rtl/frostamp_seq.sv`) orders power-up, the release of the
precharge and the start of the conversions, and a real-number model (`model/frostamp_model.sv`)
stands in for the stage in chip simulations. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                                               phi1e
                                       +-------/ -------+
            phi1                       |                |
   vin -----/ -----+                   |     Cf 1 pF    |
            phi2   |     Cs 4 pF       +-------||-------+
   vcm -----/ -----+-------||-------+--+                +------+---- out
                                    | sum                      |   (2 pF, next stage)
                                    |        +-----------------+
                                    +--------| inn             |
   vcm --------------------------------------| inp  opamp      |
                                             +--+-----------+--+
                                            vbn |           | n1, ng
                   +--------------+             |           |
   pd -------------| bias         |-------------+           |
                   +--------------+   vbn, vbp  |           |
                   +--------------+             |           |
   pre ------------| wake         |-------------+-----------+
                   +--------------+
```

The transmission-gate switches, Cs, Cf and the switch drivers form frostamp_sc. The other boxes are
frostamp_bias, frostamp_opamp and frostamp_wake, and pd reaches every block. The top level
`frostamp` only wires the four leaves and places the estimates of the routes between them.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V |
| vin | input | signal, 0.8 to 1.0 V |
| vcm | input | common-mode reference, 0.9 V |
| out | output | 0.5 to 1.3 V into the next stage's 2 pF |
| phi1 | input | sampling phase, Cs bottom plate to vin |
| phi1e | input | early phase 1, the feedback switch out to sum; opens first |
| phi2 | input | amplification phase, Cs bottom plate to vcm |
| pd | input | power-down, high; every branch current is cut |
| pre | input | precharge, high; acts only while pd is low |

The phases are non-overlapping by at least 5 ns. In power-down phi1 and phi1e are held high and phi2
low. The wake sequencer `frostamp_seq` (`rtl/`) orders a wake from the readout's 50 MHz clock: it
releases pd, releases pre 100 ns later, and raises ready 460 ns after pd falls, and the readout
starts the conversion (phi1e falls, then phi1, then phi2 rises) on ready.

| Port of frostamp_seq | Direction | Meaning |
|---|---|---|
| clk | input | 50 MHz; may stop while the stage sleeps, but must run from wake's rise until ready and for six rising edges after wake falls |
| rst_n | input | asynchronous reset, low; pd = 1, pre = 1, ready = 0 |
| wake | input | high to wake, low to sleep; asynchronous, taken through two flip-flops |
| pd, pre | output | to frostamp, registered |
| ready | output | the phases may start, registered |

A falling wake clears ready on the next edge and sets pd and pre one edge later, also when it falls
during the count. PRE_CYCLES (5) and READY_CYCLES (23) are parameters.

| Cell | Ports |
|---|---|
| frostamp_bias | vdda vssa pd vbn vbp |
| frostamp_opamp | vdda vssa inp inn out vbn pd n1 ng |
| frostamp_wake | vdda vssa pd pre vbn vbp n1 ng |
| frostamp_sc | vdda vssa vin vcm sum out phi1 phi1e phi2 |
| frostamp | vdda vssa vin vcm out phi1 phi1e phi2 pd pre |

## Results

The op-amp and the reference are drawn (`layout/`) and simulated from their extracted netlists,
with wiring capacitance only. The wake network and the switched-capacitor network are still
schematics, with estimated wire loads. Every figure also carries the estimates of the routes between
the cells (55 fF on out, 10 fF on vbn, 5 fF on vbp, in `frostamp_routes` of the top level), which no
cell's extraction sees. signoff's status reads "on the schematic" for every analog row below,
because each testbench also holds cells simulated from their netlists (at the least the kit's
buffers). The offset testbench holds only the extracted op-amp and reference (and the kit's buffer
on pd). The other testbenches hold both extracted cells beside the
schematic of the wake network, and all but the startup testbench the schematic of the
switched-capacitor network too.

The table below is signoff's own, from `make signoff` at commit e9ca754, over the corners tt,
ss_cold, ss_hot and ff_hot, with 30 fixed-seed mismatch samples at tt for the offset sigma. That
run ended SIGNOFF PASS. Every row is met but the stretch noise row, which gates nothing and is
missed at ff_hot. The sequencer's rows come from its Icarus testbench and the OpenROAD flow, which
no analog corner bears on, and signoff prints them under tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 0.8 mV of final value after the 0.8 V output step, from the amplification phase's start | at most 1000 | 469.73 | ns | ss_cold | 236.94 | 469.73 | met on the schematic |
| Power-down release to an output within 0.8 mV of its final 1.3 V | at most 2000 | 981.37 | ns | ss_cold | 719.03 | 981.37 | met on the schematic |
| Supply current in power-down | at most 300 | 9.0395 | nA | ff_hot | 9.0395 | 9.0395 | met on the schematic |
| Supply current while amplifying, averaged over a clock cycle | at most 400 | 233.04 | uA | tt | 233.04 | 233.04 | met on the schematic |
| Loop phase margin in the amplification-phase feedback configuration | at least 55 | 87.13 | deg | ff_hot | 87.13 | 91.17 | met on the schematic |
| Systematic input offset of the op-amp, without mismatch and before trim | at most 2 | 0.0626 | mV | ss_cold | 0.0342 | 0.0626 | met on the schematic |
| Input offset sigma of the op-amp from fixed-seed mismatch, before trim | at most 3 | 1.1438 | mV | tt, sigma of 30 samples | 1.1438 | 1.1438 | met on the schematic (stretch) |
| Integrated output noise of the op-amp and switches in the amplification phase, estimated from .noise, without sampled kT/C | at most 300 | 319.1 | uV | ff_hot | 228 | 319.1 | missed on the schematic (stretch) |
| Closed-loop gain of the stage, output step over input step | at least 3.96, at most 4.04 | 3.9947 |  | tt | 3.9947 | 3.9947 | met on the schematic |
| Closed-loop gain of the stage, output step over input step | at least 3.92, at most 4.08 | 3.9947 |  | tt | 3.9947 | 4.0022 | met on the schematic |
| Loop phase margin in the reset-phase (unity-gain) feedback configuration | at least 45 | 70.2 | deg | ff_hot | 70.2 | 77.09 | met on the schematic |
| Reference current after a slow supply ramp and a power-down release | at least 1 | 6.993 | uA | ss_cold | 6.993 | 13.941 | met on the schematic |
| Wake-up time of the real-number model against the transistors | at most 10 | 3.9846 | % | ff_hot | 1.7465 | 3.9846 | met on the schematic |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow corner | at least 0 | 4.5001 | ns | tt | 4.5001 | 4.5001 | met |
| Worst hold slack of the routed sequencer at the slow corner | at least 0 | 0.6279 | ns | tt | 0.6279 | 0.6279 | met |
| Worst setup slack of the routed sequencer at the fast corner | at least 0 | 4.8577 | ns | tt | 4.8577 | 4.8577 | met |
| Worst hold slack of the routed sequencer at the fast corner | at least 0 | 0.1568 | ns | tt | 0.1568 | 0.1568 | met |
| Routing violations of the sequencer after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Loop gain margin in the amplification-phase feedback configuration | at least 10 | 24.26 | dB | ss_cold | 24.26 | 26.02 | met on the schematic |
| Loop gain margin in the reset-phase (unity-gain) feedback configuration | at least 10 | 15.15 | dB | ss_cold | 15.15 | 17.21 | met on the schematic |

The same run, corner by corner (typed out by `doc/values_table.py` from its `spec/values.csv`).
gm_amp and gm_reset are our own rows of 10 dB gain margin, beside the specification's phase
margins.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | tt, sigma of 30 samples |
|---|---|---|---|---|---|---|
| settle | ns | 325.2 | 469.7 | 443.7 | 236.9 |  |
| wake | ns | 810.4 | 981.4 | 945.8 | 719.0 |  |
| idd_pd | nA |  |  |  | 9.04 |  |
| idd_active | uA | 233.0 |  |  |  |  |
| pm_amp | deg | 87.87 | 91.17 | 88.97 | 87.13 |  |
| vos_sys | mV | 0.0409 | 0.0626 | 0.0531 | 0.0342 |  |
| vos_sigma | mV |  |  |  |  | 1.144 |
| noise | uV | 276.5 | 228.0 | 289.7 | 319.1 |  |
| gain_typical |  | 3.995 |  |  |  |  |
| gain |  | 3.995 | 3.998 | 3.998 | 4.002 |  |
| pm_reset | deg | 72.66 | 77.09 | 73.58 | 70.20 |  |
| ref_startup | uA | 10.02 | 6.993 | 9.419 | 13.94 |  |
| model_wake | % | 2.871 | 3.773 | 1.746 | 3.985 |  |
| seq_bench |  | 0 |  |  |  |  |
| seq_reset |  | 0 |  |  |  |  |
| seq_setup_slow | ns | 4.5 |  |  |  |  |
| seq_hold_slow | ns | 0.6279 |  |  |  |  |
| seq_setup_fast | ns | 4.858 |  |  |  |  |
| seq_hold_fast | ns | 0.1568 |  |  |  |  |
| seq_route |  | 0 |  |  |  |  |
| gm_amp | dB | 24.95 | 24.26 | 26.02 | 24.42 |  |
| gm_reset | dB | 16.21 | 15.15 | 17.21 | 15.38 |  |

In the same run the wake testbench raised ready 459.9 ns after pd's fall at every corner, and woke
in 810.4 ns at tt, 981.4 ns at ss_cold, 945.8 ns at ss_hot and 719.0 ns at ff_hot, within the aim of
1 us. The model testbench's wake error was 2.87% at tt, 3.77% at ss_cold, 1.75% at ss_hot and
3.98% at ff_hot. The margin of ready at ss_cold with mismatch: in 12 fixed-seed mismatch samples
of the wake testbench at ss_cold, run before ready was placed, sum settled within 0.1 mV of its
reset value 356 to 426 ns after pd's fall, after a sleep with the output at vssa. With ready at
460 ns phi1e opens at 470 ns, 44 ns (10%) after the slowest of them. With the final
ready, 30 fixed-seed mismatch samples of the wake testbench at ss_cold (`signoff sim
crossings/mismatch.toml wake --corner ss_cold --samples 30` at commit e9ca754, outside CI) woke in
870.6 to 1164.6 ns, all within the 2000 ns row but 7 of them over the aim of 1 us. In the slowest
(sample 28) the wake after the drift to vssa took 102 ns longer than after the drift to vdda,
against at most 53 ns in the others, so the reset there was not quite settled when phi1e opened
and its margin is used up. Placing ready later would buy margin at the cost of the aim at the
nominal corners. The wake crossings (`signoff sim crossings/crossings.toml wake` at commit
e9ca754) woke in 754.3 to 929.6 ns. The
datasheet (`doc/datasheet.rst`) lists every figure with its corner range and source.

The drawn cells pass their own configurations in the same run: zero DRC violations (Magic's full
rules and the kit's KLayout deck), an LVS match (16 devices and 9 ports for the op-amp, 16 devices
and 5 ports for the reference), an open-loop DC gain of 80.7 to 83.9 dB into 2 pF
(`signoff/frostamp_opamp.toml`, at least 60 dB) and a reference current of 7.06 to 13.86 uA
(`signoff/frostamp_bias.toml`, 5 to 20 uA), each at tt, ss_cold and ff_hot on the extracted cell.
The op-amp is 5550 um2 and the reference 1104 um2.

Outside CI, `make crossings` and `make mismatch` run the crossings of the specification's ranges
and 30 mismatch samples at ss_cold. Their results, on the schematic and on the extracted cells, are
in `doc/crossings.rst`.

![frostamp_opamp](doc/frostamp_opamp.png)

![frostamp_bias](doc/frostamp_bias.png)

## Known limits

- The feedback switch leaves a constant output offset after its dummies have taken back most of
  its charge. In the settle testbench of the run above, with every logic input driven by the kit's
  buf_2, the outputs are 0.5045 V and 1.3035 V at tt and 0.4998 V and 1.3002 V at ff_hot. A
  constant offset does not change the step gain, which is what the rows judge. Against the ideal
  phase sources of the first cut these moved by under 0.7 mV, and the gain at ff_hot went from
  3.9943 to 4.0022 (schematic runs before and after the change).
- The stretch noise row is missed at ff_hot (319.1 uV against 300 uV in the same run). The input
  pair, the reference's noise copied by M7, and the mirror dominate. Three attempts are recorded in
  `doc/failures.rst`. The one that met the row gave up settling and wake margin and was not taken.
- The schematic's multi-finger devices bin on their finger width, and the extracted fingers are
  separate devices. At ss, -40 C a scratch run gave 182.6 uA for one nfet of W=90 nf=18 against
  180.1 uA for 18 devices of W=5, so schematic and extracted currents differ by about 1% at ss.
- At sf, -40 C, with the output at 1.3 V, Vds1 is 0.133 V in a scratch operating point, short of the
  0.15 V budget. No row moves there (`doc/crossings.rst`, entry R15 of the design review).
- The model moves its output during the precharge at the running GB and slew rate, where the
  op-amp's GB with pre high is about a fifth of it (gb_pre_mhz of the model testbench, 3.3 MHz
  against 15.8 MHz at tt), so the model returns from a rail sooner than the transistors do. Its
  wake error stays under 4% at the four corners.
- The sequencer's flow times the kit's slow Liberty at 1.60 V and 100 C, beyond the stage's
  range, and its fast Liberty at 1.95 V, the kit's highest, 30 mV under the stage's 1.98 V.
- The supply current against sample rate (`make current-rate`) leaves out the precharge current
  above the active current and the sequencer's current with its clock running (15 to 23 uA while
  awake, datasheet run B).
- The reference restarts from power-down in 8.5 to 20.7 ns (restart_ns of the startup testbench in
  the run above), but no row holds that figure.
- Antenna rules are not run by signoff's DRC, and the extraction has no wire resistance.

## Tools

The project needs ngspice (45, with d_cosim and Icarus's libvvp), Magic (8.3), netgen and KLayout
with its Python module (`$PYTHON_EXE`), Icarus Verilog (13), Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT` with its
sky130_fd_sc_hd library, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off
command installed on the chip machines. signoff judges every row of the specification at every
corner, the sequencer's testbench and flow, the model's agreement with the transistors, and a drawn
cell's DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands on `signoff/pending`. The plots in `doc/`
also need matplotlib, which CI does not install.

Build the layouts (`build/gds/CELL.gds`, never committed) and run every sign-off configuration in
`signoff/`:

    make layout
    make signoff

Pass the tests, which are the unit tests of the measurements, the model's parameter extraction,
the sequencer's scripts and the sizing script, the layouts, the sequencer's netlist, and the same
sign-off runs (this is what CI runs):

    make check

While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner.
`make crossings` and `make mismatch` run the crossings and the mismatch samples at ss_cold, and
`make layout-png` redraws the layout plots in `doc/`. `make sizing-data` reruns the sizing sweeps
(after any change to the reference) and `make sizing` prints the sizes. `make flow` takes the
sequencer through the stock OpenROAD flow in `build/flow`, and `make seq-spice` types its routed
cells out as `design/frostamp_seq.spice` (commit it after a change to `rtl/`). `make check` types
them out again into `build/seq`, and signoff fails if the committed copy differs. After a
`make signoff`, `make plots` redraws the datasheet's waveforms and `make current-rate` the model's
supply current against sample rate.

Every testbench drives the logic inputs (phi1, phi1e, phi2, pd and pre) through the kit's
sky130_fd_sc_hd__buf_2 on vdda, as the readout's standard cells would. In the wake testbench the
sequencer and a testbench-only phase generator (`bench/wake_logic.sv`) run in Icarus through
d_cosim, and each of their six outputs reaches its buffer through a bridge with set delays.

The planted faults are patches in `tests/faults/` that signoff applies to a copy.

signoff's own fault check reruns each row at every corner. The mirror fault's figures are those of
the second release's runs, and those of wake_vbn_link come from `signoff sim` (settle at ss_cold,
the model testbench at tt) on a patched copy at commit e9ca754, outside CI.

| Fault | Slip | Caught by |
|---|---|---|
| mirror_ratio | one unit of the first-stage mirror moved from M4 to M3, in the schematic and the layout | vos_sys, 25 to 35 mV |
| layout_mirror_unit | one unit of the reference's MN2 drawn as a second MN1 | LVS of frostamp_bias |
| seq_pre_with_pd | the sequencer releases pre on the same edge as pd, so the precharge never acts | seq_bench |
| wake_vbn_link | the switch that joins the wake network's vbn replica to vbn takes the enable's complement | settle, 1747 ns at ss_cold (model testbench at tt: gb_mhz 15.84 to 4.93, slew_v_per_us 7.92 to 2.41, t_bias_ns 6.8 to 200.8) |

## Layout of the repository

| Folder | Contents |
|---|---|
| design | one hand-written SPICE subcircuit per block, the top level with the route estimates, and the sequencer's routed cells as the kit's transistor netlists (generated) |
| rtl | the wake sequencer in SystemVerilog |
| model | the real-number model, and the block decks that give it its parameters |
| layout | one Magic Tcl script per drawn cell, placing the kit's generated devices |
| flow | the OpenROAD flow's configuration and constraints for the sequencer, and the script that types out its cells |
| bench | ngspice testbenches, the sequencer's and the model's testbenches, the Python measurements that read their results, the cells and testbenches that the sign-off and the crossings share (`stage.toml`), and the corners of the drawn cells' own configurations |
| sizing | the sizing script, its sweep decks and their data, and its run on the paper's own example |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configurations of the crossings and of the mismatch run at ss_cold, outside CI |
| tests | unit tests, test cases and the planted faults |
| doc | the datasheet with its plots and their scripts, the design review, the log of design failures, the crossings, and the layout plots |
