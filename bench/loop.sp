frostamp loop: phase margins with the loop broken at the op-amp output
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The leaves are wired as in the top level, except that the op-amp drives xa and a probe
* (vmeas, vinj, iinj) sits between xa and the network's out. Phases are held: amp=1 is the
* amplification configuration, amp=0 the reset configuration.
.param amp=1

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vin vins 0 1.0
Rin vins vin 1k

* HELD PHASES
Vphi1e phi1e_in 0 {(1-amp)*vdd}
Vphi1 phi1_in 0 {(1-amp)*vdd}
Vphi2 phi2_in 0 {amp*vdd}
Vpd pd_in 0 0
Vpre pre_in 0 0

* LOGIC DRIVERS
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* STAGE WITH THE LOOP BROKEN
xbias vdda vssa pd vbn vbp frostamp_bias
xamp vdda vssa vcm sum outa vbn pd n1 ng frostamp_opamp
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake
xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xroutes vssa out vbn vbp sum n1 ng frostamp_routes

* PROBE
Vmeas outa xa 0
Vinj out xa dc 0 ac 1
Iinj 0 xa dc 0 ac 0

* DC PATH FOR SUM
* Sum floats in the amplification configuration. A noiseless 1 Gohm across Cf fixes its
* operating point and puts its pole at 160 Hz, below the loop's band.
Rsum sum out 1G noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata loop_amp_op.txt v(sum) v(out)
ac dec 20 1k 1g
wrdata loop_amp_v.txt v(xa) v(out) i(vmeas) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
wrdata loop_amp_i.txt v(xa) v(out) i(vmeas) i(vinj)

alterparam amp=0
reset
alter @vinj[acmag]=1
alter @iinj[acmag]=0
op
wrdata loop_reset_op.txt v(sum) v(out)
ac dec 20 1k 1g
wrdata loop_reset_v.txt v(xa) v(out) i(vmeas) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
wrdata loop_reset_i.txt v(xa) v(out) i(vmeas) i(vinj)
.endc
.end
