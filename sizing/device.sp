frostamp sizing: device constants over temperature at ss
* k' is taken as gm^2/(2 Id) per unit W/L of a diode at a fixed strong-inversion current,
* which keeps the threshold out of the fit. The input pair's gm/Id is taken at its own current.

* KIT, SLOW CORNER
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

* NFET 5/1 AT 10 UA/SQ
in 0 dn 50u
xn dn dn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PFET 10/1 AT 5 UA/SQ
ip dp 0 50u
xp dp dp 0 0 sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR DEVICE AT 15 UA, BODY 0.25 V BELOW ITS SOURCE
ipair 0 dpair 15u
vbody body 0 -0.25
xpair dpair dpair 0 body sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

.control
set num_threads=1
save @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[id]
save @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[id]
save @m.xpair.msky130_fd_pr__nfet_01v8[gm] @m.xpair.msky130_fd_pr__nfet_01v8[id]
dc temp -40 85 5

let kn = @m.xn.msky130_fd_pr__nfet_01v8[gm]^2/(2*abs(@m.xn.msky130_fd_pr__nfet_01v8[id]))/5
let kp = @m.xp.msky130_fd_pr__pfet_01v8[gm]^2/(2*abs(@m.xp.msky130_fd_pr__pfet_01v8[id]))/10
let gmid = @m.xpair.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xpair.msky130_fd_pr__nfet_01v8[id])

echo "* made by sizing/device.sp (ss, -40 to 85 C): temperature in C, kn and kp in A/V^2, gmid in 1/V" > data/device.dat
set appendwrite
set wr_singlescale
set wr_vecnames
wrdata data/device.dat kn kp gmid
.endc
.end
