frostamp model: capacitors at sum in the amplification configuration
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* sum is driven and out and vcm are held, so the current in vcm is Cs's, the current in out
* is Cf's, and the rest of the current in sum charges sum's own parasitics.

* SUPPLIES AND NODES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vin vins 0 1.0
Rin vins vin 1k
Vcm vcm 0 0.9
Vout out 0 0.9
Vsum sum 0 dc 0.9 ac 1

* HELD PHASES, AMPLIFICATION
Vphi1e phi1e_in 0 0
Vphi1 phi1_in 0 0
Vphi2 phi2_in 0 {vdd}
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2

* SWITCHED-CAPACITOR NETWORK
xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 10 100k 10meg
wrdata capacitors.txt i(vsum) i(vcm) i(vout)
.endc
.end
