# mixcal through the kit's stock OpenROAD flow (ORFS), run by scripts/logic_flow.sh
MIXCAL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = mixcal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(MIXCAL_FLOW_DIR)/../../rtl/mixcal.sv
export SDC_FILE      = $(MIXCAL_FLOW_DIR)/constraint.sdc

# corners that the flow repairs
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY_LB_ADDON = 0.2
export TNS_END_PERCENT = 100

# The kit's Liberty allows a fanout of 8, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS   = $(MIXCAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(MIXCAL_FLOW_DIR)/fastroute.tcl

# Decap cells placed before detailed routing break it, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
