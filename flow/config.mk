# ==============================================================================
# config.mk   OpenROAD flow settings for meadow_ctrl
# ==============================================================================

MEADOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = meadow_ctrl
export DESIGN_NICKNAME = meadow_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MEADOW_ROOT)/rtl/meadow_ctrl.sv
export SDC_FILE           = $(MEADOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Tracks on the cells' own grid, which shortens routing by about a third.
export MAKE_TRACKS   = $(MEADOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MEADOW_ROOT)/flow/fastroute.tcl

# Decap cells are kept out of the fill, which then stays clean in routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export NUM_CORES = 2
