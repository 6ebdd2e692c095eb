# post_cts.tcl (POST_CTS_TCL): timing repair once the clock tree is built. The flow runs with
# SKIP_CTS_REPAIR_TIMING = 1 and unsets SDC_FILE by now, so the SDC comes from EMILC_SDC_FILE;
# sourced with ::clock_tree_built set, it propagates the clocks and counts the port budgets from
# the mean clock arrival at the registers. Then setup and hold repair at both corners, and
# detailed placement of what the repair inserted.
set ::clock_tree_built 1
source $::env(EMILC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
