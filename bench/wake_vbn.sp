frostamp_wake precharged vbn against the reference's own vbn at the same corner

* SUPPLIES
vdda vdda 0 pwl(0 0 10u {vdd})
vssa vssa 0 0
* power-down from 30 us to 40 us, so that both the ramp and a release with pre high start the copy
vpd pd 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)

* REFERENCE
xbias vdda vssa pd vbn_ref vbp_ref frostamp_bias

* WAKE NETWORK
* pd low and pre high, so that the precharge alone drives its own copies of vbn, vbp, n1 and ng
vpre pre 0 {vdd}
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake

* GATE LOADS
* the reference's MN1 and MN2 with the op-amp's M5 and M7 on vbn, MP1 and MP2 on vbp,
* M3 and M4 on ng and M6 on n1
xloadn vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 W=130 L=1 nf=26 ad=18.85 as=18.85 pd=137.5 ps=137.5
xloadp vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadg vdda ng vdda vdda sky130_fd_pr__pfet_01v8 W=84 L=1 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
xloadm vdda n1 vdda vdda sky130_fd_pr__pfet_01v8 W=504 L=1 nf=72 ad=73.08 as=75.11 pd=524.9 ps=539.5

.control
set num_threads=1
save v(vbn) v(vbn_ref) v(vbp) v(vbp_ref)
tran 10n 60u 0 50n

* AFTER THE RAMP
meas tran vbn_ramp avg v(vbn) from=25u to=30u
meas tran vbn_ref_ramp avg v(vbn_ref) from=25u to=30u
meas tran vbp_ramp avg v(vbp) from=25u to=30u
meas tran vbp_ref_ramp avg v(vbp_ref) from=25u to=30u

* AFTER THE RELEASE
meas tran vbn_release avg v(vbn) from=55u to=60u
meas tran vbn_ref_release avg v(vbn_ref) from=55u to=60u
meas tran vbp_release avg v(vbp) from=55u to=60u
meas tran vbp_ref_release avg v(vbp_ref) from=55u to=60u

* RESULTS
* Each error is the larger of the two starts, with its sign.
let vbn_ramp_mv = (vbn_ramp - vbn_ref_ramp)*1e3
let vbn_release_mv = (vbn_release - vbn_ref_release)*1e3
let vbp_ramp_mv = (vbp_ramp - vbp_ref_ramp)*1e3
let vbp_release_mv = (vbp_release - vbp_ref_release)*1e3
let vbn_error_mv = vbn_ramp_mv
if abs(vbn_release_mv) > abs(vbn_ramp_mv)
  let vbn_error_mv = vbn_release_mv
end
let vbp_error_mv = vbp_ramp_mv
if abs(vbp_release_mv) > abs(vbp_ramp_mv)
  let vbp_error_mv = vbp_release_mv
end
print vbn_ramp vbn_ref_ramp vbn_release vbn_ref_release vbn_ramp_mv vbn_release_mv
print vbp_ramp_mv vbp_release_mv vbp_error_mv
print vbn_error_mv
.endc

.end
