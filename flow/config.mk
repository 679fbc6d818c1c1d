# ==============================================================================
# config.mk  ORFS design configuration of the phase logic
# ==============================================================================

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FLOW_PROJECT    := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME     = lpf_phases
export DESIGN_NICKNAME = lpf_phases
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/lpf_phases.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# ---- Timing corners ----------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan ---------------------------------------------------------------
# The TopMetal ring needs the platform's 17.5 um margin, so the die is far
# larger than the 48 cells.
export DIE_AREA      = 0 0 130 130
export CORE_AREA     = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.35

# ---- Clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Routing -----------------------------------------------------------------
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# ---- Finish ------------------------------------------------------------------
# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
