# Post-CTS timing repair
# Read the SDC again so that port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(SERLUME_SDC)
repair_timing_helper
detailed_placement
