SEQ_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = frostamp_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(SEQ_FLOW_DIR)../rtl/frostamp_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)frostamp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs both corners, which are the ones signoff's sky130hd kit times. The slow one
# (1.60 V, 100 C) lies beyond the stage's range, and the fast one (1.95 V, -40 C) is the kit's
# fastest, 30 mV under the stage's 1.98 V.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.5

# The port buffers drive the routes to frostamp, so they are the readout's own buf_2 rather
# than the smallest buffer the resizer would pick, a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

export NUM_CORES ?= 2
