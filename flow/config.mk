FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ditan_sequencer
export DESIGN_NICKNAME = ditan_sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ditan_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/ditan_sequencer.sdc

export CORE_UTILIZATION = 40

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPAIR AFTER THE CLOCK TREE
# The clock-tree stage drops SDC_FILE, so the constraints come back under a name of our own.
export BUDGET_SDC = $(FLOW_DIR)/ditan_sequencer.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
