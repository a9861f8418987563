// ------------------------------------------------------------------------------
// yb_ctrl_cosim.sv  yb_ctrl packed into two vectors for d_cosim
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's ivlng bridge maps one input vector and one output vector, each MSB
// first. G0 and G1 leave inverted, because d_cosim holds every output at 0 until
// the first event and both are 1 in REST.
module yb_ctrl_cosim (
  input  logic [13:0] pins_in,
  output logic [29:0] pins_out
);

  logic G0, G1, S0, S1, A0, A1, F0, F1, RDIV, ENL, ENH, BEN, OI, OT;
  logic BL5, BL4, BL3, BL2, BL1, BL0, BH5, BH4, BH3, BH2, BH1, BH0;
  logic CEN, CSEL, DROPOUT, READY;

  yb_ctrl logic_core (
    .CLK    (pins_in[13]), .RST_N  (pins_in[12]),
    .STATE3 (pins_in[11]), .STATE2 (pins_in[10]), .STATE1 (pins_in[9]), .STATE0 (pins_in[8]),
    .RANGE  (pins_in[7]),
    .CODE5  (pins_in[6]),  .CODE4  (pins_in[5]),  .CODE3  (pins_in[4]),
    .CODE2  (pins_in[3]),  .CODE1  (pins_in[2]),  .CODE0  (pins_in[1]),
    .DROP   (pins_in[0]),
    .G0 (G0), .G1 (G1), .S0 (S0), .S1 (S1), .A0 (A0), .A1 (A1), .F0 (F0), .F1 (F1),
    .RDIV (RDIV), .ENL (ENL), .ENH (ENH), .BEN (BEN), .OI (OI), .OT (OT),
    .BL5 (BL5), .BL4 (BL4), .BL3 (BL3), .BL2 (BL2), .BL1 (BL1), .BL0 (BL0),
    .BH5 (BH5), .BH4 (BH4), .BH3 (BH3), .BH2 (BH2), .BH1 (BH1), .BH0 (BH0),
    .CEN (CEN), .CSEL (CSEL), .DROPOUT (DROPOUT), .READY (READY)
  );

  assign pins_out = {!G0, !G1, S0, S1, A0, A1, F0, F1, RDIV, ENL, ENH, BEN, OI, OT,
                     BL5, BL4, BL3, BL2, BL1, BL0, BH5, BH4, BH3, BH2, BH1, BH0,
                     CEN, CSEL, DROPOUT, READY};

endmodule
