FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sika_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sika_cal.sv
export SDC_FILE = $(FLOW_DIR)/sika_cal.sdc

# The SDC again after the tree, when SDC_FILE is no longer set
export SIKA_CAL_SDC = $(FLOW_DIR)/sika_cal.sdc

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
