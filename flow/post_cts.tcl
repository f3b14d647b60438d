# After the clock tree (POST_CTS_TCL in flow/config.mk, with SKIP_CTS_REPAIR_TIMING = 1):
# the SDC read again with the tree built, so that the clock is propagated and the port
# budgets count from it, then the flow's own timing repair and a legal placement.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
