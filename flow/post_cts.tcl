# After the tree: port budgets move to the registers' mean clock arrival, so read the
# constraints again before timing repair.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
