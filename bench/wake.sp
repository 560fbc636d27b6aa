frostamp wake: power-down release to a settled 1.3 V output, sequenced by frostamp_seq
.include "$ROOT/design/frostamp.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* TIMING
* The controller wakes the stage at twake0, and puts it to sleep at tsleep1 and tsleep2. Each
* sleep ends with a wake at twake1 and twake2, whose conversion and one normally clocked
* conversion after it are measured. The clock runs only around wake's edges, as in a chip.
.param twake0=100n tsleep1=3u twake1=13u tsleep2=23u twake2=33u
.param tclk=20n tedge=0.5n tlead=100n tlag=200n
.param tdrift_on=1u tdrift_off=9u
.param drift_low=0 drift_high={vdd}

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Vin vins 0 1.0
Rin vins vin 1k

* CONTROLLER
Vclk clk_free 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vclken clken 0 PWL(0 {vdd}
+ {tsleep1+tlag} {vdd} {tsleep1+tlag+1n} 0 {twake1-tlead} 0 {twake1-tlead+1n} {vdd}
+ {tsleep2+tlag} {vdd} {tsleep2+tlag+1n} 0 {twake2-tlead} 0 {twake2-tlead+1n} {vdd})
Vrst rst_n 0 PWL(0 0 50n 0 {50n+tedge} {vdd})
Vwake wake 0 PWL(0 0 {twake0} 0 {twake0+tedge} {vdd}
+ {tsleep1} {vdd} {tsleep1+tedge} 0 {twake1} 0 {twake1+tedge} {vdd}
+ {tsleep2} {vdd} {tsleep2+tedge} 0 {twake2} 0 {twake2+tedge} {vdd})

* SEQUENCER AND PHASE GENERATOR IN ICARUS
* The .vvp is compiled from the RTL by the control section before the run.
abridge_in [clk_free clken rst_n wake] [clk_free_d clken_d rst_n_d wake_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclkgate [clk_free_d clken_d] clk_d clock_gate
.model clock_gate d_and rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d wake_d] [pd_d pre_d ready_d phi1e_d phi1_d phi2_d] wake_logic
.model wake_logic d_cosim simulation="ivlng" sim_args=["wake_logic.vvp"] delay=0.1n
abridge_out [pd_d pre_d ready_d phi1e_d phi1_d phi2_d] [pd_in pre_in ready_in phi1e_in phi1_in phi2_in] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* LOGIC DRIVERS
xbuf_phi1e phi1e_in vssa vssa vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1_in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf_phi2 phi2_in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf_pd pd_in vssa vssa vdda vdda pd sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vssa vssa vdda vdda pre sky130_fd_sc_hd__buf_2
xbuf_ready ready_in vssa vssa vdda vdda ready sky130_fd_sc_hd__buf_2

* DRIFT DURING POWER-DOWN
* Out and sum float in power-down and leak towards a rail over a long sleep. A bench-only switch
* pulls out to vssa in the first sleep and to vdda in the second, and lets go 1 us before the wake.
Vdriftn driftn 0 PWL(0 {drift_low} {tsleep2} {drift_low} {tsleep2+1n} {drift_high})
Vdriftctl driftctl 0 PWL(0 0
+ {tsleep1+tdrift_on} 0 {tsleep1+tdrift_on+1n} 1 {tsleep1+tdrift_off} 1 {tsleep1+tdrift_off+1n} 0
+ {tsleep2+tdrift_on} 0 {tsleep2+tdrift_on+1n} 1 {tsleep2+tdrift_off} 1 {tsleep2+tdrift_off+1n} 0)
Sdrift out driftn driftctl 0 benchswitch
.model benchswitch sw vt=0.5 vh=0 ron=1k roff=1e12

* STAGE AND NEXT-STAGE LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell iverilog -g2012 -o wake_logic.vvp $ROOT/rtl/frostamp_seq.sv $ROOT/bench/wake_logic.sv
save v(out) v(pd) v(pre) v(ready) v(phi2) v(phi1e) v(xdut.sum)

* three wakes, two of them measured; one run, since an Icarus run can't be restarted
tran 0.2n 42.9u 0 2n
wrdata wake.txt v(out) v(pd) v(pre) v(ready) v(phi2) v(phi1e) v(xdut.sum)
.endc
.end
