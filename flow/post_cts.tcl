# After the clock tree: read the constraints again with the tree built (so
# that the clock is propagated), then repair setup and hold at both corners
# and legalise what the repair moved.
set ::clock_tree_built 1
source $::env(TRIM_REG_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
