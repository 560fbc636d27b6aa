.subckt frostamp_sc vdda vssa vin vcm sum out phi1 phi1e phi2

* CAPACITORS
* c0 is the capm top plate and faces sum, c1 is the met3 bottom plate.
xcs1 sum bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ 1 pF unit
xcs2 sum bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcs3 sum bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcs4 sum bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcf sum out sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* The feedback switch's source and drain strips add about 7 fF across Cf in the extracted
* cell, which would hold Cs/Cf 0.7% low. xtrim puts four times that from bottom to sum.
xtrim sum bottom sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5

* SAMPLING SWITCH, PHI1
xs1n vin phi1d bottom bottom sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ 3.3 kohm with xs1p at vin 1.0 V, ss_cold, found by simulation
xs1p vin phi1b bottom vdda sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* BOTTOM-PLATE SWITCH, PHI2
xs2n vcm phi2d bottom bottom sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 1.2 kohm with xs2p at 0.9 V, ss_cold, found by simulation
xs2p vcm phi2b bottom vdda sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* FEEDBACK SWITCH, PHI1E
* The drain (two inner strips) faces sum, because the swing of well_fb couples into sum
* through that junction after the switch has opened.
* At 16 um the switch leaves 0.4 of the charge that 40 um left on sum, which took the stage
* offset's spread over the locked corners from 4.0 to 1.0 mV. xs3p is nearly off at ss_cold,
* where xs3n alone gives 4.1 kohm, and the reset loop keeps 56 deg of phase margin at fs_cold.
xs3n sum phi1en out well_fb sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 3.9 kohm with xs3p at 0.9 V, ss_cold, found by simulation
xs3p sum phi1ep out vdda sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* FEEDBACK SWITCH DUMMIES
* Their channels form just after the feedback switch opens and take back the charge that it
* leaves on sum, which Cf would otherwise hold as an output offset.
* The nmos dummy has its own p-well tied to sum, so that its threshold tracks the switch's.
* Both widths are set on the extracted cell, to centre the stage offset between ff_hot and
* ss_cold_high. xdumn is wider than half of xs3n, because the extracted cell couples charge of
* the channel's sign into sum. The settle testbench on e8439f0 gives -0.53 mV at ff_hot and
* +0.49 mV at ss_cold_high, and at most 0.43 mV at the crossings.
xdumn sum phi1ep sum sum sky130_fd_pr__nfet_01v8 W=14.19 L=0.15 nf=3 ad=2.7434 as=2.7434 pd=20.08 ps=20.08
xdump sum phi1eq sum vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FEEDBACK WELL SWITCHES
* well_fb follows sum in reset and is held at vssa while amplifying, so neither junction of
* xs3n conducts when out sits 0.4 V away from sum.
xwell_on sum well_on well_fb well_fb sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, for pA of sum leakage when off
xwell_off well_fb well_off vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, the well node is light

* PHI1 DRIVERS
* Drivers of 0.25 to 0.35 ns a stage into the switch gates at ss_cold. Every driver
* pfet is 0.35 um long, since phi1 and phi1e stay high through power-down.
xinv1n phi1b phi1 vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1p phi1b phi1 vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuf1n phi1d phi1b vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1p phi1d phi1b vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PHI2 DRIVERS
* as phi1
xinv2n phi2b phi2 vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2p phi2b phi2 vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuf2n phi2d phi2b vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2p phi2d phi2b vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PHI1E DRIVERS
* The switch pfet gate is taken one stage after the nmos gate, and each dummy one stage after
* the gate that it answers, so every charge is released while the device before it is off.
xinv3n phi1eb phi1e vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p phi1eb phi1e vdda vdda sky130_fd_pr__pfet_01v8 W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuf3n phi1en phi1eb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf3p phi1en phi1eb vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv4n phi1ep phi1en vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv4p phi1ep phi1en vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv5n phi1eq phi1ep vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5p phi1eq phi1ep vdda vdda sky130_fd_pr__pfet_01v8 W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WELL NON-OVERLAP
* well_on = NOR(phi1ep, well_off) and well_off = NOR(phi1en, well_on), so the well leaves sum
* only after both halves of the switch are off, and never meets vssa and sum at once.
* Minimum devices, since the well node is light. The pfets are 0.35 um long as in the drivers.
xnon1a well_on phi1ep vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon1b well_on well_off vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnop1a non1 phi1ep vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnop1b well_on well_off non1 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon2a well_off phi1en vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon2b well_off well_on vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnop2a non2 phi1en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnop2b well_off well_on non2 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends frostamp_sc
