# =============================================================================
# post_cts.tcl          timing repair once the clock tree is built
# =============================================================================

# The flow has unset SDC_FILE by now, so the SDC comes under a name of its own.
# Read again after the tree, it propagates the clocks.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
