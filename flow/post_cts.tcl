# ----------------------------------------------------------------------------
# post_cts.tcl   timing repair against the built clock tree
# ----------------------------------------------------------------------------
# The port budgets count from the mean clock arrival, so the SDC is read
# again once the tree exists.
set ::clock_tree_built 1
source $::env(TB_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
