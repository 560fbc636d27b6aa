.subckt frostamp_wake vdda vssa pd pre vbn vbp n1 ng

* ENABLE
* en = pre and not pd. Every pfet here is 0.35 um or longer, since pd and pre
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
* A copy of the reference's beta multiplier, device for device, sets the replica current, so
* that vbn follows the reference over supply and temperature. Its MP1 is copied eight times
* into eight vbn units, which hold vbn with eight times the reference's conductance.
* header in two halves, wide enough that its drop leaves vbn within 2 mV of the reference at
* every corner (from simulation)
xnsw1 ntop enb vdda vdda sky130_fd_pr__pfet_01v8 W=7 L=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnsw2 ntop enb vdda vdda sky130_fd_pr__pfet_01v8 W=7 L=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcp1 cn cp ntop vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcp2 cp cp ntop vdda sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnmir nrep cp ntop vdda sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xcn1 cn cn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcn2 cp cn cs vssa sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcrs cs vssa vssa sky130_fd_pr__res_high_po w=0.69 l=13.3
xnrep nrep nrep vssa vssa sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnlink nrep en vbn vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COPY START-UP
* cp is held low through power-down, so the copy starts at once when the header opens. A
* supply ramp with en already high gets no such edge, so a weak pull-up and a sense on cn also
* pull cp low until the copy carries about a tenth of its current.
xcoff cp enb vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsup x enb ntop vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense x cn vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick cp x vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
