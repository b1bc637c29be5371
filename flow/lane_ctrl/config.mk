# Lane control on the kit's stock flow

LANE_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(LANE_CTRL_DIR)/../..)

export DESIGN_NAME = lane_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lane_ctrl.sv
export SDC_FILE = $(LANE_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time the tree is built, so the post-tree step reads it under this name.
export LANE_CTRL_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(LANE_CTRL_DIR)/io.tcl

# Tracks on the cell grid, which the platform's Metal2 and Metal4 tracks miss
export MAKE_TRACKS = $(LANE_CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LANE_CTRL_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Timing repair after the tree, against port budgets counted from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LANE_CTRL_DIR)/post_cts.tcl

# Count of unrouted nets, for the flow bench
export POST_DETAIL_ROUTE_TCL = $(LANE_CTRL_DIR)/route_check.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
