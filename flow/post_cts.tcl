# After the clock tree is built: read the SDC again so that port budgets count from the built
# tree's mean arrival, then repair timing at both corners and legalise.
set ::clock_tree_built 1
source $::env(SERLUME_SDC)
repair_timing_helper
detailed_placement
