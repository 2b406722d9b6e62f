# ==============================================================================
# config.mk                ORFS settings for arnica_logic
# ==============================================================================

FLOW_DIR    := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
KIT_LIB_DIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = arnica_logic
export DESIGN_NICKNAME    = arnica_logic
export PLATFORM           = ihp-sg13g2

# loop_cosim.sv is the d_cosim shell for ngspice and is left out
export VERILOG_FILES      = $(filter-out %/loop_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
# The platform's copies are an older revision than the kit's, so every view is
# taken from the kit.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A sparse core keeps detailed routing short. A density of 0.30 took longer.
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.40
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Repair aims past zero, because the final extraction differs from the
# estimate that the flow repairs on.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.15

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# decap cells are left out of the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
