* ------------------------------------------------------------------------------
* ctrl_cells.spice  tiny cells mapped from ctrl_cells.v
* ------------------------------------------------------------------------------
* Include the kit's sky130_fd_sc_hd.spice for the cell subcircuits.

.subckt tiny VDD VSS CLK RST_N A B Y Q
X2 A B VSS VSS VDD VDD n0 sky130_fd_sc_hd__nand2_1
X3 CLK n0 RST_N VSS VSS VDD VDD state_0 sky130_fd_sc_hd__dfrtp_1
X4 state_0 VSS VSS VDD VDD flag_last sky130_fd_sc_hd__inv_1
X5 CLK flag_last RST_N VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1
X6 state_1 VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_1
X7 state_1 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
X8 A VSS VSS VDD VDD state_1_1 sky130_fd_sc_hd__inv_1
.ends tiny
