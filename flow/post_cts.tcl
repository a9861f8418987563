# ------------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ------------------------------------------------------------------------------

# SDC_FILE is erased before this stage, so the flow passes the path as LOGIC_SDC_FILE.
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
