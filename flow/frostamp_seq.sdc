current_design frostamp_seq

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The readout's buf_2 drives every input, and every output drives a buf_2 at frostamp's edge
# through a route of some tens of um.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {pd pre ready}]

# ASYNCHRONOUS INPUTS
# wake only reaches the synchroniser's first stage. rst_n is released with no fixed relation to
# clk, which is harmless here because on the first edge after release every register but that
# stage keeps its reset value. Both inputs keep a bound on their delay, and their hold and removal
# checks are waived.
set async_inputs [get_ports {wake rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# pd and pre set analog switches, and ready is sampled by the readout's phase generator on the
# same clock, so half a period is left to the receiving logic.
set_output_delay -max 10 -clock clk [get_ports {pd pre ready}]
set_output_delay -min 0 -clock clk [get_ports {pd pre ready}]
