// ------------------------------------------------------------------------------
// yb_logic_cosim.sv  yb_logic packed into vectors for d_cosim
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's ivlng bridge maps one input vector and then the output vectors, each
// MSB first, and carries at most 32 bits in a vector, so the 46 outputs leave in
// two: the control outputs and the trim outputs. G0 and G1 leave inverted,
// because d_cosim holds every output at 0 until the first event and both are 1
// in REST.
module yb_logic_cosim (
  input  logic [23:0] pins_in,
  output logic [29:0] control_out,
  output logic [15:0] trim_out
);

  logic G0, G1, S0, S1, A0, A1, F0, F1, RDIV, ENL, ENH, BEN, OI, OT;
  logic BL5, BL4, BL3, BL2, BL1, BL0, BH5, BH4, BH3, BH2, BH1, BH0;
  logic CEN, CSEL, DROPOUT, TRIM_DONE, READY;
  logic [4:0] TL, TH, TRIM_Q;

  yb_logic logic_top (
    .CLK     (pins_in[23]), .RST_N  (pins_in[22]),
    .STATE3  (pins_in[21]), .STATE2 (pins_in[20]), .STATE1 (pins_in[19]), .STATE0 (pins_in[18]),
    .RANGE   (pins_in[17]),
    .CODE5   (pins_in[16]), .CODE4  (pins_in[15]), .CODE3  (pins_in[14]),
    .CODE2   (pins_in[13]), .CODE1  (pins_in[12]), .CODE0  (pins_in[11]),
    .DROP    (pins_in[10]),
    .TRIM_LO (pins_in[9:5]),
    .TRIM_HI (pins_in[4:0]),
    .G0 (G0), .G1 (G1), .S0 (S0), .S1 (S1), .A0 (A0), .A1 (A1), .F0 (F0), .F1 (F1),
    .RDIV (RDIV), .ENL (ENL), .ENH (ENH), .BEN (BEN), .OI (OI), .OT (OT),
    .BL5 (BL5), .BL4 (BL4), .BL3 (BL3), .BL2 (BL2), .BL1 (BL1), .BL0 (BL0),
    .BH5 (BH5), .BH4 (BH4), .BH3 (BH3), .BH2 (BH2), .BH1 (BH1), .BH0 (BH0),
    .CEN (CEN), .CSEL (CSEL), .DROPOUT (DROPOUT),
    .TL (TL), .TH (TH), .TRIM_DONE (TRIM_DONE), .TRIM_Q (TRIM_Q), .READY (READY)
  );

  assign control_out = {!G0, !G1, S0, S1, A0, A1, F0, F1, RDIV, ENL, ENH, BEN, OI, OT,
                        BL5, BL4, BL3, BL2, BL1, BL0, BH5, BH4, BH3, BH2, BH1, BH0,
                        CEN, CSEL, DROPOUT, READY};
  assign trim_out    = {TL, TH, TRIM_DONE, TRIM_Q};

endmodule
