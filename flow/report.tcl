# ------------------------------------------------------------------------------
# report.tcl  final slack at both corners with the derate
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $::env(LOGIC_FINAL_ODB)
read_spef $::env(LOGIC_FINAL_SPEF)

set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)

# Constraint check
# An unclocked register or a port without a budget would leave part of the
# design out of the slack, so every such line counts as an issue.
sta::with_output_to_variable issues { check_setup -verbose }
puts $issues
puts "constraint_issues [llength [regexp -all -inline -line {^\S.*$} $issues]]"

# Slack
foreach corner {slow fast} {
  foreach side {max min} {
    puts "slack $corner $side [format %.4f [sta::worst_slack -corner $corner -$side]]"
  }
}

# Worst paths
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 4
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 4
report_checks -path_delay max -corner fast -digits 4
report_checks -path_delay min -corner slow -digits 4
