# =============================================================================
# config.mk             sequencer design settings for the stock flow
# =============================================================================

FLOW_DIRECTORY := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT   := $(abspath $(FLOW_DIRECTORY)/..)

# Design
# The platform lists sg13g2_lgcp_1 in DONT_USE_CELLS. That keeps synthesis and
# the resizer from choosing it, but the instance in the RTL stays, and
# timing.tcl stops if the routed design has lost it.
export DESIGN_NAME            = sequencer
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE               = $(FLOW_DIRECTORY)/sequencer.sdc

# Slow and fast Liberty
export CORNERS                = slow fast

# Floorplan
# The die and the core sit on the site (0.48 um) and row (3.78 um) grid,
# and the core is wide enough for the platform's TopMetal2 straps.
export DIE_AREA               = 0 0 96.0 94.5
export CORE_AREA              = 17.76 18.9 78.24 75.6
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIRECTORY)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIRECTORY)/fastroute.tcl

# Clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIRECTORY)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# Filler without decaps
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
