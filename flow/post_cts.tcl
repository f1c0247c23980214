# ==============================================================================
# post_cts.tcl      timing repair against the built clock tree
# ==============================================================================

# The input budgets move onto the tree's mean arrival once it exists, so the
# constraints are read again before repair. SDC_FILE is unset at this step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
