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
                     phi1  phi2            phi1e
                      |     |               |
   vin ----[S1]--+    |     |        +----[S3]----+
                 |          |        |            |
   vcm ----[S2]--+--||------+-- sum -+----||------+---- out ---> next stage (2 pF)
                     Cs 4p  |            Cf 1p    |
                            |   +---------------+ |
                            +---| inn           | |
                                |  frostamp_opamp|-+
                 vcm -----------| inp           |
                                +---------------+
                                  |vbn    |n1 ng
   pd ---> frostamp_bias ---------+       |
             |vbn vbp                     |
   pre --> frostamp_wake -----------------+   (precharges vbn, vbp, n1 and ng after pd falls)
```

frostamp_sc holds S1, S2, S3, Cs, Cf and the switch drivers. The top level `frostamp` only wires
the four leaves.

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

RESULTS_TABLE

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
