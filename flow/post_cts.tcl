# Port budgets from the built tree, then the repair that the flow skipped

set ::clock_tree_built 1
source $::env(AUCBIDI_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
