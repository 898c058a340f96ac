# ----------------------------------------------------------------------------
# post_cts.tcl: port budgets on the built tree, then repair
# ----------------------------------------------------------------------------
# The SDC is read again once the tree exists, so that the output budgets count from the
# registers' mean clock arrival. The flow's own repair after CTS is skipped for this.
set ::clock_tree_built 1
source $::env(CUPRIX_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
