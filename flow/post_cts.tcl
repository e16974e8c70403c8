# port budgets move to the mean clock arrival once the tree exists, so the constraints are read again
set ::clock_tree_built 1
source $::env(KEYRAM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
