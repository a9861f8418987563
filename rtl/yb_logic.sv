// ------------------------------------------------------------------------------
// yb_logic.sv  channel logic top, control and trim
// ------------------------------------------------------------------------------

module yb_logic (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       STATE3,
  input  logic       STATE2,
  input  logic       STATE1,
  input  logic       STATE0,
  input  logic       RANGE,
  input  logic       CODE5,
  input  logic       CODE4,
  input  logic       CODE3,
  input  logic       CODE2,
  input  logic       CODE1,
  input  logic       CODE0,
  input  logic       DROP,
  input  logic [4:0] TRIM_LO,
  input  logic [4:0] TRIM_HI,
  output logic       G0,
  output logic       G1,
  output logic       S0,
  output logic       S1,
  output logic       A0,
  output logic       A1,
  output logic       F0,
  output logic       F1,
  output logic       RDIV,
  output logic       ENL,
  output logic       ENH,
  output logic       BEN,
  output logic       OI,
  output logic       OT,
  output logic       BL5,
  output logic       BL4,
  output logic       BL3,
  output logic       BL2,
  output logic       BL1,
  output logic       BL0,
  output logic       BH5,
  output logic       BH4,
  output logic       BH3,
  output logic       BH2,
  output logic       BH1,
  output logic       BH0,
  output logic       CEN,
  output logic       CSEL,
  output logic       DROPOUT,
  output logic [4:0] TL,
  output logic [4:0] TH,
  output logic       TRIM_DONE,
  output logic [4:0] TRIM_Q,
  output logic       READY
);

  logic cen_control, deciding;

  yb_ctrl control (
    .CLK, .RST_N, .STATE3, .STATE2, .STATE1, .STATE0, .RANGE,
    .CODE5, .CODE4, .CODE3, .CODE2, .CODE1, .CODE0, .DROP,
    .G0, .G1, .S0, .S1, .A0, .A1, .F0, .F1, .RDIV, .ENL, .ENH, .BEN, .OI, .OT,
    .BL5, .BL4, .BL3, .BL2, .BL1, .BL0, .BH5, .BH4, .BH3, .BH2, .BH1, .BH0,
    .CEN (cen_control), .CSEL, .DROPOUT, .READY
  );

  // The trim states are the only ones with OT set, and each enables the bias of
  // its own range alone. DROPOUT carries the filtered comparator decision there.
  yb_trim trim (
    .CLK, .RST_N,
    .SEARCH_LO   (OT && ENL),
    .SEARCH_HI   (OT && ENH),
    .TOO_HIGH    (DROPOUT),
    .RANGE,
    .TRIM_LO, .TRIM_HI,
    .TRIM_LO_DAC (TL),
    .TRIM_HI_DAC (TH),
    .TRIM_DONE, .TRIM_Q,
    .DECIDING    (deciding)
  );

  // In the trim states the comparator is clocked only while a decision is due
  assign CEN = cen_control && (!OT || deciding);

endmodule
