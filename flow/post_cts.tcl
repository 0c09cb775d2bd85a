# -----------------------------------------------------------------------------
# post_cts.tcl   port budgets from the built tree, then timing repair
# -----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(ARGYLE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
