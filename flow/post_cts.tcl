# output budgets follow the built tree: read the constraints again, then repair
set ::clock_tree_built 1
source $::env(CDR_SDC)

source $::env(CDR_FLOW_DIR)/tie_padding.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
