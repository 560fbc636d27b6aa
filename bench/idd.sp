frostamp idd: active and power-down supply current, from a transient
.include "$ROOT/design/frostamp.spice"
.include "$ROOT/design/frostamp_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* Three normally clocked conversions, then power-down with pd and pre high together, as in
* the wake sequence, beside the sequencer's cells asleep. Active current is averaged over the
* last two whole clock cycles, and power-down current over 10 us from 10 us after entry.

* TIMING
.param tsamp=3u tamp=4u treset=1u tgap=5n tedge=0.5n
.param tper={tamp+treset}
.param tentry=18.5u

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vin vins 0 PWL(0 0.8 {tsamp+tper-0.5u} 0.8 {tsamp+tper-0.5u+1n} 1.0)
Rin vins vin 1k

* PHASES, THREE CONVERSIONS
Vphi1e phi1e_in 0 PULSE({vdd} 0 {tsamp} {tedge} {tedge} {tamp+4*tgap} {tper} 3)
Vphi1 phi1_in 0 PULSE({vdd} 0 {tsamp+tgap} {tedge} {tedge} {tamp+2*tgap} {tper} 3)
Vphi2 phi2_in 0 PULSE(0 {vdd} {tsamp+2*tgap} {tedge} {tedge} {tamp} {tper} 3)

* POWER-DOWN ENTRY, PD AND PRE TOGETHER
Vpd pd_in 0 PWL(0 0 {tentry} 0 {tentry+1n} {vdd})
Vpre pre_in 0 PWL(0 0 {tentry} 0 {tentry+1n} {vdd})

* LOGIC DRIVERS
* The buffers have a supply of their own, so that i(vdda) is the stage's current alone.
Vlogic vlogic 0 {vdd}
xbuf_phi1e phi1e_in vssa vssa vlogic vlogic phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vlogic vlogic phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vlogic vlogic phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vlogic vlogic pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vlogic vlogic pre sky130_fd_sc_hd__buf_2

* SEQUENCER, ASLEEP WITH ITS CLOCK STOPPED
* Its cells sit on vdda, so that both currents include their leakage. It is reset once, and its
* clock and wake are then held low, as in power-down.
Vseq_rst seq_rst_in 0 PWL(0 0 100n 0 {100n+tedge} {vdd})
xbuf_seq_clk vssa vssa vssa vlogic vlogic seq_clk sky130_fd_sc_hd__buf_2
xbuf_seq_rst seq_rst_in vssa vssa vlogic vlogic seq_rst_n sky130_fd_sc_hd__buf_2
xbuf_seq_wake vssa vssa vssa vlogic vlogic seq_wake sky130_fd_sc_hd__buf_2
xseq seq_clk seq_rst_n seq_wake seq_pd seq_pre seq_ready vdda vssa frostamp_seq

* STAGE AND NEXT-STAGE LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
save i(vdda)
tran 1n 38.5u 0 5n
* cycles from 8 us to 18 us; power-down window from 28.5 us to 38.5 us
meas tran active_supply avg i(vdda) from=8u to=18u
meas tran pd_supply avg i(vdda) from=28.5u to=38.5u
let active_ua = -active_supply*1e6
let pd_na = -pd_supply*1e9
print active_ua
print pd_na
.endc
.end
