# Timing repair once the tree is built, with propagated clocks

set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)
repair_timing_helper
detailed_placement
