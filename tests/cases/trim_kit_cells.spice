* ------------------------------------------------------------------------------
* trim_kit_cells.spice  behavioural stand-ins of the kit cells for trim tests
* ------------------------------------------------------------------------------
* Same pins as the kit's cells. Each output switches through 1 kohm into 10 fF.

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPWR VPB X
bx XI VGND v = v(VPWR) * (v(A) > v(VPWR) / 2)
rx XI X 1k
cx X VGND 10f
.ends sky130_fd_sc_hd__buf_1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPWR VPB Y
by YI VGND v = v(VPWR) * (v(A) < v(VPWR) / 2)
ry YI Y 1k
cy Y VGND 10f
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPWR VPB X
bx XI VGND v = v(VPWR) * (v(A) > v(VPWR) / 2)
rx XI X 1k
cx X VGND 10f
.ends sky130_fd_sc_hd__clkbuf_4
