frostamp model: stage offset, one conversion with vin at vcm
.include "$ROOT/design/frostamp.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* pd and pre fall as the sequencer lets them, the reset phase runs long enough to settle from
* power-down, and the phases then step half a cycle apart into a 4 us amplification. out at
* phi2's end, less vcm, holds the stage's offset gained up.

* TIMING
.param trelease=0.5u tpre=100n tsample=3u thalf=10n tedge=0.5n

* SUPPLIES AND INPUT
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vin vins 0 0.9
Rin vins vin 1k
Vcm vcms 0 0.9
Rcm vcms vcm 1k

* PHASES, POWER-DOWN AND PRECHARGE
Vphi1e phi1e_in 0 PWL(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
Vphi1 phi1_in 0 PWL(0 {vdd} {tsample+thalf} {vdd} {tsample+thalf+tedge} 0)
Vphi2 phi2_in 0 PWL(0 0 {tsample+2*thalf} 0 {tsample+2*thalf+tedge} {vdd})
Vpd pd_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpre pre_in 0 PWL(0 {vdd} {trelease+tpre} {vdd} {trelease+tpre+1n} 0)
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* STAGE AND LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(phi1e) v(phi2)
tran 0.1n 7.1u 0 1n
wrdata stage_offset.txt v(out) v(vcm) v(phi1e) v(phi2)
.endc
.end
