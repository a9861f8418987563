* ------------------------------------------------------------------------------
* stress_two_level.spice  two-level netlist for the stress scan tests
* ------------------------------------------------------------------------------

* kit inverter, as in the standard-cell library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.SUBCKT Leaf drv gate out vlo vhi
XM1 out gate src vlo sky130_fd_pr__nfet_01v8 W = 1 L = 0.15 $ gate-bulk target
XM2 out drv vhi vhi
+ sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ; joined line
Mhv1 hvd drv src vlo sky130_fd_pr__nfet_g5v0d10v5 w={2*0.5} l=0.5
Xcap out vlo sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinv drv vlo vlo vhi vhi inv_out sky130_fd_sc_hd__inv_1
.ENDS Leaf

.subckt chan in bias vdd vss
xhva0 in bias o1 vss vdd leaf
xhva1 in bias o2 vmid vdd leaf
Xhv2 o1 in vdd vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rmid vmid vss 10k
.ends chan
