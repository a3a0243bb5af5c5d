# Port budgets count from the built tree, so the SDC is read again
set ::clock_tree_built 1
source $::env(SIKA_CAL_SDC)
repair_timing_helper
detailed_placement
