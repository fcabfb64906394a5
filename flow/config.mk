# -----------------------------------------------------------------------------
# config.mk    ORFS design configuration of khoris_ctrl
# -----------------------------------------------------------------------------

export DESIGN_NAME     = khoris_ctrl
export DESIGN_NICKNAME = khoris_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- Sources -----------------------------------------------------------------

export VERILOG_FILES      = $(ROOT_DIR)/rtl/khoris_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/khoris_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -----------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan and placement -------------------------------------------------

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- Clock tree and repair ---------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100
