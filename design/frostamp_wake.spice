.subckt frostamp_wake vdda vssa pd pre vbn vbp n1 ng

* ENABLE
* en = pre and not pd, sizes by hand. Every pfet here is 0.35 um or longer, since pd and pre
* are both high through power-down.
xpreinvn preb pre vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreinvp preb pre vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xennpd en pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xennpre en preb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenppd enmid pd vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenppre en preb enmid vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeninvn enb en vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvp enb en vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN REPLICA
* Eight unit fingers fed from vdda through a res_high_po resistor sit near the reference's own
* current density and hold vbn there with eight times its conductance. The resistor current
* follows (vdda - Vgs)/R and the reference roughly T/R, so the two agree except at low supply
* and high temperature (ss_hot), where vbn starts about 3 percent low.
xnsw ntop enb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 80 uA, trimmed by hand for vbn within 1 mV at tt. An l of 22 met that only without
* ngspice's HSPICE compatibility mode (hsa). Sign-off runs with it, and there l = 22 left vbn
* 5.7 mV high.
xnres ntop nrep vssa sky130_fd_pr__res_high_po w=0.69 l=24.4
xnrep nrep nrep vssa vssa sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnlink nrep en vbn vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP REPLICA
* Two vbp units carrying two vbn units, the reference's own ratio. The sink switches sit on
* the drain side, so that the sinks see the full vbn.
* Four 5 um fingers rather than two of 10, since the reference's vbp units are drawn as 5/1
* fingers. The total W, and so the current density, is unchanged.
xbrep vbrep vbrep vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbsw vbrep en bsink vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsink bsink vbn vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbn vbrep en vbp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp vbrep enb vbp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST-STAGE REPLICA
* A pfet diode of 32 mirror-load fingers carries eight vbn units, the density of M3 on half the
* tail, and holds n1 and ng at the mirror's own gate voltage. Cc is then charged on its input
* side before the loop closes, and M3 and M4 act as part of the diode while n1 is tied to ng.
xprep prep prep vdda vdda sky130_fd_pr__pfet_01v8 W=224 L=1 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xpsw prep en psink vssa sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsink psink vbn vssa vssa sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xn1n prep en n1 vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1p prep enb n1 vdda sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngn prep en ng vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngp prep enb ng vdda sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends frostamp_wake
