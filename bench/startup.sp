frostamp_bias start-up into its real loads, from a slow supply ramp and a power-down release
.include "$ROOT/bench/routes.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES
vdda vdda 0 pwl(0 0 200u {vdd})
vssa vssa 0 0
vmid mid 0 {vdd/2}
* the reference alone draws through vref
vref vdda vddref 0

* POWER-DOWN PULSE
vpd pd_in 0 pwl(0 0 300u 0 300.001u {vdd} 320u {vdd} 320.001u 0)
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2

* REFERENCE
xbias vddref vssa pd vbn vbp frostamp_bias

* NEXT STAGES
* op-amp in unity gain at 0.9 V with the 2 pF load, fast wake with pre held low
vinp inps 0 0.9
rinp inps inp 1k
xamp vdda vssa inp out out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* the inverting input is out here, so the sum route lands on it
xroutes vssa out vbn vbp out n1 ng frostamp_routes
vpre pre 0 0
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake

* IREF COPY
xcopy drain vbn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense mid drain 0

* Gear integration, because trapezoidal ringing on the clamped vbn shows as a false copy current.
.options method=gear

.control
set num_threads=1
save i(vsense) i(vref)
tran 10n 370u 0 20n

* AFTER THE RAMP
meas tran iref_ramp find i(vsense) at=290u
meas tran ref_supply avg i(vref) from=280u to=300u

* POWER-DOWN, FROM 10 US AFTER ENTRY
meas tran ref_pd avg i(vref) from=310u to=320u

* RESTART AFTER THE RELEASE AT 320 US
* The settled copy current is the larger of the values before power-down and 50 us after the
* release, so a reference stuck in either place still gives a target. A restart that never
* reaches 90% reads as the whole 50 us.
meas tran iref_5us find i(vsense) at=325u
meas tran iref_50us find i(vsense) at=370u
let settled = iref_ramp
if iref_50us > iref_ramp
  let settled = iref_50us
end
let target = 0.9*settled
let t90 = 370u
meas tran t90 when i(vsense)=$&target rise=1 td=320.001u

* RESULTS
let iref_ramp_ua = iref_ramp*1e6
let iref_ua = iref_5us*1e6
let restart_ns = (t90 - 320u)*1e9
let ref_supply_ua = ref_supply*1e6
let ref_pd_na = ref_pd*1e9
print iref_ramp_ua iref_ua restart_ns ref_supply_ua ref_pd_na
.endc

.end
