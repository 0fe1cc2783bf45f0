# ORFS design configuration for binmod_sinc3 on ihp-sg13g2

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = binmod_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_INPUTS)/../../rtl/binmod_sinc3.sv)
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners. The kit also has 1.35 V and 1.65 V views, which
# lie outside our 1.08 to 1.32 V supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# IHP Liberty allows a fanout of 8, clock buffers included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so we lay them on it (0.48 by
# 0.42) and give global routing a layer adjustment of 0.3.
export MAKE_TRACKS = $(FLOW_INPUTS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Fillers without decap cells, placed ahead of detailed routing so that the
# router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_INPUTS)/fill.tcl
