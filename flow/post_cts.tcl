# Timing repair after the clock tree

# Read the constraint again, so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
