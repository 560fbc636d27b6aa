frostamp model: reference and wake network after a power-down release
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The op-amp follows 0.9 V on the next stage's load, so that vbn, n1 and ng carry their own
* loads. The model bench sets tpre, pre's delay after pd, from the sequencer.

* TIMING
.param trelease=1u

* SUPPLIES AND INPUT
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vinp inps 0 0.9
Rinp inps inp 1k

* POWER-DOWN AND PRECHARGE
* The second run holds pre low, so that the bias starts up without the precharge, and the third
* holds it ten times as long, so that the replicas settle while pre is high.
.param prehigh=1 prehold=1
Vpd pd_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpre pre_in 0 PWL(0 {prehigh*vdd} {trelease+tpre*prehold} {prehigh*vdd} {trelease+tpre*prehold+1n} 0)
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* REFERENCE, WAKE NETWORK AND OP-AMP
xbias vdda vssa pd vbn vbp frostamp_bias
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake
xamp vdda vssa inp out out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xroutes vssa out vbn vbp out n1 ng frostamp_routes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbn) v(vbp) v(pd) v(pre)
tran 0.1n 3u 0 1n
wrdata bias_wake.txt v(vbn) v(vbp) v(pd) v(pre)
alterparam prehigh=0
reset
tran 0.1n 12u 0 5n
wrdata bias_cold.txt v(vbn) v(vbp) v(pd) v(pre)
alterparam prehigh=1
alterparam prehold=10
reset
tran 0.1n 3u 0 1n
wrdata bias_hold.txt v(vbn) v(vbp) v(pd) v(pre)
.endc
.end
