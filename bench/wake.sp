frostamp wake: power-down release to a settled 1.3 V output
.include "$ROOT/design/frostamp.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* TIMING
* Power-down is entered at tentry and released at trelease. The phases run the wake conversion
* from trelease + 700 ns and one normally clocked conversion after it.
.param tentry=3u trelease=13u tpre=200n tready=700n
.param tamp=4u treset=1u tgap=5n tedge=0.5n
.param tper={tamp+treset}
.param tdrift0=4u tdrift1=12u
.param drift=0

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vin vins 0 1.0
Rin vins vin 1k

* POWER-DOWN AND PRECHARGE
Vpd pd_in 0 PWL(0 0 {tentry} 0 {tentry+1n} {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpre pre_in 0 PWL(0 0 {tentry} 0 {tentry+1n} {vdd} {trelease+tpre} {vdd} {trelease+tpre+1n} 0)

* PHASES
Vphi1e phi1e_in 0 PULSE({vdd} 0 {trelease+tready} {tedge} {tedge} {tamp+4*tgap} {tper})
Vphi1 phi1_in 0 PULSE({vdd} 0 {trelease+tready+tgap} {tedge} {tedge} {tamp+2*tgap} {tper})
Vphi2 phi2_in 0 PULSE(0 {vdd} {trelease+tready+2*tgap} {tedge} {tedge} {tamp} {tper})

* LOGIC DRIVERS
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* DRIFT DURING POWER-DOWN
* Out and sum float in power-down and leak towards a rail over a long sleep. A bench-only switch
* pulls them to vssa (drift=0) or vdda (drift=1) and lets go 1 us before the release.
Vdrift driftn 0 {drift*vdd}
Vdriftctl driftctl 0 PWL(0 0 {tdrift0} 0 {tdrift0+1n} 1 {tdrift1} 1 {tdrift1+1n} 0)
Sdrift out driftn driftctl 0 benchswitch
.model benchswitch sw vt=0.5 vh=0 ron=1k roff=1e12

* STAGE AND NEXT-STAGE LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(pd) v(phi2)

* release at 13 us, wake conversion, reset and second conversion, 70 ns spare
tran 0.2n 22.78u 0 2n
wrdata wake_low.txt v(out) v(pd) v(phi2)

alterparam drift=1
reset
tran 0.2n 22.78u 0 2n
wrdata wake_high.txt v(out) v(pd) v(phi2)
.endc
.end
