# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
