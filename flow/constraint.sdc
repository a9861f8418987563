# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the channel logic
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# 13.56 MHz. The flow hands ABC the word after the first period option in this
# file, comments included, so the clock comes first with a literal number.
create_clock -name CLK -period 73.746 [get_ports CLK]
set half_period 36.873
set edge        2.0

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set soc_inputs   [get_ports {STATE3 STATE2 STATE1 STATE0 RANGE CODE* TRIM_LO* TRIM_HI*}]
set reset_input  [get_ports RST_N]
set drop_input   [get_ports DROP]

set_input_transition $edge [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Before the tree this is plain '-clock CLK'. Once the tree is built it adds
# the register nearest the mean clock arrival as the reference pin.
set outside [at_mean_arrival CLK]

# The SoC moves the state bus, CODE, RANGE and the trim pins anywhere from the
# rising edge to the end of the 2 ns edge after the falling one.
set_input_delay {*}$outside -min 0.0                          $soc_inputs
set_input_delay {*}$outside -max [expr {$half_period + $edge}] $soc_inputs

# DROP follows the comparator's 20 ns decision after the rising edge and is
# taken by a falling-edge register, so its budget is the first half period.
set_input_delay {*}$outside -min 0.0  $drop_input
set_input_delay {*}$outside -max 22.0 $drop_input

# RST_N is released on a falling edge, so recovery to the rising-edge
# registers is half a period and to the DROP register a whole one.
set_input_delay {*}$outside -clock_fall -min 0.0   $reset_input
set_input_delay {*}$outside -clock_fall -max $edge $reset_input

# Outputs
set_output_delay {*}$outside -min 0.0  [all_outputs]
set_output_delay {*}$outside -max 10.0 [all_outputs]
