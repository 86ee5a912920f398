# PORT BUDGETS ON THE TREE
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
