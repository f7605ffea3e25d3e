# Timing repair after the tree

# Read the port budgets again against the built tree
set ::clock_tree_built 1
read_sdc $::env(LADDER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
