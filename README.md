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
`frostamp` only wires the four leaves.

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
low. A wake releases pd, releases pre 200 ns later, and starts the conversion (phi1e falls, then
phi1, then phi2 rises) 700 ns after pd falls.

| Cell | Ports |
|---|---|
| frostamp_bias | vdda vssa pd vbn vbp |
| frostamp_opamp | vdda vssa inp inn out vbn pd n1 ng |
| frostamp_wake | vdda vssa pd pre vbn vbp n1 ng |
| frostamp_sc | vdda vssa vin vcm sum out phi1 phi1e phi2 |
| frostamp | vdda vssa vin vcm out phi1 phi1e phi2 pd pre |

## Results

The table below is signoff's own, from `signoff run signoff/frostamp.toml` on the first-cut
schematic of every block (no layout is drawn yet), over the corners tt, ss_cold, ss_hot and ff_hot,
with 30 fixed-seed mismatch samples at tt for the offset sigma. That run ended SIGNOFF OPEN: every
transistor-level row is met, and the rows of the model and the sequencer, which are not built yet,
stand on `signoff/pending` with the other open items. The stretch noise row is missed at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 0.8 mV of final value after the 0.8 V output step, from the amplification phase's start | at most 1000 | 442.54 | ns | ss_cold | 227.99 | 442.54 | met on the schematic |
| Power-down release to an output within 0.8 mV of its final 1.3 V | at most 2000 | 1154.2 | ns | ss_cold | 932.82 | 1154.2 | met on the schematic |
| Supply current in power-down | at most 300 | 1.3959 | nA | ff_hot | 1.3959 | 1.3959 | met on the schematic |
| Supply current while amplifying, averaged over a clock cycle | at most 400 | 232.52 | uA | tt | 232.52 | 232.52 | met on the schematic |
| Loop phase margin in the amplification-phase feedback configuration | at least 55 | 87.22 | deg | ff_hot | 87.22 | 91.65 | met on the schematic |
| Systematic input offset of the op-amp, without mismatch and before trim | at most 2 | 0.065 | mV | ss_cold | 0.0325 | 0.065 | met on the schematic |
| Input offset sigma of the op-amp from fixed-seed mismatch, before trim | at most 3 | 0.98624 | mV | tt, sigma of 30 samples | 0.98624 | 0.98624 | met on the schematic (stretch) |
| Integrated output noise of the op-amp and switches in the amplification phase, estimated from .noise, without sampled kT/C | at most 300 | 326.7 | uV | ff_hot | 231.8 | 326.7 | missed on the schematic (stretch) |
| Closed-loop gain of the stage, output step over input step | at least 3.96, at most 4.04 | 3.9983 |  | tt | 3.9983 | 3.9983 | met on the schematic |
| Closed-loop gain of the stage, output step over input step | at least 3.92, at most 4.08 | 3.9943 |  | ff_hot | 3.9943 | 3.9987 | met on the schematic |
| Loop phase margin in the reset-phase (unity-gain) feedback configuration | at least 45 | 69.93 | deg | ff_hot | 69.93 | 78.13 | met on the schematic |
| Reference current after a slow supply ramp and a power-down release | at least 1 | 7.0518 | uA | ss_cold | 7.0518 | 13.808 | met on the schematic |
| Wake-up time of the real-number model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Failed checks of the sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the routed sequencer at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the sequencer after detailed routing | at most 0 |  |  |  |  |  | not measured |

## Known limits of the first cut

- The feedback switch leaves a constant output offset after its dummies have taken back most of
  its charge. In the settle testbench of the signoff run above the outputs are 0.5044 V and
  1.3041 V at tt and 0.5001 V and 1.2990 V at ff_hot. A constant offset does not change the step
  gain, which is what the rows judge.
- The stretch noise row is missed at ff_hot (326.7 uV against 300 uV in the same run). The input
  pair and M7 dominate.
- A 2x error in the size of M6 alone moves the systematic offset by only 0.44 mV in a scratch run at
  tt, because the first stage's gain of about 120 divides it. The planted fault therefore halves M4,
  which unbalances S6/S4 and the first-stage mirror together, and the offset testbench reads 30 mV
  (signoff sim of a patched copy at tt).
- At sf, -40 C, with the output at 1.3 V, Vds1 is 0.133 V in a scratch operating point, short of the
  0.15 V budget, although no row fails there. The crossing corners are not yet run by a make target.
- The reference restarts from power-down in 7.9 to 19.4 ns (restart_ns of the startup testbench in the
  signoff run above), but no row holds that figure.

## Tools

The project needs ngspice (45), the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, GNU make, and `signoff`, the sign-off command installed on the chip machines. signoff judges
every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

Run the main job, every sign-off configuration in `signoff/`:

    make signoff

Pass the tests, which are the unit tests of the measurements and the sizing script followed by the
same sign-off runs (this is what CI runs):

    make check

While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner.
`make sizing-data` reruns the sizing sweeps (after any change to the reference) and `make sizing`
prints the sizes.

## Layout of the repository

| Folder | Contents |
|---|---|
| design | one hand-written SPICE subcircuit per block, and the top level |
| bench | ngspice testbenches and the Python measurements that read their waveforms |
| sizing | the sizing script, its sweep decks and their data |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, test cases and the planted faults |
| doc | the design review and the log of design failures |
