* ------------------------------------------------------------------------------
* stress_tiny_top.spice  top cell of the end-to-end stress bench
* ------------------------------------------------------------------------------
.subckt tiny_top g hg hv vdd
Vd dint 0 PWL(0 1.0 2u 1.0 2.5u 1.95 3u 1.0)
xleaf dint g hg hv gnd tiny_leaf
xinv g 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.ends
