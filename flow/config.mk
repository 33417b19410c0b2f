# Trim register through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both library corners, the platform's SLOW_LIB_FILES (1.08 V,
# 125 C) and FAST_LIB_FILES (1.32 V, -40 C), which flow/sta.tcl reads too. The
# margins cover the step from the flow's own parasitics to the final extraction.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# A 40 um core is too narrow for the stock grid's TopMetal straps (PDN-0185)
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# The library's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
