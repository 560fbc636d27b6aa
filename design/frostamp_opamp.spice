.subckt frostamp_opamp vdda vssa inp inn out vbn pd n1 ng

* INPUT PAIR AND TAIL
* inn drives the diode side, so it is the inverting input
* W/L 96 for gm/Id about 23 at 14 uA (script: 111 at IC 0.3); L = 1 and WL = 96 um2 by
* calculation for the pair's 1/f noise and offset
xm1 ng inn tail vssa sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xm2 n1 inp tail vssa sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* three vbn fingers, 28 uA at tt (script: three, 25 uA from SR Cc at the slow corner); with
* Cc at 3 pF a smaller tail leaves GB short at ss_hot
xm5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* MIRROR LOAD
* W/L 42 by calculation for Vds1 >= 0.15 V at ss_cold and 1.3 V out, and WL = 42 um2 for offset
* (script: 17.5 from a 0.15 V square-law overdrive)
xm3 ng ng vdda vdda sky130_fd_pr__pfet_01v8 W=42 L=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm4 n1 ng vdda vdda sky130_fd_pr__pfet_01v8 W=42 L=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* SECOND STAGE
* S6 = 2 S7 S4/S5 = 504 with the netlist's S4, S5 and S7 (script, step 5), 72 fingers of the
* mirror's 7 um, so V(n1) = V(ng)
xm6 out n1 vdda vdda sky130_fd_pr__pfet_01v8 W=504 L=1 nf=72 ad=73.08 as=75.11 pd=524.9 ps=539.5
* 18 vbn fingers, 180 uA at tt; from simulation (script: 14 for a square-law gm6 of 1.5 mS), since
* M6 in moderate inversion and its gate load at n1 lower p2 below the script's estimate
xm7 out vb7 vssa vssa sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* M7 GATE FILTER
* M7 copies vbn with a gain of 18 straight into out, which made the reference the largest
* noise source at the output. A 10 kohm and MOS capacitor low-pass on its gate takes off part
* of it. The capacitor is 0.99 pF at the tt operating point (vb7 = 0.70 V, .ac of the
* device alone at 1 MHz), so the corner is 16 MHz (10 ns). A longer time constant leaves vb7
* short of vbn when phi1e opens after a wake (5 mV at 700 ns with 100 kohm), and that error is
* frozen on Cs.
xrf vbn vb7 vssa sky130_fd_pr__res_high_po w=0.35 l=10
xmcf vssa vb7 vssa vssa sky130_fd_pr__nfet_01v8 W=14 L=10 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* COMPENSATION
* about 1.9 kohm at nominal sheet resistance; by calculation (script: 1/gm6, 670 ohm), which puts a
* left-half-plane zero near 2 GB for margin at ff_hot
xrz n1 nz vssa sky130_fd_pr__res_high_po w=1.41 l=7
* Cc = 3.0 pF in two units; by calculation (script: 2.38 pF from the gm1 floor) for output noise.
* The met3 bottom plates face out.
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 W=27 L=27
xcc2 nz out sky130_fd_pr__cap_mim_m3_1 W=27 L=27

* POWER-DOWN
* pd high pulls n1 and ng to vdda, so M6 and the mirror are off while vbn is clamped low.
* Small devices, and every pfet here has L = 0.5 for leakage with vdda across it.
xminvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1 n1 pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcg ng pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends frostamp_opamp
