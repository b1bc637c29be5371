# Timing repair after the tree

# Read the constraints again with the tree built, so port delays count from the mean clock arrival.
set ::clock_tree_built 1
source $::env(LANE_CTRL_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
