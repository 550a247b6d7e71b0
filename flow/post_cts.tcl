# read the constraints again on the built tree, then repair setup and hold at
# both corners
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
