# Calibration controller flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

# Read the sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Load the corners
# Time and repair at the slow and fast Liberty views. The typical view sits
# between them and is loaded for the 1.2 V power report.
export CORNERS = slow fast typ

# Leave hold margin
# Repair hold to 100 ps, as the flow's slack and sign-off's can differ by
# tens of picoseconds.
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Build the clock tree
# The Liberty caps fanout at 8, and the tree is held to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill the rows
# Leave out the decaps, and place the fillers before detailed routing so
# that the router's DRC count covers them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Report slack by corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
