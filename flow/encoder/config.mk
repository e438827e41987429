# ============================================================================
# config.mk : ORFS design configuration of the encoder
# ============================================================================

ENCODER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(ENCODER_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = lovaq_encoder
export DESIGN_NICKNAME    = lovaq_encoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/lovaq_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ENCODER_DIR)/constraint.sdc

# Repair at both library corners, not the typical view alone
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The stock grid's TopMetal1 ring and straps need a core about 54 um wide, so
# the core is set by size, not by utilisation, and is mostly empty.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(ENCODER_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(ENCODER_DIR)/fastroute.tcl

# Fillers without decap cells go in before detailed routing, so that the
# router sees them, not after it as in the stock order.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ENCODER_DIR)/fill.tcl
