FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kosdip_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/kosdip_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/kosdip_seq.sdc

# one thread, so that CI's CPU time stays small
export NUM_CORES = 1

# both corners repaired, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# clock tree
# the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler
# Every free site is filled before detailed routing, decap cells first, so that the router
# sees the decap cells' Metal1. They carry most of the core's Activ, GatPoly and Metal1
# density. The stock filler step after routing then finds no gap.
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/filler.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill is the kit's KLayout filler, run by flow.py on the final GDS
export USE_FILL = 0
