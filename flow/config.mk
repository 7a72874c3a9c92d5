# ridge_counter in the kit's stock OpenROAD-flow-scripts, platform ihp-sg13g2:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<work folder>
# (flow/run_counter_flow.sh does this in a work folder and reads the figures.)
COUNTER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ridge_counter
export DESIGN_NICKNAME = ridge_counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_FLOW)../rtl/ridge_counter.sv
export SDC_FILE      = $(COUNTER_FLOW)ridge_counter.sdc

# The stock flow repairs one corner unless given both: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold past zero, so the derated routed design keeps some margin.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# About 60 cells: a small core, with room inside the kit's TopMetal power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The kit's Liberty allows a fanout of 8, the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1-Metal5.
export MAKE_TRACKS   = $(COUNTER_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW)fastroute.tcl

# Fillers without decap cells, placed before detailed routing (the kit's decaps break its rules).
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(COUNTER_FLOW)fill_before_route.tcl

export NUM_CORES ?= 2
