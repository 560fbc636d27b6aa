frostamp model: reset network leaving each rail, in precharge and after it
.include "$ROOT/design/frostamp.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* The phases are held in reset, and out starts from a rail or from a quarter, half or three
* quarters of the supply. In the first five runs pre stays high, so the op-amp stays in its
* precharge state. In the next five pre falls tpre after pd, as the sequencer lets it, and in the
* last five 2 tpre after pd. A bench switch holds out at its level in power-down and lets go
* before pd falls, as in the wake deck. The model bench sets tpre.

* TIMING AND START LEVEL
.param tdrift_off=0.5u trelease=1u
* rail is the start level as a share of the supply, and long doubles the precharge
.param rail=0 prehold=1 long=0

* SUPPLIES AND INPUT
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vin vins 0 1.0
Rin vins vin 1k
Vcm vcms 0 0.9
Rcm vcms vcm 1k

* HELD PHASES, POWER-DOWN AND PRECHARGE
Vphi1e phi1e_in 0 {vdd}
Vphi1 phi1_in 0 {vdd}
Vphi2 phi2_in 0 0
Vpd pd_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpre pre_in 0 PWL(0 {vdd} {trelease+tpre*(1+long)} {vdd} {trelease+tpre*(1+long)+1n} {prehold*vdd})
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* RAIL HOLD
Vrail railn 0 {rail*vdd}
Vhold hold 0 PWL(0 1 {tdrift_off} 1 {tdrift_off+1n} 0)
Shold out railn hold 0 benchswitch
.model benchswitch sw vt=0.5 vh=0 ron=1k roff=1e12

* STAGE AND LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(pd) v(pre)
tran 0.1n 2.2u 0 1n
wrdata reset_rail_0.txt v(out) v(pd) v(pre)
alterparam rail=0.25
reset
tran 0.1n 2.2u 0 1n
wrdata reset_rail_25.txt v(out) v(pd) v(pre)
alterparam rail=0.5
reset
tran 0.1n 2.2u 0 1n
wrdata reset_rail_50.txt v(out) v(pd) v(pre)
alterparam rail=0.75
reset
tran 0.1n 2.2u 0 1n
wrdata reset_rail_75.txt v(out) v(pd) v(pre)
alterparam rail=1
reset
tran 0.1n 2.2u 0 1n
wrdata reset_rail_100.txt v(out) v(pd) v(pre)
alterparam prehold=0
alterparam rail=0
reset
tran 0.1n 1.8u 0 1n
wrdata reset_release_0.txt v(out) v(pd) v(pre)
alterparam rail=0.25
reset
tran 0.1n 1.8u 0 1n
wrdata reset_release_25.txt v(out) v(pd) v(pre)
alterparam rail=0.5
reset
tran 0.1n 1.8u 0 1n
wrdata reset_release_50.txt v(out) v(pd) v(pre)
alterparam rail=0.75
reset
tran 0.1n 1.8u 0 1n
wrdata reset_release_75.txt v(out) v(pd) v(pre)
alterparam rail=1
reset
tran 0.1n 1.8u 0 1n
wrdata reset_release_100.txt v(out) v(pd) v(pre)
alterparam long=1
alterparam rail=0
reset
tran 0.1n 1.8u 0 1n
wrdata reset_long_0.txt v(out) v(pd) v(pre)
alterparam rail=0.25
reset
tran 0.1n 1.8u 0 1n
wrdata reset_long_25.txt v(out) v(pd) v(pre)
alterparam rail=0.5
reset
tran 0.1n 1.8u 0 1n
wrdata reset_long_50.txt v(out) v(pd) v(pre)
alterparam rail=0.75
reset
tran 0.1n 1.8u 0 1n
wrdata reset_long_75.txt v(out) v(pd) v(pre)
alterparam rail=1
reset
tran 0.1n 1.8u 0 1n
wrdata reset_long_100.txt v(out) v(pd) v(pre)
.endc
.end
