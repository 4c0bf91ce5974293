CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = winc_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(CTRL_FLOW)/../rtl/winc_ctrl.sv)
export SDC_FILE           = $(CTRL_FLOW)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die, because the grid stops at PDN-0185 on a core sized by utilisation.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
