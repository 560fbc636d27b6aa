frostamp model: op-amp follower, offset and slew
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The input sits at 0.9 V for the offset, then steps by the output step of an amplification
* phase, up and back down.

* TIMING
.param trelease=100n tup=1.5u tdown=2.5u tstep=0.4 tedge=0.5n

* SUPPLIES AND INPUT
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vinp inps 0 PWL(0 0.9 {tup} 0.9 {tup+tedge} {0.9+tstep} {tdown} {0.9+tstep} {tdown+tedge} 0.9)
Rinp inps inp 1k

* POWER-DOWN AND PRECHARGE
Vpd pd_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpre pre_in 0 0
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
save v(inp) v(out)
tran 0.1n 3.5u 0 1n
wrdata opamp_step.txt v(inp) v(out)
.endc
.end
