frostamp settle: three conversions, 0.5 V, 1.3 V, 0.5 V
.include "$ROOT/design/frostamp.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* TIMING
.param tsamp=3u tamp=4u treset=1u tgap=5n tedge=0.5n
.param tper={tamp+treset}
.param tstep1={tsamp+tper-0.5u} tstep2={tsamp+2*tper-0.5u}

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vin vins 0 PWL(0 0.8 {tstep1} 0.8 {tstep1+1n} 1.0 {tstep2} 1.0 {tstep2+1n} 0.8)
Rin vins vin 1k

* PHASES
Vphi1e phi1e_in 0 PULSE({vdd} 0 {tsamp} {tedge} {tedge} {tamp+4*tgap} {tper})
Vphi1 phi1_in 0 PULSE({vdd} 0 {tsamp+tgap} {tedge} {tedge} {tamp+2*tgap} {tper})
Vphi2 phi2_in 0 PULSE(0 {vdd} {tsamp+2*tgap} {tedge} {tedge} {tamp} {tper})
Vpd pd_in 0 0
Vpre pre_in 0 0

* LOGIC DRIVERS
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2

* STAGE AND NEXT-STAGE LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
save v(out) v(vin) v(vcm) v(phi1e) v(phi2)
* three conversions and 60 ns past the last
tran 0.2n 17.06u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(vin) v(vcm) v(phi1e) v(phi2)
.endc
.end
