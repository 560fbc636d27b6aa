frostamp noise: output noise in the amplification configuration, from .noise
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* ngspice has no periodic noise analysis, so this is an estimate: the op-amp and the switches
* in the held amplification configuration, 1 kHz to 1 GHz, without the sampled kT/C on Cs.
.options sparse

* SUPPLIES AND REFERENCES
* The bench's source resistors are noiseless, so only the stage's own noise is counted.
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 dc 0.9 ac 1
Rcm vcms vcm 1k noisy=0
Vin vins 0 1.0
Rin vins vin 1k noisy=0

* HELD AMPLIFICATION PHASE
Vphi1e phi1e_in 0 0
Vphi1 phi1_in 0 0
Vphi2 phi2_in 0 {vdd}
Vpd pd_in 0 0
Vpre pre_in 0 0

* LOGIC DRIVERS
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* STAGE, WIRED AS IN THE TOP LEVEL
xbias vdda vssa pd vbn vbp frostamp_bias
xamp vdda vssa vcm sum out vbn pd n1 ng frostamp_opamp
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake
xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xroutes vssa out vbn vbp sum n1 ng frostamp_routes

* DC PATH FOR SUM
* A noiseless 1 Gohm across Cf fixes the operating point; its pole at 160 Hz is below the band.
Rsum sum out 1G noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(sum) v(out)
noise v(out) Vcm dec 20 1k 1g
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let out_uvrms_total = onoise_total*1e6
wrdata noise_total.txt out_uvrms_total
.endc
.end
