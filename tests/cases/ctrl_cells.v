// ------------------------------------------------------------------------------
// ctrl_cells.v  small mapped netlist with a known SPICE form
// ------------------------------------------------------------------------------

/* escaped names, a bus and an assign, as Yosys writes them */

module tiny(CLK, RST_N, A, B, Y, Q);
  wire _0_;
  wire _1_;
  wire [1:0] state;
  wire \flag.last ;
  wire \state_1 ;
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output Q;
  wire Q;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A),
    .B(B),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(CLK),
    .D(_0_),
    .Q(state[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(state[0]),
    .Y(\flag.last )
  );
  sky130_fd_sc_hd__dfrtp_1 _5_ (
    .CLK(CLK),
    .D(\flag.last ),
    .Q(state[1]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__buf_1 _6_ (
    .A(state[1]),
    .X(_1_)
  );
  sky130_fd_sc_hd__inv_1 _7_ (
    .A(state[1]),
    .Y(Y)
  );
  sky130_fd_sc_hd__inv_1 _8_ (
    .A(A),
    .Y(\state_1 )
  );
  assign Q = _1_;
endmodule
