frostamp model: op-amp open-loop gain, running and in precharge
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* Unity feedback through 1 Gohm holds out at 0.9 V for the operating point, and 1 F on fb
* opens the loop above 1e-10 Hz. vac drives inn alone, so its current is the input's.

* PRECHARGE, 0 OR 1
.param pre=0

* SUPPLIES AND INPUT
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vinp inps 0 0.9
Rinp inps inp 1k

* POWER-DOWN AND PRECHARGE
Vpd pd_in 0 0
Vpre pre_in 0 {pre*vdd}
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* REFERENCE, WAKE NETWORK AND OP-AMP
xbias vdda vssa pd vbn vbp frostamp_bias
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake
xamp vdda vssa inp inn out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xroutes vssa out vbn vbp inn n1 ng frostamp_routes

* DC FEEDBACK AND DRIVE
Rfb out fb 1G noisy=0
Cfb fb vssa 1
Vac fb inn dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata opamp_run_op.txt v(inp) v(out)
ac dec 20 1 1g
wrdata opamp_run_ac.txt v(inp) v(inn) v(out) i(vac)

alterparam pre=1
reset
op
wrdata opamp_pre_op.txt v(inp) v(out)
ac dec 20 1 1g
wrdata opamp_pre_ac.txt v(inp) v(inn) v(out) i(vac)
.endc
.end
