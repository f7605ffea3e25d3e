# Range-select logic in the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ladder_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ladder_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair corners
# The kit has no ss view at 1.62 V and no ff view at 1.98 V. The flow repairs at ss, 1.60 V and ff,
# 1.95 V, both at -40 C, the temperature nearer 0 C. flow.py times both temperature views of each.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets after the tree
# The port budgets refer to the registers' mean clock arrival, which exists only once the tree is
# built, so timing is repaired after the SDC is read again (post_cts.tcl), not inside CTS. The flow
# unsets SDC_FILE before that step, so the path goes in under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LADDER_SDC = $(SDC_FILE)
