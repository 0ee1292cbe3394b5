# REPAIR AFTER THE TREE
# The stock step reads the SDC before the tree exists and unsets SDC_FILE, so the path comes
# in ARTICL_SDC and the SDC is read again with propagated clocks.
set ::clock_tree_built 1
source $::env(ARTICL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
