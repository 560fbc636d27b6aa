frostamp_bias start-up with its real loads, from a slow supply ramp and a power-down release

* SUPPLIES
vdda vdda 0 pwl(0 0 200u {vdd})
vssa vssa 0 0
vmid mid 0 {vdd/2}
* the reference alone draws through vref
vref vdda vddref 0

* POWER-DOWN PULSE
vpd pdsource 0 pwl(0 0 300u 0 300.001u {vdd} 320u {vdd} 320.001u 0)
rpd pdsource pd 1k

* REFERENCE
xbias vddref vssa pd vbn vbp frostamp_bias

* NEXT STAGES
* op-amp in unity gain at 0.9 V with the 2 pF load, fast wake with pre held low
vinp inps 0 0.9
rinp inps inp 1k
xamp vdda vssa inp out out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
vpre pre 0 0
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake

* IREF COPY
xcopy drain vbn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense mid drain 0

* Gear integration, because trapezoidal ringing on the clamped vbn shows as a false copy current.
.options method=gear

.control
set num_threads=1
save i(vsense) i(vref) v(vbn) v(vbp) v(pd)
tran 10n 370u 0 20n

* RAMP START AND POWER-DOWN
meas tran iref_ramp find i(vsense) at=290u
meas tran ipd avg i(vref) from=310u to=320u

* RESTART AFTER THE RELEASE AT 320 US
* The settled copy current is the larger of the values before power-down and 50 us after the release,
* so that a reference stuck in either place still gives a target. A restart that never reaches 90%
* reads as the full 50 us.
meas tran iref find i(vsense) at=325u
meas tran iref_end find i(vsense) at=370u
let settled = iref_ramp
if iref_end > iref_ramp
  let settled = iref_end
end
let target = 0.9*settled
let t90 = 370u
meas tran t90 when i(vsense)=$&target rise=1 td=320.001u
let iref_ramp_ua = iref_ramp*1e6
let iref_ua = iref*1e6
let restart_ns = (t90 - 320u)*1e9
let ref_pd_na = ipd*1e9
print iref_ramp_ua iref_ua restart_ns ref_pd_na
.endc

.end
