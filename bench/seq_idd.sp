frostamp seq_idd: the sequencer's supply current with its clock running at 50 MHz
.include "$ROOT/design/frostamp_seq.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* Asleep with the clock left running from 0.3 to 0.8 us, then a wake at 0.805 us. pd falls at
* the third edge after it, and the count is averaged from 0.9 to 1.2 us, before ready rises.

.param tclk=20n tedge=0.2n

* SUPPLIES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vlogic vlogic 0 {vdd}

* CONTROLLER, ON ITS OWN SUPPLY
Vclk clk_in 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst rst_in 0 PWL(0 0 50n 0 {50n+tedge} {vdd})
Vwake wake_in 0 PWL(0 0 0.805u 0 {0.805u+tedge} {vdd})
xbuf_clk clk_in vssa vssa vlogic vlogic clk sky130_fd_sc_hd__buf_2
xbuf_rst rst_in vssa vssa vlogic vlogic rst_n sky130_fd_sc_hd__buf_2
xbuf_wake wake_in vssa vssa vlogic vlogic wake sky130_fd_sc_hd__buf_2

* SEQUENCER, OUTPUTS INTO THE STAGE'S BUFFERS
xseq clk rst_n wake pd pre ready vdda vssa frostamp_seq
xbuf_pd pd vssa vssa vlogic vlogic pd_out sky130_fd_sc_hd__buf_2
xbuf_pre pre vssa vssa vlogic vlogic pre_out sky130_fd_sc_hd__buf_2
xbuf_ready ready vssa vssa vlogic vlogic ready_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save i(vdda)
tran 0.1n 1.25u 0 0.5n
meas tran asleep_supply avg i(vdda) from=0.3u to=0.8u
meas tran count_supply avg i(vdda) from=0.9u to=1.2u
let clock_asleep_ua = -asleep_supply*1e6
let clock_count_ua = -count_supply*1e6
print clock_asleep_ua
print clock_count_ua
.endc
.end
