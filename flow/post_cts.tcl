# Timing repair after the clock tree

source $::env(FLOW_DESIGN_DIR)/padding.tcl

# Count port budgets from the built tree
set ::clock_tree_built 1
source $::env(FLOW_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
