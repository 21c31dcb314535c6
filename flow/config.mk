# cal_sar on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Name the design and read it with slang
export DESIGN_NAME        = cal_sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Time both ends of VDD_LOGIC (1.08 V at 125 C, 1.32 V at -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Fix the die on the site grid
# The platform's power ring and TopMetal stripes need a core of about 100 um, far more than
# utilization would give this block of about 1,500 um2 of cells.
export DIE_AREA      = 0 0 140.16 138.6
export CORE_AREA     = 20.16 20.16 120.0 118.44
export PLACE_DENSITY = 0.3

# Put the routing tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep the clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing with a margin at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill without decap cells, whose Metal1 shapes can short the routes
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Seed detailed routing
export OR_SEED = 7
