.subckt frostamp_bias vdda vssa pd vbn vbp

* BETA MULTIPLIER
* vbn diode, 10 uA on one 5/1 finger, the unit that every nfet mirror copies
xmn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four unit fingers (K = 4), set by calculation for about 65 mV across Rs
xmn2 vbp vbn ns vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* same size as the vbp diode for a 1:1 mirror
xmp1 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* vbp diode, 10/1 as every pfet mirror expects
xmp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Rs about 6.7 kohm, trimmed in simulation to 10.0 uA at tt
xrs ns vssa vssa sky130_fd_pr__res_high_po w=0.69 l=13.3

* START-UP
* A weak pull-up holds x high, and the kick on, until a small copy of vbn sinks more than the
* pull-up. That happens at 13% to 64% of Iref over the corners and crossings, and the reference
* reaches 90% within 25 ns of a power-down release. The test is on current, so a reference
* stalled part way, with vbn and vbp both near mid-rail, still gets the kick. Sizes from simulation.
* pull-up, 0.18 uA at tt and 0.10 to 0.32 uA over the corners
xmsu1 su1 vssa vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 su2 vssa su1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 x vssa su2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense, about 1/20 of the unit and 1 um wide, because a 0.42 um copy changes its ratio by a
* factor of two between sf and fs
xmss x vbn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick, pulls vbp down so that MP1 lifts vbn
xmsk vbp x kick vssa sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmks kick pdb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* pd inverter, L of 0.5 um against leakage with vdda across it
xminvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamps on vbn and vbp, small since they only hold the bias lines at the rails in power-down
xmcn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x is held at vdda in power-down while xmks cuts the kick, so the kick acts as soon as pd falls
* instead of waiting for the pull-up to charge x. The pull-up carries nothing in power-down.
xmcx x pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends frostamp_bias
