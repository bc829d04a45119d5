# ------------------------------------------------------------------------------
# config.mk : ORFS settings of the SAR on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = laksense_sar
export DESIGN_NICKNAME    = laksense_sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/laksense_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================
# The platform's own SLOW_LIB_FILES and FAST_LIB_FILES hold the kit's cells
# at 1.08 V, 125 C and at 1.32 V, -40 C.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# ==============================================================================
# Floorplan and placement
# ==============================================================================
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ==============================================================================
# Clock tree
# ==============================================================================
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ==============================================================================
# Run time
# ==============================================================================
export NUM_CORES           = 1
export SKIP_REPORT_METRICS = 1
