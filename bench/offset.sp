frostamp offset: op-amp in unity gain at 0.9 V
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The figure is taken from a transient, after a supply ramp has started the reference and the
* loop has settled, because a failed operating point would pass silently.

* SUPPLIES AND INPUT
Vdda vdda 0 PWL(0 0 1u {vdd})
Vssa vssa 0 0
Vpd pd_in 0 0
Vinp inps 0 0.9
Rinp inps inp 1k

* LOGIC DRIVERS
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2

* REFERENCE, OP-AMP AND LOAD
xbias vdda vssa pd vbn vbp frostamp_bias
xamp vdda vssa inp out out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* the inverting input is out here, so the sum route lands on it
xroutes vssa out vbn vbp out n1 ng frostamp_routes

.control
set num_threads=1
save v(out) v(inp) v(n1) v(ng)
tran 10n 20u 0 20n

* average over the last 2 us
meas tran vout avg v(out) from=18u to=20u
meas tran vinp avg v(inp) from=18u to=20u
meas tran vn1 avg v(n1) from=18u to=20u
meas tran vng avg v(ng) from=18u to=20u
meas tran drift pp v(out) from=18u to=20u
let vos_mv = (vout - vinp)*1e3
let vos_abs_mv = abs(vos_mv)
let drift_uv = drift*1e6
print vos_mv vos_abs_mv
print vn1 vng drift_uv
.endc
.end
