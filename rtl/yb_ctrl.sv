// ------------------------------------------------------------------------------
// yb_ctrl.sv  channel state decode, dropout filter and timing
// ------------------------------------------------------------------------------

module yb_ctrl (
  input  logic CLK,
  input  logic RST_N,
  input  logic STATE3,
  input  logic STATE2,
  input  logic STATE1,
  input  logic STATE0,
  input  logic RANGE,
  input  logic CODE5,
  input  logic CODE4,
  input  logic CODE3,
  input  logic CODE2,
  input  logic CODE1,
  input  logic CODE0,
  input  logic DROP,
  output logic G0,
  output logic G1,
  output logic S0,
  output logic S1,
  output logic A0,
  output logic A1,
  output logic F0,
  output logic F1,
  output logic RDIV,
  output logic ENL,
  output logic ENH,
  output logic BEN,
  output logic OI,
  output logic OT,
  output logic BL5,
  output logic BL4,
  output logic BL3,
  output logic BL2,
  output logic BL1,
  output logic BL0,
  output logic BH5,
  output logic BH4,
  output logic BH3,
  output logic BH2,
  output logic BH1,
  output logic BH0,
  output logic CEN,
  output logic CSEL,
  output logic DROPOUT,
  output logic READY
);

  // ------------------------------------------------------------------------------
  // State codes and timing
  // ------------------------------------------------------------------------------

  localparam logic [3:0] RESET        = 4'd0;
  localparam logic [3:0] REST         = 4'd1;
  localparam logic [3:0] ARM          = 4'd2;
  localparam logic [3:0] GAP          = 4'd3;
  localparam logic [3:0] PH_A         = 4'd4;
  localparam logic [3:0] PH_A_PASSIVE = 4'd5;
  localparam logic [3:0] PH_B         = 4'd6;
  localparam logic [3:0] PH_B_PASSIVE = 4'd7;
  localparam logic [3:0] TRIM_LO      = 4'd8;
  localparam logic [3:0] TRIM_HI      = 4'd9;
  localparam logic [3:0] HOLD_E0      = 4'd10;
  localparam logic [3:0] HOLD_E1      = 4'd11;

  // The dwell covers the discharge of one whole phase of charge (504 uA for
  // 20 us) through the current-limited ground paths before the divider is reset.
  localparam int REST_DWELL    = 136;  // clocks of REST before RDIV asserts
  localparam int BLANK_ACTIVE  = 20;   // decisions ignored after an active phase starts
  localparam int BLANK_PASSIVE = 7;    // decisions ignored after a passive phase starts
  localparam int FAST_SLEW     = 14;   // clocks of fast anode slew at a phase start
  localparam int HANDOVER      = 10;   // clocks the ground path overlaps the anode
  localparam int AGE_MAX       = 255;

  // ------------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------------

  logic [3:0] sample;
  logic [3:0] state;
  logic [7:0] age;
  logic [7:0] rest_age;
  logic       rdiv_q;
  logic       ready;
  logic       drop_sample;
  logic       drop_last;
  logic       dropout;

  wire [3:0] state_in = {STATE3, STATE2, STATE1, STATE0};
  wire [5:0] code_in  = {CODE5, CODE4, CODE3, CODE2, CODE1, CODE0};

  // Codes 12 to 15 are taken as REST when accepted. Until the first divider
  // restore after RST_N, only RESET, REST and the trim states are accepted,
  // because the stack gates are not yet set and an electrode would float.
  wire       unknown_code  = state_in[3] && state_in[2];
  wire       needs_divider = !(state_in == RESET || state_in == REST ||
                               state_in == TRIM_LO || state_in == TRIM_HI);
  wire [3:0] state_decoded = (unknown_code || (needs_divider && !ready)) ? REST : state_in;
  wire       change        = (state_in == sample) && (state_decoded != state);
  wire [3:0] state_next    = change ? state_decoded : state;

  wire phase     = state[3:2] == 2'b01;
  wire passive   = phase && state[0];
  wire trim      = state[3:1] == 3'b100;
  wire rest_like = state == REST || state == RESET;
  wire rest_next = state_next == REST || state_next == RESET;

  // The second of two consecutive samples must itself fall past the blanking
  // window, so the pair needs an age of one more than the window.
  wire [7:0] blank     = passive ? 8'(BLANK_PASSIVE) : 8'(BLANK_ACTIVE);
  wire       drop_pair = drop_sample && drop_last && age >= blank + 8'd1;

  // The age counter restarts when a passive phase latches its dropout, so it
  // times the handover instead. F is never driven in passive phases, and
  // yb_nonov lowers the ground gate slowly when G falls with the anode on.
  wire handover_start = passive && !dropout && drop_pair;

  wire [7:0] rest_age_next = !rest_next ? 8'd0 :
                             (rest_age == 8'(AGE_MAX)) ? rest_age : rest_age + 8'd1;

  // DROP is taken on the falling edge, half a clock after the comparator decides.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      drop_sample <= 1'b0;
    else
      drop_sample <= DROP;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sample    <= REST;
      state     <= REST;
      age       <= '0;
      rest_age  <= '0;
      rdiv_q    <= 1'b0;
      ready     <= 1'b0;
      drop_last <= 1'b0;
      dropout   <= 1'b0;
    end else begin
      sample    <= state_in;
      state     <= state_next;
      drop_last <= drop_sample;
      rest_age  <= rest_age_next;

      if (change || handover_start)
        age <= '0;
      else if (age != 8'(AGE_MAX))
        age <= age + 8'd1;

      // REST and RESET both restore the divider once the dwell has passed
      rdiv_q  <= rest_next && rest_age_next >= 8'(REST_DWELL);
      ready   <= ready || rdiv_q;
      dropout <= phase && !change && (dropout || drop_pair);
    end
  end

  // ------------------------------------------------------------------------------
  // Output decode
  // ------------------------------------------------------------------------------

  wire bias     = phase || state == ARM || state == GAP;
  wire released = dropout && age >= 8'(HANDOVER);
  wire fast     = age < 8'(FAST_SLEW);
  wire grounded = rest_like || state == ARM || trim;

  assign G0 = grounded || state == HOLD_E0 || (state == PH_B_PASSIVE && !released);
  assign G1 = grounded || state == HOLD_E1 || (state == PH_A_PASSIVE && !released);
  assign S0 = state == PH_A || state == PH_A_PASSIVE;
  assign S1 = state == PH_B || state == PH_B_PASSIVE;
  assign A0 = state == PH_B || (state == PH_B_PASSIVE && dropout);
  assign A1 = state == PH_A || (state == PH_A_PASSIVE && dropout);
  assign F0 = state == PH_B && fast;
  assign F1 = state == PH_A && fast;

  assign RDIV  = rdiv_q;
  assign READY = ready;

  // CODE and RANGE are static while a pulse runs, so they reach the bit
  // enables without a register. Every other output comes from registers only.
  assign ENL  = (bias && !RANGE) || state == TRIM_LO;
  assign ENH  = (bias && RANGE) || state == TRIM_HI;
  assign BEN  = bias || trim;
  assign OI   = phase;
  assign OT   = trim;

  // The comparator is clocked only where its decisions are used. Its first
  // decisions in a phase fall inside the blanking.
  assign CEN  = phase || trim;
  assign CSEL = trim;

  assign {BL5, BL4, BL3, BL2, BL1, BL0} =
      (phase && !RANGE) ? code_in : {6{state == TRIM_LO}};
  assign {BH5, BH4, BH3, BH2, BH1, BH0} =
      (phase && RANGE) ? code_in : {6{state == TRIM_HI}};

  assign DROPOUT = (phase && dropout) || (trim && drop_last);

endmodule
