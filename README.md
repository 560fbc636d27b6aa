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
| clk | input | 50 MHz; may stop while the stage sleeps, but must run from wake's rise until ready and for four cycles after wake falls |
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
cell's extraction sees. signoff's status reads "on the schematic" for every row below, because each
testbench also holds cells simulated from their netlists (at the least the kit's buffers). The offset testbench holds only the extracted op-amp and
reference (and the kit's buffer on pd). The other testbenches hold both extracted cells beside the
schematic of the wake network, and all but the startup testbench the schematic of the
switched-capacitor network too.

The table below is signoff's own, from `make signoff` at commit 781d892, over the corners tt,
ss_cold, ss_hot and ff_hot, with 30 fixed-seed mismatch samples at tt for the offset sigma. That
run ended SIGNOFF OPEN: every transistor-level row is met, and the rows of the model and the
sequencer, which are not built yet, stand on `signoff/pending` with the other open items. The
stretch noise row is missed at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 0.8 mV of final value after the 0.8 V output step, from the amplification phase's start | at most 1000 | 469.73 | ns | ss_cold | 236.94 | 469.73 | met on the schematic |
| Power-down release to an output within 0.8 mV of its final 1.3 V | at most 2000 | 1185.5 | ns | ss_cold | 941.04 | 1185.5 | met on the schematic |
| Supply current in power-down | at most 300 | 1.938 | nA | ff_hot | 1.938 | 1.938 | met on the schematic |
| Supply current while amplifying, averaged over a clock cycle | at most 400 | 233.04 | uA | tt | 233.04 | 233.04 | met on the schematic |
| Loop phase margin in the amplification-phase feedback configuration | at least 55 | 87.13 | deg | ff_hot | 87.13 | 91.17 | met on the schematic |
| Systematic input offset of the op-amp, without mismatch and before trim | at most 2 | 0.0626 | mV | ss_cold | 0.0342 | 0.0626 | met on the schematic |
| Input offset sigma of the op-amp from fixed-seed mismatch, before trim | at most 3 | 1.1438 | mV | tt, sigma of 30 samples | 1.1438 | 1.1438 | met on the schematic (stretch) |
| Integrated output noise of the op-amp and switches in the amplification phase, estimated from .noise, without sampled kT/C | at most 300 | 319.1 | uV | ff_hot | 228 | 319.1 | missed on the schematic (stretch) |
| Closed-loop gain of the stage, output step over input step | at least 3.96, at most 4.04 | 3.9947 |  | tt | 3.9947 | 3.9947 | met on the schematic |
| Closed-loop gain of the stage, output step over input step | at least 3.92, at most 4.08 | 3.9947 |  | tt | 3.9947 | 4.0022 | met on the schematic |
| Loop phase margin in the reset-phase (unity-gain) feedback configuration | at least 45 | 70.2 | deg | ff_hot | 70.2 | 77.09 | met on the schematic |
| Reference current after a slow supply ramp and a power-down release | at least 1 | 6.993 | uA | ss_cold | 6.993 | 13.941 | met on the schematic |
| Wake-up time of the real-number model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Failed checks of the sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the routed sequencer at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the sequencer after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Loop gain margin in the amplification-phase feedback configuration | at least 10 | 24.26 | dB | ss_cold | 24.26 | 26.02 | met on the schematic |
| Loop gain margin in the reset-phase (unity-gain) feedback configuration | at least 10 | 15.15 | dB | ss_cold | 15.15 | 17.21 | met on the schematic |

The same run, corner by corner (typed out by `doc/values_table.py` from its `spec/values.csv`).
gm_amp and gm_reset are our own rows of 10 dB gain margin, beside the specification's phase
margins.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | tt, sigma of 30 samples |
|---|---|---|---|---|---|---|
| settle | ns | 325.2 | 469.7 | 443.7 | 236.9 |  |
| wake | ns | 1031.5 | 1185.5 | 1154.1 | 941.0 |  |
| idd_pd | nA |  |  |  | 1.938 |  |
| idd_active | uA | 233.0 |  |  |  |  |
| pm_amp | deg | 87.87 | 91.17 | 88.97 | 87.13 |  |
| vos_sys | mV | 0.0409 | 0.0626 | 0.0531 | 0.0342 |  |
| vos_sigma | mV |  |  |  |  | 1.144 |
| noise | uV | 276.5 | 228.0 | 289.7 | 319.1 |  |
| gain_typical |  | 3.995 |  |  |  |  |
| gain |  | 3.995 | 3.998 | 3.998 | 4.002 |  |
| pm_reset | deg | 72.66 | 77.09 | 73.58 | 70.20 |  |
| ref_startup | uA | 10.02 | 6.993 | 9.419 | 13.94 |  |
| gm_amp | dB | 24.95 | 24.26 | 26.02 | 24.42 |  |
| gm_reset | dB | 16.21 | 15.15 | 17.21 | 15.38 |  |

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
- The reference restarts from power-down in 8.5 to 20.7 ns (restart_ns of the startup testbench in
  the run above), but no row holds that figure.
- Antenna rules are not run by signoff's DRC, and the extraction has no wire resistance.

## Tools

The project needs ngspice (45), Magic (8.3), netgen and KLayout with its Python module
(`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT` with its sky130_fd_sc_hd library, Python 3 with
numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the chip machines.
signoff judges every row of the specification at every corner, and a drawn cell's DRC, LVS and
extraction. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands on `signoff/pending`.

Build the layouts (`build/gds/CELL.gds`, never committed) and run every sign-off configuration in
`signoff/`:

    make layout
    make signoff

Pass the tests, which are the unit tests of the measurements and the sizing script, the layouts,
and the same sign-off runs (this is what CI runs):

    make check

While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner.
`make crossings` and `make mismatch` run the crossings and the mismatch samples at ss_cold, and
`make layout-png` redraws the layout plots in `doc/`. `make sizing-data` reruns the sizing sweeps
(after any change to the reference) and `make sizing` prints the sizes.

Every testbench drives the logic inputs (phi1, phi1e, phi2, pd and pre) through the kit's
sky130_fd_sc_hd__buf_2 on vdda, as the readout's standard cells would.

The planted faults are patches in `tests/faults/` that signoff applies to a copy. The mirror fault
moves one unit of the first-stage mirror from M4 to M3 in the schematic and the layout alike, and
the offset row reads 25 to 35 mV. The layout fault draws one unit of the reference's MN2 as a
second MN1, which LVS catches.

## Layout of the repository

| Folder | Contents |
|---|---|
| design | one hand-written SPICE subcircuit per block, and the top level with the route estimates |
| layout | one Magic Tcl script per drawn cell, placing the kit's generated devices |
| bench | ngspice testbenches, the Python measurements that read their waveforms, the cells and testbenches that the sign-off and the crossings share (`stage.toml`), and the corners of the drawn cells' own configurations |
| sizing | the sizing script, its sweep decks and their data |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configurations of the crossings and of the mismatch run at ss_cold, outside CI |
| tests | unit tests, test cases and the planted faults |
| doc | the design review, the log of design failures, the crossings, and the layout plots with their script |
