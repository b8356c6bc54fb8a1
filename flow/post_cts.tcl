# Timing repair after the tree, with the tree's own latencies. The flow has dropped SDC_FILE by
# this step, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(ADC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
