// ------------------------------------------------------------------------------
// ctrl_tb.sv  self-checking testbench of yb_ctrl
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

  // ------------------------------------------------------------------------------
  // Codes and stimulus
  // ------------------------------------------------------------------------------

  localparam int RESET        = 0;
  localparam int REST         = 1;
  localparam int ARM          = 2;
  localparam int GAP          = 3;
  localparam int PH_A         = 4;
  localparam int PH_A_PASSIVE = 5;
  localparam int PH_B         = 6;
  localparam int PH_B_PASSIVE = 7;
  localparam int TRIM_LO      = 8;
  localparam int TRIM_HI      = 9;
  localparam int HOLD_E0      = 10;
  localparam int HOLD_E1      = 11;

  localparam real HALF_PERIOD = 36.875;

  localparam int DWELL         = 136;
  localparam int BLANK_PASSIVE = 7;
  localparam int FAST          = 14;
  localparam int OVERLAP       = 10;

  localparam logic [5:0] CODE_LO = 6'b100110;
  localparam logic [5:0] CODE_HI = 6'b011001;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic [3:0] state_in  = 4'(PH_A);
  logic       range_sel = 1'b0;
  logic [5:0] code      = CODE_LO;
  logic       drop      = 1'b1;

  always #(HALF_PERIOD) clk = !clk;

  typedef struct packed {
    logic       g0, g1, s0, s1, a0, a1, f0, f1, rdiv;
    logic       enl, enh, ben, oi, ot;
    logic [5:0] bl, bh;
    logic       cen, csel, dropout;
  } outputs_t;

  outputs_t actual;

  yb_ctrl dut (
    .CLK     (clk),
    .RST_N   (rst_n),
    .STATE3  (state_in[3]),
    .STATE2  (state_in[2]),
    .STATE1  (state_in[1]),
    .STATE0  (state_in[0]),
    .RANGE   (range_sel),
    .CODE5   (code[5]),
    .CODE4   (code[4]),
    .CODE3   (code[3]),
    .CODE2   (code[2]),
    .CODE1   (code[1]),
    .CODE0   (code[0]),
    .DROP    (drop),
    .G0      (actual.g0),
    .G1      (actual.g1),
    .S0      (actual.s0),
    .S1      (actual.s1),
    .A0      (actual.a0),
    .A1      (actual.a1),
    .F0      (actual.f0),
    .F1      (actual.f1),
    .RDIV    (actual.rdiv),
    .ENL     (actual.enl),
    .ENH     (actual.enh),
    .BEN     (actual.ben),
    .OI      (actual.oi),
    .OT      (actual.ot),
    .BL5     (actual.bl[5]),
    .BL4     (actual.bl[4]),
    .BL3     (actual.bl[3]),
    .BL2     (actual.bl[2]),
    .BL1     (actual.bl[1]),
    .BL0     (actual.bl[0]),
    .BH5     (actual.bh[5]),
    .BH4     (actual.bh[4]),
    .BH3     (actual.bh[3]),
    .BH2     (actual.bh[2]),
    .BH1     (actual.bh[1]),
    .BH0     (actual.bh[0]),
    .CEN     (actual.cen),
    .CSEL    (actual.csel),
    .DROPOUT (actual.dropout)
  );

  // ------------------------------------------------------------------------------
  // Expected outputs
  // ------------------------------------------------------------------------------

  // Steady outputs of a code, past the fast-slew window and with the latch clear
  function automatic outputs_t row(input int state_code, input logic high_range,
                                   input logic [5:0] bits);
    outputs_t expected = '0;
    logic     bias     = 1'b0;
    logic     dac      = 1'b0;

    case (state_code)
      RESET, REST, 12, 13, 14, 15: begin
        expected.g0 = 1'b1;
        expected.g1 = 1'b1;
      end
      ARM: begin
        expected.g0 = 1'b1;
        expected.g1 = 1'b1;
        bias = 1'b1;
      end
      GAP:          bias = 1'b1;
      PH_A:         {expected.s0, expected.a1, dac} = 3'b111;
      PH_A_PASSIVE: {expected.s0, expected.g1, dac} = 3'b111;
      PH_B:         {expected.s1, expected.a0, dac} = 3'b111;
      PH_B_PASSIVE: {expected.s1, expected.g0, dac} = 3'b111;
      TRIM_LO: begin
        {expected.g0, expected.g1, expected.enl, expected.ben} = 4'b1111;
        {expected.ot, expected.cen, expected.csel} = 3'b111;
        expected.bl = 6'b111111;
      end
      TRIM_HI: begin
        {expected.g0, expected.g1, expected.enh, expected.ben} = 4'b1111;
        {expected.ot, expected.cen, expected.csel} = 3'b111;
        expected.bh = 6'b111111;
      end
      HOLD_E0: expected.g0 = 1'b1;
      HOLD_E1: expected.g1 = 1'b1;
      default: ;
    endcase

    if (dac) begin
      bias        = 1'b1;
      expected.oi = 1'b1;
      if (high_range) expected.bh = bits;
      else            expected.bl = bits;
    end
    if (bias) begin
      expected.enl = !high_range;
      expected.enh = high_range;
      expected.ben = 1'b1;
      expected.cen = 1'b1;
    end
    return expected;
  endfunction

  // ------------------------------------------------------------------------------
  // Checking
  // ------------------------------------------------------------------------------

  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;

  string names [$bits(outputs_t)] = '{
    "G0", "G1", "S0", "S1", "A0", "A1", "F0", "F1", "RDIV", "ENL", "ENH", "BEN", "OI", "OT",
    "BL5", "BL4", "BL3", "BL2", "BL1", "BL0", "BH5", "BH4", "BH3", "BH2", "BH1", "BH0",
    "CEN", "CSEL", "DROPOUT"
  };

  task automatic check(input string label, input outputs_t expected);
    logic [$bits(outputs_t)-1:0] got  = actual;
    logic [$bits(outputs_t)-1:0] want = expected;
    string wrong = "";

    checks++;
    if ($isunknown(got)) begin
      unknown_outputs++;
    end
    if (got !== want) begin
      failures++;
      for (int bit_index = 0; bit_index < $bits(outputs_t); bit_index++) begin
        if (got[$bits(outputs_t)-1-bit_index] !== want[$bits(outputs_t)-1-bit_index])
          wrong = {wrong, " ", names[bit_index]};
      end
      $display("FAIL %t %s: wrong%s", $realtime, label, wrong);
    end
  endtask

  // Inputs change and outputs are checked at the falling edge, so every call
  // below advances a whole number of rising edges.
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // DROP moves 1 ns after a falling edge, so the falling-edge sampler takes it
  // one clock later, as it takes a comparator decision.
  task automatic set_drop(input logic level);
    #1 drop = level;
  endtask

  task automatic enter(input int state_code, input int count);
    state_in = 4'(state_code);
    clocks(count);
  endtask

  task automatic power_on_reset();
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
  endtask

  // ------------------------------------------------------------------------------
  // Scenarios
  // ------------------------------------------------------------------------------

  task automatic test_reset();
    outputs_t expected;

    // inputs sit on a phase code with DROP high while RST_N is low
    clocks(1);
    check("reset held, first clock", row(REST, 1'b0, 6'd0));
    clocks(2);
    check("reset held, third clock", row(REST, 1'b0, 6'd0));
    rst_n = 1'b1;
    clocks(1);
    check("reset released, sample pending", row(REST, 1'b0, 6'd0));
    clocks(1);
    expected = row(PH_A, 1'b0, CODE_LO);
    expected.f1 = 1'b1;
    check("phase accepted after reset", expected);

    // asynchronous reset between edges
    #10;
    rst_n = 1'b0;
    #10;
    check("asynchronous reset", row(REST, 1'b0, 6'd0));
    drop = 1'b0;
    state_in = 4'(REST);
    clocks(2);
    rst_n = 1'b1;
    clocks(4);
    check("rest after reset", row(REST, 1'b0, 6'd0));
  endtask

  task automatic test_table();
    outputs_t expected;
    logic [5:0] bits;

    for (int high_range = 0; high_range < 2; high_range++) begin
      range_sel = 1'(high_range);
      bits = high_range ? CODE_HI : CODE_LO;
      code = bits;
      for (int state_code = 0; state_code < 16; state_code++) begin
        enter(GAP, 4);
        enter(state_code, 2);
        expected = row(state_code, 1'(high_range), bits);
        expected.f0 = state_code == PH_B;
        expected.f1 = state_code == PH_A;
        check($sformatf("code %0d range %0d, first clock", state_code, high_range), expected);
        clocks(20);
        check($sformatf("code %0d range %0d, steady", state_code, high_range),
              row(state_code, 1'(high_range), bits));
      end
    end

    // DAC bits follow CODE and RANGE at once
    enter(PH_B, 20);
    range_sel = 1'b0;
    code = CODE_LO;
    #5;
    check("code and range follow", row(PH_B, 1'b0, CODE_LO));
    enter(REST, 4);
  endtask

  task automatic test_acceptance();
    outputs_t expected;

    // two equal samples are needed
    enter(REST, 6);
    enter(PH_A, 1);
    check("one sample of PH_A", row(REST, 1'b0, 6'd0));
    clocks(1);
    expected = row(PH_A, 1'b0, CODE_LO);
    expected.f1 = 1'b1;
    check("second sample of PH_A", expected);

    // a one-clock glitch never reaches the outputs
    enter(GAP, 6);
    enter(PH_A, 1);
    enter(GAP, 1);
    check("glitch to PH_A, first clock", row(GAP, 1'b0, 6'd0));
    clocks(1);
    check("glitch to PH_A, second clock", row(GAP, 1'b0, 6'd0));
    clocks(3);
    check("glitch to PH_A, later", row(GAP, 1'b0, 6'd0));

    // a skewed transition passes through PH_A_PASSIVE for one clock
    enter(REST, 6);
    enter(PH_A_PASSIVE, 1);
    enter(PH_A, 1);
    check("skew, PH_A_PASSIVE sampled once", row(REST, 1'b0, 6'd0));
    clocks(1);
    expected = row(PH_A, 1'b0, CODE_LO);
    expected.f1 = 1'b1;
    check("skew, PH_A sampled twice", expected);

    // a glitch inside a phase does not restart its timing
    enter(GAP, 6);
    enter(PH_A, 2);
    clocks(5);
    enter(PH_B, 1);
    enter(PH_A, 1);
    clocks(5);
    expected.f1 = 1'b1;
    check("glitch in phase, clock 12", expected);
    clocks(2);
    expected.f1 = 1'b0;
    check("glitch in phase, clock 14", expected);
    enter(REST, 4);
  endtask

  task automatic test_dwell();
    outputs_t restored;

    restored = row(REST, 1'b0, 6'd0);
    restored.rdiv = 1'b1;

    // REST restores the divider by itself once the dwell has passed
    enter(GAP, 4);
    enter(REST, DWELL);
    check("REST one clock short of the dwell", row(REST, 1'b0, 6'd0));
    clocks(1);
    check("REST after the dwell", restored);
    enter(RESET, 2);
    check("RESET after the dwell", restored);
    clocks(10);
    check("RESET held", restored);
    enter(REST, 3);
    check("REST between RESETs", restored);

    // RDIV falls with the change of state
    enter(ARM, 2);
    check("ARM after the dwell", row(ARM, 1'b0, 6'd0));

    // RESET counts toward the dwell, and nothing else does
    enter(GAP, 4);
    enter(RESET, 2);
    check("GAP to RESET", row(RESET, 1'b0, 6'd0));
    clocks(DWELL - 2);
    check("RESET one clock short of the dwell", row(RESET, 1'b0, 6'd0));
    clocks(1);
    check("RESET after the dwell from GAP", restored);

    enter(REST, 40);
    enter(ARM, 4);
    enter(RESET, 2);
    check("ARM to RESET", row(RESET, 1'b0, 6'd0));
    enter(HOLD_E1, 4);
    enter(REST, DWELL);
    check("REST after HOLD, one clock short", row(REST, 1'b0, 6'd0));

    enter(GAP, 4);
    enter(13, DWELL + 1);
    check("code 13 after the dwell", restored);

    // RST_N restarts the dwell
    enter(REST, 20);
    power_on_reset();
    clocks(DWELL - 1);
    check("REST one clock short of the dwell after RST_N", row(REST, 1'b0, 6'd0));
    clocks(1);
    check("REST after the dwell from RST_N", restored);
    enter(GAP, 4);
  endtask

  // Drives DROP from a pattern (bit k is the level set in the k-th clock after
  // the phase is accepted) and checks DROPOUT at every falling edge.
  task automatic run_drop(input string label, input int state_code,
                          input logic [31:0] pattern, input logic [31:0] latched);
    outputs_t expected;

    drop = 1'b0;
    enter(GAP, 4);
    enter(state_code, 2);
    for (int k = 1; k < 32; k++) begin
      set_drop(pattern[k]);
      clocks(1);
      expected = row(state_code, 1'b0, CODE_LO);
      expected.f0 = state_code == PH_B && k < FAST;
      expected.f1 = state_code == PH_A && k < FAST;
      expected.dropout = latched[k];
      check($sformatf("%s, clock %0d", label, k), expected);
    end
    set_drop(1'b0);
  endtask

  task automatic test_dropout();
    outputs_t expected;
    int       quiet_codes [6] = '{RESET, REST, ARM, GAP, HOLD_E0, HOLD_E1};

    code = CODE_LO;
    range_sel = 1'b0;

    // active phases ignore the first 1.5 us of decisions
    run_drop("blanking only", PH_A, 32'h001f_fffe, 32'h0);
    run_drop("last pair inside the blanking", PH_B, 32'h0018_0000, 32'h0);
    run_drop("first pair counted", PH_A, 32'h0030_0000, 32'hffc0_0000);
    run_drop("held from the start", PH_B, 32'hffff_fffe, 32'hffc0_0000);
    run_drop("lone decisions", PH_A, 32'h0540_0000, 32'h0);
    run_drop("pair after lone decisions", PH_B, 32'h1940_0000, 32'he000_0000);

    // DROP is taken between rising edges, so a glitch at each rising edge is lost
    drop = 1'b0;
    enter(GAP, 4);
    enter(PH_A, 2);
    for (int k = 1; k < 32; k++) begin
      #(HALF_PERIOD - 3) drop = 1'b1;
      #6 drop = 1'b0;
      clocks(1);
      expected = row(PH_A, 1'b0, CODE_LO);
      expected.f1 = k < FAST;
      check($sformatf("glitch at the rising edge, clock %0d", k), expected);
    end

    // passive phases ignore only the first 0.5 us
    drop = 1'b0;
    enter(GAP, 4);
    enter(PH_B_PASSIVE, 2);
    for (int k = 1; k < 14; k++) begin
      set_drop(k == 6 || k == 7);
      clocks(1);
      check($sformatf("passive pair inside the blanking, clock %0d", k),
            row(PH_B_PASSIVE, 1'b0, CODE_LO));
    end
    set_drop(1'b0);

    // cleared on every change of state
    enter(GAP, 4);
    enter(PH_A, 30);
    set_drop(1'b1);
    clocks(3);
    set_drop(1'b0);
    expected = row(PH_A, 1'b0, CODE_LO);
    expected.dropout = 1'b1;
    check("latched in PH_A", expected);
    enter(PH_A_PASSIVE, 2);
    check("cleared entering PH_A_PASSIVE", row(PH_A_PASSIVE, 1'b0, CODE_LO));
    set_drop(1'b1);
    clocks(12);
    set_drop(1'b0);
    enter(PH_B, 2);
    expected = row(PH_B, 1'b0, CODE_LO);
    expected.f0 = 1'b1;
    check("cleared entering PH_B", expected);

    // no dropout outside phase and trim states
    set_drop(1'b1);
    foreach (quiet_codes[index]) begin
      enter(quiet_codes[index], 12);
      check($sformatf("no dropout in code %0d", quiet_codes[index]),
            row(quiet_codes[index], 1'b0, CODE_LO));
    end
    set_drop(1'b0);

    // trim states pass the last sample through
    for (int state_code = TRIM_LO; state_code <= TRIM_HI; state_code++) begin
      enter(state_code, 4);
      set_drop(1'b1);
      clocks(1);
      #5;
      check($sformatf("trim code %0d, DROP taken, not yet passed", state_code),
            row(state_code, 1'b0, CODE_LO));
      clocks(1);
      expected = row(state_code, 1'b0, CODE_LO);
      expected.dropout = 1'b1;
      check($sformatf("trim code %0d, DROP sampled high", state_code), expected);
      set_drop(1'b0);
      clocks(2);
      check($sformatf("trim code %0d, DROP sampled low", state_code),
            row(state_code, 1'b0, CODE_LO));
    end
    enter(REST, 4);
  endtask

  // The latch is set by the edge before the falling edge `latch_clock` after the
  // phase start.
  task automatic run_handover(input int state_code, input int latch_clock);
    outputs_t expected;
    string    label;

    drop = 1'b0;
    enter(GAP, 4);
    enter(state_code, 2);
    for (int k = 1; k < latch_clock + OVERLAP + 4; k++) begin
      set_drop(k == latch_clock - 2 || k == latch_clock - 1);
      clocks(1);
      expected = row(state_code, 1'b0, CODE_LO);
      if (k >= latch_clock) begin
        expected.dropout = 1'b1;
        if (state_code == PH_A_PASSIVE) begin
          expected.a1 = 1'b1;
          expected.g1 = k < latch_clock + OVERLAP;
        end else begin
          expected.a0 = 1'b1;
          expected.g0 = k < latch_clock + OVERLAP;
        end
      end
      label = $sformatf("handover in code %0d, latch at %0d, clock %0d",
                        state_code, latch_clock, k);
      check(label, expected);
    end
    set_drop(1'b0);
  endtask

  task automatic test_handover();
    run_handover(PH_A_PASSIVE, 9);
    run_handover(PH_B_PASSIVE, 9);
    run_handover(PH_A_PASSIVE, 21);
    run_handover(PH_B_PASSIVE, 17);
    enter(REST, 4);
  endtask

  task automatic test_fast_slew();
    outputs_t expected;

    for (int state_code = PH_A; state_code <= PH_B; state_code += 2) begin
      enter(GAP, 4);
      enter(state_code, 2);
      for (int k = 0; k < 20; k++) begin
        expected = row(state_code, 1'b0, CODE_LO);
        expected.f0 = state_code == PH_B && k < FAST;
        expected.f1 = state_code == PH_A && k < FAST;
        check($sformatf("fast slew in code %0d, clock %0d", state_code, k), expected);
        clocks(1);
      end
    end

    // a direct change between phases restarts the window
    enter(PH_A, 20);
    enter(PH_B, 2);
    expected = row(PH_B, 1'b0, CODE_LO);
    expected.f0 = 1'b1;
    check("fast slew after PH_A to PH_B", expected);
    enter(REST, 4);
  endtask

  // STATE and DROP are inverted between two edges and restored before the next
  // one, which no output may follow. CODE and RANGE are static inputs.
  task automatic test_registered_outputs();
    outputs_t held;
    int       probe_codes [5] = '{PH_A, PH_B_PASSIVE, TRIM_LO, TRIM_HI, ARM};

    foreach (probe_codes[index]) begin
      enter(GAP, 4);
      enter(probe_codes[index], 12);
      #5;
      held = actual;
      state_in  = ~state_in;
      drop      = !drop;
      #20;
      check($sformatf("inputs inverted in code %0d", probe_codes[index]), held);
      state_in  = ~state_in;
      drop      = !drop;
      clocks(1);
      check($sformatf("inputs restored in code %0d", probe_codes[index]), held);
    end
    enter(REST, 4);
  endtask

  // ------------------------------------------------------------------------------
  // Main sequence
  // ------------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 1);
    test_reset();
    test_table();
    test_acceptance();
    test_dwell();
    test_dropout();
    test_handover();
    test_fast_slew();
    test_registered_outputs();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "yb_ctrl testbench failed");
    $finish;
  end

endmodule
