frostamp_bias reference current into a 5/1 copy at 0.9 V after a supply ramp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES
vdda vdda 0 pwl(0 0 50u {vdd})
vssa vssa 0 0
vpd pd_in 0 0
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2

* REFERENCE
xbias vdda vssa pd vbn vbp frostamp_bias

* IREF COPY
xcopy drain vbn vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense sink drain 0
vsink sink 0 0.9

.control
save i(vsense)
tran 10n 100u 0 50n
meas tran iref avg i(vsense) from=90u to=100u
let iref_ua = iref*1e6
print iref_ua
.endc

.end
