// ------------------------------------------------------------------------------
// yb_trim.sv  full-scale trim search of both ranges
// ------------------------------------------------------------------------------

module yb_trim (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       SEARCH_LO,
  input  logic       SEARCH_HI,
  input  logic       TOO_HIGH,
  input  logic       RANGE,
  input  logic [4:0] TRIM_LO,
  input  logic [4:0] TRIM_HI,
  output logic [4:0] TRIM_LO_DAC,
  output logic [4:0] TRIM_HI_DAC,
  output logic       TRIM_DONE,
  output logic [4:0] TRIM_Q,
  output logic       DECIDING
);

  // ------------------------------------------------------------------------------
  // Timing
  // ------------------------------------------------------------------------------

  localparam int DECISION_CLOCKS = 64;
  localparam int WINDOW_CLOCKS   = 6;   // comparator clocks ahead of each decision
  localparam logic [4:0] NOMINAL = 5'd16;

  // ------------------------------------------------------------------------------
  // Search registers
  // ------------------------------------------------------------------------------

  logic [4:0] code_lo, code_hi;
  logic       done_lo, done_hi;
  logic [4:0] trial_bit;
  logic [5:0] count;
  logic       search_lo_last, search_hi_last;

  wire search     = SEARCH_LO || SEARCH_HI;
  wire start      = (SEARCH_LO && !search_lo_last) || (SEARCH_HI && !search_hi_last);
  wire decide     = search && !start && count == 6'(DECISION_CLOCKS - 1);
  wire [4:0] code = SEARCH_HI ? code_hi : code_lo;

  // The trial bit is cleared when the comparator finds the trial too high, and
  // the next lower bit is tried. A search left early keeps its done flag low.
  wire [4:0] kept      = TOO_HIGH ? (code & ~trial_bit) : code;
  wire [4:0] next_bit  = trial_bit >> 1;
  wire [4:0] next_code = kept | next_bit;
  wire       last      = trial_bit[0];

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      code_lo        <= NOMINAL;
      code_hi        <= NOMINAL;
      done_lo        <= 1'b0;
      done_hi        <= 1'b0;
      trial_bit      <= '0;
      count          <= '0;
      search_lo_last <= 1'b0;
      search_hi_last <= 1'b0;
    end else begin
      search_lo_last <= SEARCH_LO;
      search_hi_last <= SEARCH_HI;

      if (start) begin
        trial_bit <= 5'b10000;
        count     <= '0;
        if (SEARCH_LO) begin
          code_lo <= 5'b10000;
          done_lo <= 1'b0;
        end
        if (SEARCH_HI) begin
          code_hi <= 5'b10000;
          done_hi <= 1'b0;
        end
      end else if (search && trial_bit != '0) begin
        count <= count + 6'd1;
        if (decide) begin
          trial_bit <= next_bit;
          if (SEARCH_LO) begin
            code_lo <= next_code;
            done_lo <= last;
          end
          if (SEARCH_HI) begin
            code_hi <= next_code;
            done_hi <= last;
          end
        end
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------------

  // The pins set the DAC outside the searches, so a stored code survives a
  // power cycle. The search result leaves on TRIM_Q for the SoC to store.
  assign TRIM_LO_DAC = SEARCH_LO ? code_lo : TRIM_LO;
  assign TRIM_HI_DAC = SEARCH_HI ? code_hi : TRIM_HI;
  assign TRIM_Q      = RANGE ? code_hi : code_lo;
  assign TRIM_DONE   = RANGE ? done_hi : done_lo;

  // The comparator runs only in the last clocks of a trial, so TEST settles
  // without kickback and one decision is taken every 64 clocks.
  assign DECIDING = search && trial_bit != '0 && count >= 6'(DECISION_CLOCKS - WINDOW_CLOCKS);

endmodule
