frostamp model: closed amplification network, bottom plate to output
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The phases are held in amplification, and the ac drive sits in series with the bottom plate's
* path to vcm, so that the op-amp's input shares vcm's 1 kohm as in the stage. 1 Gohm across Cf
* gives sum its DC path, as in the loop deck, and vshift sets the output's operating point.

* OUTPUT OPERATING POINT
.param vshift=0

* SUPPLIES AND NODES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vin vins 0 1.0
Rin vins vin 1k
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vstep bottom vcm dc 0 ac 1

* HELD PHASES, POWER-DOWN AND PRECHARGE
Vphi1e phi1e_in 0 0
Vphi1 phi1_in 0 0
Vphi2 phi2_in 0 {vdd}
Vpd pd_in 0 0
Vpre pre_in 0 0
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* STAGE, LOAD AND DC PATH
xbias vdda vssa pd vbn vbp frostamp_bias
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake
xamp vdda vssa vcm sum out vbn pd n1 ng frostamp_opamp
xsc vdda vssa vin bottom sum out phi1 phi1e phi2 frostamp_sc
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xroutes vssa out vbn vbp sum n1 ng frostamp_routes
Rdc sum shift 1G noisy=0
Vshift out shift {vshift}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata amp_closed_op.txt v(sum) v(out)
ac dec 40 1k 1g
wrdata amp_closed_ac.txt v(bottom) v(vcm) v(out)
.endc
.end
