# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for the self-test
# ----------------------------------------------------------------------------

export DESIGN_NAME     = acacia_bist
export DESIGN_NICKNAME = acacia_bist
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export VERILOG_FILES = $(FLOW_DIR)../rtl/acacia_bist.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Floorplan
# ============================================================================

# The platform's power ring needs a core of about 100 um and a margin of
# 20 um inside the die, far more than the logic itself.
export DIE_AREA       = 0 0 150 150
export CORE_AREA      = 22.5 22.5 127.5 127.5
export PLACE_DENSITY  = 0.60

# The ports meet the pin multiplexer a few micrometres away inside the macro,
# so they get no port buffers, which would only add leakage in standby.
export DONT_BUFFER_PORTS = 1

# ============================================================================
# Timing corners
# ============================================================================

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ============================================================================
# Clock tree
# ============================================================================

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ============================================================================
# Routing
# ============================================================================

# The platform's tracks miss the cells' grid, so every routing layer gets
# the cells' own pitches.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ============================================================================
# Reports
# ============================================================================

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
