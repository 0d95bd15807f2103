# =============================================================================
# config.mk  ORFS design configuration of range_ctrl
# =============================================================================

FLOW_SOURCE   := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT  := $(abspath $(FLOW_SOURCE)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = range_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/range_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Work folders
# -----------------------------------------------------------------------------

export WORK_HOME = $(PROJECT_ROOT)/build/flow

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

LIB_DIR = $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

# The stock grid's TopMetal straps need a core about 55 um wide, so the
# utilisation is low for so few cells.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# Tracks on the cells' own grid, 0.48 in x and 0.42 in y, cut routing time.
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------

# Liberty limits fanout to 8, and the tree builder obeys it only if told.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
