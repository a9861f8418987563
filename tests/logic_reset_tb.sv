// ------------------------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of yb_logic after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real HALF_PERIOD = 36.873;
  localparam int  OUTPUT_BITS = 29 + 16 + 1;

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic [3:0] state_in  = 4'd0;
  logic       range_sel = 1'b0;
  logic [5:0] code      = 6'b101101;
  logic       drop      = 1'b0;
  logic [4:0] pins_lo   = 5'd13;
  logic [4:0] pins_hi   = 5'd22;

  wire [OUTPUT_BITS-1:0] outputs;

  always #(HALF_PERIOD) clk = !clk;

  yb_logic dut (
    .CLK       (clk),
    .RST_N     (rst_n),
    .STATE3    (state_in[3]),
    .STATE2    (state_in[2]),
    .STATE1    (state_in[1]),
    .STATE0    (state_in[0]),
    .RANGE     (range_sel),
    .CODE5     (code[5]),
    .CODE4     (code[4]),
    .CODE3     (code[3]),
    .CODE2     (code[2]),
    .CODE1     (code[1]),
    .CODE0     (code[0]),
    .DROP      (drop),
    .TRIM_LO   (pins_lo),
    .TRIM_HI   (pins_hi),
    .G0        (outputs[45]),
    .G1        (outputs[44]),
    .S0        (outputs[43]),
    .S1        (outputs[42]),
    .A0        (outputs[41]),
    .A1        (outputs[40]),
    .F0        (outputs[39]),
    .F1        (outputs[38]),
    .RDIV      (outputs[37]),
    .ENL       (outputs[36]),
    .ENH       (outputs[35]),
    .BEN       (outputs[34]),
    .OI        (outputs[33]),
    .OT        (outputs[32]),
    .BL5       (outputs[31]),
    .BL4       (outputs[30]),
    .BL3       (outputs[29]),
    .BL2       (outputs[28]),
    .BL1       (outputs[27]),
    .BL0       (outputs[26]),
    .BH5       (outputs[25]),
    .BH4       (outputs[24]),
    .BH3       (outputs[23]),
    .BH2       (outputs[22]),
    .BH1       (outputs[21]),
    .BH0       (outputs[20]),
    .CEN       (outputs[19]),
    .CSEL      (outputs[18]),
    .DROPOUT   (outputs[17]),
    .TL        (outputs[16:12]),
    .TH        (outputs[11:7]),
    .TRIM_DONE (outputs[6]),
    .TRIM_Q    (outputs[5:1]),
    .READY     (outputs[0])
  );

  // ------------------------------------------------------------------------------
  // Sampling
  // ------------------------------------------------------------------------------

  int samples         = 0;
  int unknown_outputs = 0;

  task automatic sample(input string label);
    int unknown = 0;

    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
    samples++;
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("UNKNOWN %t %s: %0d output bits, %b", $realtime, label, unknown, outputs);
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  // RST_N falls between edges, first on registers that have never been set, and
  // is held for three clocks. The outputs are sampled in reset and at falling
  // edges after it, past the first trim decision. Each state code is tried with
  // DROP low and high, in both ranges.
  initial begin
    $timeformat(-9, 1, " ns", 1);
    for (int state_code = 0; state_code < 16; state_code++) begin
      for (int level = 0; level < 4; level++) begin
        state_in  = 4'(state_code);
        drop      = level[0];
        range_sel = level[1];
        #10 rst_n = 1'b0;
        #5 sample($sformatf("code %0d, DROP %0d, RANGE %0d, RST_N low", state_code,
                            level[0], level[1]));
        repeat (3) @(negedge clk);
        sample($sformatf("code %0d, DROP %0d, RANGE %0d, RST_N held", state_code,
                         level[0], level[1]));
        #1 rst_n = 1'b1;
        for (int k = 1; k <= 70; k++) begin
          @(negedge clk);
          if (k <= 4 || k % 10 == 0)
            sample($sformatf("code %0d, DROP %0d, RANGE %0d, clock %0d after reset",
                             state_code, level[0], level[1], k));
        end
      end
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
