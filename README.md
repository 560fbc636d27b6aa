# frostamp

frostamp is a duty-cycled switched-capacitor gain-of-4 stage for the readout of a low-power sensor
chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It wakes from power-down within 2 us and
settles an 0.8 V output step to 0.1% within 1 us, so the channel can sleep between samples. Its op-amp is the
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
frostamp_bias, frostamp_opamp and frostamp_wake, and pd reaches every block. All five cells are
drawn: the top level `frostamp` places the four leaves and routes them on met4 and met5
(`layout/frostamp.tcl`, plot below), and a LEF abstract is written with its GDS.

## Results

Every testbench simulates the drawn cells from their extracted layouts (wiring capacitance only),
the whole stage as the flat extraction of the top level, and the kit's standard cells (the logic
drivers and the sequencer's routed cells) from the kit's own layouts.

The table below is signoff's own, from `make signoff` at commit 568b02c, over the corners tt,
ss_cold, ss_hot, ff_hot and ss_cold_high, with 30 fixed-seed mismatch samples at tt for the two
offset sigmas. Every configuration in `signoff/` ended in SIGNOFF PASS in that run, and the planted
faults were caught. Every row is met but the stretch noise row, which gates nothing and is missed
at ff_hot. The sequencer's rows come from its Icarus testbench and the OpenROAD flow, which no
analog corner bears on, and signoff prints them under tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 0.8 mV of final value after the 0.8 V output step, from the amplification phase's start | at most 1000 | 470.57 | ns | ss_cold | 231.25 | 470.57 | met |
| Power-down release to an output within 0.8 mV of its final 1.3 V | at most 2000 | 1217 | ns | ss_cold | 970.94 | 1217 | met |
| Supply current in power-down | at most 300 | 9.5749 | nA | ff_hot | 9.5749 | 9.5749 | met |
| Supply current while amplifying, averaged over a clock cycle | at most 400 | 233.12 | uA | tt | 233.12 | 233.12 | met |
| Loop phase margin in the amplification-phase feedback configuration | at least 55 | 86.89 | deg | ff_hot | 86.89 | 91.26 | met |
| Systematic input offset of the op-amp, without mismatch and before trim | at most 2 | 0.0626 | mV | ss_cold | 0.0341 | 0.0626 | met |
| Input offset sigma of the op-amp from fixed-seed mismatch, before trim | at most 3 | 0.87526 | mV | tt, sigma of 30 samples | 0.87526 | 0.87526 | met (stretch) |
| Integrated output noise of the op-amp and switches in the amplification phase, estimated from .noise, without sampled kT/C | at most 300 | 317.4 | uV | ff_hot | 226.6 | 317.4 | missed (stretch) |
| Closed-loop gain of the stage, output step over input step | at least 3.96, at most 4.04 | 3.997 |  | tt | 3.997 | 3.997 | met |
| Closed-loop gain of the stage, output step over input step | at least 3.92, at most 4.08 | 3.9919 |  | ff_hot | 3.9919 | 4.0005 | met |
| Loop phase margin in the reset-phase (unity-gain) feedback configuration | at least 45 | 67.89 | deg | ss_hot | 67.89 | 70.47 | met |
| Reference current after a slow supply ramp and a power-down release | at least 1 | 6.993 | uA | ss_cold | 6.993 | 13.941 | met |
| Wake-up time of the real-number model against the transistors | at most 10 | 1.9816 | % | ff_hot | 0.27005 | 1.9816 | met |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow corner | at least 0 | 4.5029 | ns | tt | 4.5029 | 4.5029 | met |
| Worst hold slack of the routed sequencer at the slow corner | at least 0 | 0.6251 | ns | tt | 0.6251 | 0.6251 | met |
| Worst setup slack of the routed sequencer at the fast corner | at least 0 | 4.8583 | ns | tt | 4.8583 | 4.8583 | met |
| Worst hold slack of the routed sequencer at the fast corner | at least 0 | 0.1562 | ns | tt | 0.1562 | 0.1562 | met |
| Routing violations of the sequencer after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Loop gain margin in the amplification-phase feedback configuration | at least 10 | 23.79 | dB | ss_cold_high | 23.79 | 26.06 | met |
| Loop gain margin in the reset-phase (unity-gain) feedback configuration | at least 10 | 14.95 | dB | ss_cold_high | 14.95 | 18.98 | met |
| Input-referred offset of the whole stage, charge injection included, without mismatch | at most 2 | 0.53031 | mV | ff_hot | 0.033742 | 0.53031 | met |
| Input-referred offset sigma of the whole stage from fixed-seed mismatch | at most 3 | 0.22171 | mV | tt, sigma of 30 samples | 0.22171 | 0.22171 | met (stretch) |
| Time from sum's recovery within 0.1 mV of its value at phi1e's first fall after a wake to that fall, worse drift; an error left on sum there is frozen on Cs | at least 100 | 219.01 | ns | ss_cold | 219.01 | 438.76 | met |
| Reset recovery of the real-number model against the transistors, pd's fall to 0.8 mV of the reset value, worse drift | at least -10, at most 10 | 8.8877 | % | ff_hot | -5.0013 | 8.8877 | met |
| Amplification settling of the real-number model against the transistors, phi2's rise to 0.8 mV of the final value | at least -10, at most 10 | 8.5878 | % | ff_hot | -0.72726 | 8.5878 | met |
| Final output of the real-number model less the transistors', wake conversion, worse drift | at least -0.8, at most 0.8 | -0.6377 | mV | ss_cold | -0.6377 | 0.1912 | met |

The datasheet (`doc/datasheet.rst`) holds every figure corner by corner, with its conditions and
source, the timing, the pins, the views delivered and the known limits.

![frostamp](doc/frostamp.png)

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
`make crossings` and `make mismatch` run the crossings and the mismatch samples at ss_cold and
ss_cold_high, and `make layout-png` redraws the layout plots in `doc/`. `make sizing-data` reruns the sizing sweeps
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

The planted faults are patches in `tests/faults/` that signoff applies to a copy. The datasheet
lists them with the row that catches each.

## Layout of the repository

| Folder | Contents |
|---|---|
| design | one hand-written SPICE subcircuit per block, the top level, and the sequencer's routed cells as the kit's transistor netlists (generated) |
| rtl | the wake sequencer in SystemVerilog |
| model | the real-number model, and the block decks that give it its parameters |
| layout | one Magic Tcl script per drawn cell, placing the kit's generated devices |
| flow | the OpenROAD flow's configuration and constraints for the sequencer, and the script that types out its cells |
| bench | ngspice testbenches, the sequencer's and the model's testbenches, the Python measurements that read their results, the cells and testbenches that the sign-off and the crossings share (`stage.toml`, `kit_cells.toml`), the extracted route capacitance for the testbenches that wire the leaves themselves (`routes.spice`), and the corners of the drawn cells' own configurations |
| sizing | the sizing script, its sweep decks and their data, and its run on the paper's own example |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configurations of the crossings and of the mismatch runs at ss_cold and ss_cold_high, outside CI |
| tests | unit tests, test cases and the planted faults |
| doc | the datasheet with its plots and their scripts, the design review, the log of design failures, the crossings, and the layout plots |
