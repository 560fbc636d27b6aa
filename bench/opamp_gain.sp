frostamp opamp_gain: open-loop DC gain of the op-amp into the 2 pF load
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES AND BIAS
* 10 uA into one 5/1 diode, the reference's own unit, stands in for frostamp_bias
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vpd pd_in 0 0
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
Iref vdda vbn 10u
xmref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OP-AMP AND LOAD
Vinp inp 0 dc 0.9 ac 1
xamp vdda vssa inp inn out vbn pd n1 ng frostamp_opamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* DC FEEDBACK
* Unity gain through 1 Gohm holds the output at 0.9 V for the operating point, and 1 F on inn
* puts the feedback pole near 1e-10 Hz, so the loop is open at the 1 Hz of the measurement.
Rfb out inn 1G noisy=0
Cfb inn vssa 1

.control
set num_threads=1
op
let out_v = v(out)
let n1_v = v(n1)
let ng_v = v(ng)
let idd_ua = -i(vdda)*1e6
print out_v n1_v ng_v idd_ua
ac lin 1 1 1
let dc_gain_db = db(v(out)/(v(inp) - v(inn)))
* a gain taken far from the intended operating point means nothing, so none is printed
if abs(op1.out_v - 0.9) < 0.05
  print dc_gain_db
else
  echo operating point off: out is not within 50 mV of 0.9 V
end
.endc
.end
