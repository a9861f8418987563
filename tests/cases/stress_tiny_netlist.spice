* ------------------------------------------------------------------------------
* stress_tiny_netlist.spice  leaf cells of the end-to-end stress bench
* ------------------------------------------------------------------------------

* kit inverter, as in the standard-cell library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_leaf dint g hg hv s
XM1 dint g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 hv hg s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
