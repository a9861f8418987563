// ------------------------------------------------------------------------------
// ctrl_cells_garbled.v  truncated netlist that must be rejected
// ------------------------------------------------------------------------------

module tiny(CLK, RST_N, A, B, Y, Q);
  wire _0_;
  input CLK;
  input RST_N;
  input A;
  input B;
  output Y;
  output Q;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A),
    .B(B
    .Y(_0_)
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(CLK),
