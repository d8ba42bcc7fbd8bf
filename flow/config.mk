# sequencer: ORFS sky130hd configuration (run through flow/run.sh)
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design: read through yosys-slang (SystemVerilog)
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export SEQ_SDC            = $(FLOW_DIR)/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# corners: the slowest Liberty at the column's 1.6 V logic supply, and the fastest at 1.95 V
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: about 70 cells
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# repair: hold with margin at both corners; the tree's repair after the SDC is read again
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# one thread
export NUM_CORES = 1
