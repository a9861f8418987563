current_design yb_logic
create_clock -name CLK -period 73.7460 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
