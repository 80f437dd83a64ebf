# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

# The SDC sets its loads after cts.tcl's estimate, which would otherwise time them wrongly.
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
