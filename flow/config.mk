###############################################################################
# config.mk  OpenROAD flow settings for arivec_ctrl
###############################################################################
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  ?= $(abspath $(FLOW_DIR)/../rtl)

#---- design ------------------------------------------------------------------
export DESIGN_NAME          = arivec_ctrl
export DESIGN_NICKNAME      = arivec_ctrl
export PLATFORM             = ihp-sg13g2
export VERILOG_FILES        = $(RTL_DIR)/arivec_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

#---- corners -----------------------------------------------------------------
# Repair against both corners, not only the typical one.
export CORNERS              = slow fast
export HOLD_SLACK_MARGIN    = 0.1

#---- floorplan ---------------------------------------------------------------
export CORE_UTILIZATION     = 30
export PLACE_DENSITY        = 0.6

# The platform's tracks miss the cells' grid, so these follow it.
export MAKE_TRACKS          = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl

#---- ports -------------------------------------------------------------------
# Outputs through sg13g2_buf_2, the driver that the transistor benches give the level shifters
export BUFFER_PORTS_ARGS    = -inputs -outputs -buffer_cell sg13g2_buf_2

#---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100
# one buffer type: the tree is two levels deep, and characterising more takes three times the CPU
export CTS_BUF_LIST         = sg13g2_buf_4

#---- route and finish --------------------------------------------------------
# One access point a pin, for the global router too (pin_access.tcl).
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl
export DETAILED_ROUTE_ARGS  = -droute_end_iter 64 -min_access_points 1 -verbose 1
# fillers only, no decap cells
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL             = 0

# no IR-drop analysis: the block is supplied from the macro's own grid
export PWR_NETS_VOLTAGES    =
export GND_NETS_VOLTAGES    =
