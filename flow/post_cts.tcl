# Timing repair after the clock tree

# read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(NARIF_SDC)
estimate_parasitics -placement

# repair at both corners and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
