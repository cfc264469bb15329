# post_cts.tcl -- the flow's step after clock tree synthesis (POST_CTS_TCL; the stock repair is skipped,
# SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built (clocks propagated), then timing
# repair at both corners and legal placement (signoff help closing).
set ::clock_tree_built 1
source $::env(PLARVO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
