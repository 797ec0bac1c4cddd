# PORT BUDGETS AFTER THE TREE
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# TIMING REPAIR
repair_timing_helper
detailed_placement
