// ------------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of yb_logic
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  // ------------------------------------------------------------------------------
  // Codes and timing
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

  localparam real HALF_PERIOD = 36.873;
  localparam real PERIOD      = 2.0 * HALF_PERIOD;

  localparam int DWELL         = 136;
  localparam int BLANK_ACTIVE  = 20;
  localparam int BLANK_PASSIVE = 7;
  localparam int FAST          = 14;
  localparam int OVERLAP       = 10;

  localparam int TRIM_BITS       = 5;
  localparam int DECISION_CLOCKS = 64;
  localparam int SEARCH_CLOCKS   = TRIM_BITS * DECISION_CLOCKS;
  localparam int WINDOW_CLOCKS   = 6;
  localparam int NOMINAL         = 16;

  localparam logic [5:0] CODE_LO = 6'b100110;
  localparam logic [5:0] CODE_HI = 6'b011001;

  // ------------------------------------------------------------------------------
  // Analog side
  // ------------------------------------------------------------------------------

  // The full-scale law is the channel model's (yelbridge/model.py):
  // I_FS(trim) = I_ideal (1 + e) (1 + s (trim - 16)). The DAC gives I_FS CODE / 63,
  // TEST is 1.5 V - I R_T in the trim states, and the comparator decides on the
  // rising CLK edge and holds DROP until its next decision. The untrimmed errors
  // e put the answers at codes 24 and 9.
  parameter  real ERROR_LO       = -0.077;
  parameter  real ERROR_HI       = 0.065;
  parameter  int  ANSWER_LO      = 24;
  parameter  int  ANSWER_HI      = 9;

  localparam real SLOPE_PER_CODE = 0.0097;
  localparam real IDEAL_LO       = 63e-6;
  localparam real IDEAL_HI       = 504e-6;
  localparam real R_TEST_LO      = 14.3e3;
  localparam real R_TEST_HI      = 1.79e3;
  localparam real TEST_SOURCE    = 1.5;
  localparam real VTRIM          = 0.6;

  // IBUS falls as a ramp from the phase start, a stand-in for the electrode
  // charging toward the DAC's dropout.
  localparam real IBUS_START  = 1.2;
  localparam real V_DO        = 0.45;
  localparam real DECISION_NS = 20.0;

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic [3:0] state_in  = 4'(PH_A);
  logic       range_sel = 1'b0;
  logic [5:0] code      = CODE_LO;
  logic       drop      = 1'b1;
  logic [4:0] pins_lo   = 5'd13;
  logic [4:0] pins_hi   = 5'd22;

  // DROP comes from the pattern in drop or from the comparator model
  logic       from_model     = 1'b0;
  logic       comparator     = 1'b0;
  real        test_resistor  = R_TEST_LO;
  real        ramp_start     = 0.0;
  real        ramp_slope     = 0.0;

  wire drop_pin = from_model ? comparator : drop;

  always #(HALF_PERIOD) clk = !clk;

  typedef struct packed {
    logic       g0, g1, s0, s1, a0, a1, f0, f1, rdiv;
    logic       enl, enh, ben, oi, ot;
    logic [5:0] bl, bh;
    logic       cen, csel, dropout, ready;
  } outputs_t;

  typedef struct packed {
    logic [4:0] tl, th;
    logic       done;
    logic [4:0] q;
  } trim_t;

  outputs_t actual;
  trim_t    trim_actual;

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
    .DROP      (drop_pin),
    .TRIM_LO   (pins_lo),
    .TRIM_HI   (pins_hi),
    .G0        (actual.g0),
    .G1        (actual.g1),
    .S0        (actual.s0),
    .S1        (actual.s1),
    .A0        (actual.a0),
    .A1        (actual.a1),
    .F0        (actual.f0),
    .F1        (actual.f1),
    .RDIV      (actual.rdiv),
    .ENL       (actual.enl),
    .ENH       (actual.enh),
    .BEN       (actual.ben),
    .OI        (actual.oi),
    .OT        (actual.ot),
    .BL5       (actual.bl[5]),
    .BL4       (actual.bl[4]),
    .BL3       (actual.bl[3]),
    .BL2       (actual.bl[2]),
    .BL1       (actual.bl[1]),
    .BL0       (actual.bl[0]),
    .BH5       (actual.bh[5]),
    .BH4       (actual.bh[4]),
    .BH3       (actual.bh[3]),
    .BH2       (actual.bh[2]),
    .BH1       (actual.bh[1]),
    .BH0       (actual.bh[0]),
    .CEN       (actual.cen),
    .CSEL      (actual.csel),
    .DROPOUT   (actual.dropout),
    .TL        (trim_actual.tl),
    .TH        (trim_actual.th),
    .TRIM_DONE (trim_actual.done),
    .TRIM_Q    (trim_actual.q),
    .READY     (actual.ready)
  );

  // ------------------------------------------------------------------------------
  // Analog model
  // ------------------------------------------------------------------------------

  function automatic real full_scale(input logic high_range, input int trim_code);
    real ideal = high_range ? IDEAL_HI : IDEAL_LO;
    real error = high_range ? ERROR_HI : ERROR_LO;
    return ideal * (1.0 + error) * (1.0 + SLOPE_PER_CODE * (trim_code - NOMINAL));
  endfunction

  function automatic real dac_current();
    real current = 0.0;
    if (actual.enl) current += full_scale(1'b0, trim_actual.tl) * actual.bl / 63.0;
    if (actual.enh) current += full_scale(1'b1, trim_actual.th) * actual.bh / 63.0;
    return current;
  endfunction

  function automatic real test_voltage();
    return actual.ot ? TEST_SOURCE - dac_current() * test_resistor : TEST_SOURCE;
  endfunction

  function automatic real ibus_voltage();
    return actual.oi ? IBUS_START - ramp_slope * ($realtime - ramp_start) : IBUS_START;
  endfunction

  // The inputs are read in the active region of the edge, before the DUT's
  // registers update, as the comparator samples them just ahead of the edge.
  always @(posedge clk) begin
    if (actual.cen) begin
      if (actual.csel)
        comparator <= #(DECISION_NS) test_voltage() < VTRIM;
      else
        comparator <= #(DECISION_NS) ibus_voltage() < V_DO;
    end
  end

  function automatic logic too_high(input logic high_range, input int trim_code);
    real resistor = high_range ? R_TEST_HI : R_TEST_LO;
    return TEST_SOURCE - full_scale(high_range, trim_code) * resistor < VTRIM;
  endfunction

  // ------------------------------------------------------------------------------
  // Expected outputs
  // ------------------------------------------------------------------------------

  // READY follows the first rising edge that finds RDIV high, and RST_N clears it
  logic divider_restored = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      divider_restored <= 1'b0;
    else if (actual.rdiv === 1'b1)
      divider_restored <= 1'b1;
  end

  // Steady outputs of a code, past the fast-slew window and with the latch clear
  function automatic outputs_t row(input int state_code, input logic high_range,
                                   input logic [5:0] bits);
    outputs_t expected = '0;
    logic     bias     = 1'b0;
    logic     dac      = 1'b0;

    expected.ready = divider_restored;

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
        {expected.ot, expected.csel} = 2'b11;
        expected.bl = 6'b111111;
      end
      TRIM_HI: begin
        {expected.g0, expected.g1, expected.enh, expected.ben} = 4'b1111;
        {expected.ot, expected.csel} = 2'b11;
        expected.bh = 6'b111111;
      end
      HOLD_E0: expected.g0 = 1'b1;
      HOLD_E1: expected.g1 = 1'b1;
      default: ;
    endcase

    if (dac) begin
      bias         = 1'b1;
      expected.oi  = 1'b1;
      expected.cen = 1'b1;
      if (high_range) expected.bh = bits;
      else            expected.bl = bits;
    end
    if (bias) begin
      expected.enl = !high_range;
      expected.enh = high_range;
      expected.ben = 1'b1;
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
    "CEN", "CSEL", "DROPOUT", "READY"
  };

  // Outside a search of its own range, each DAC trim follows its pins
  task automatic check(input string label, input outputs_t expected);
    logic [$bits(outputs_t)-1:0] got  = actual;
    logic [$bits(outputs_t)-1:0] want = expected;
    string wrong = "";

    checks++;
    if ($isunknown(got) || $isunknown(trim_actual))
      unknown_outputs++;
    if (!(expected.ot && expected.enl) && trim_actual.tl !== pins_lo)
      wrong = {wrong, " TL"};
    if (!(expected.ot && expected.enh) && trim_actual.th !== pins_hi)
      wrong = {wrong, " TH"};
    for (int bit_index = 0; bit_index < $bits(outputs_t); bit_index++) begin
      if (got[$bits(outputs_t)-1-bit_index] !== want[$bits(outputs_t)-1-bit_index])
        wrong = {wrong, " ", names[bit_index]};
    end
    if (wrong != "") begin
      failures++;
      $display("FAIL %t %s: wrong%s", $realtime, label, wrong);
    end
  endtask

  task automatic check_trim(input string label, input trim_t expected);
    checks++;
    if ($isunknown(trim_actual))
      unknown_outputs++;
    if (trim_actual !== expected) begin
      failures++;
      $display("FAIL %t %s: TL %0d TH %0d TRIM_DONE %b TRIM_Q %0d, expected %0d %0d %b %0d",
               $realtime, label, trim_actual.tl, trim_actual.th, trim_actual.done,
               trim_actual.q, expected.tl, expected.th, expected.done, expected.q);
    end
  endtask

  task automatic check_value(input string label, input int got, input int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %t %s: %0d, expected %0d", $realtime, label, got, want);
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

  // The state bits arrive over 2 ns after the falling edge, LSB first
  task automatic enter(input int state_code, input int count);
    logic [3:0] target = 4'(state_code);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      #0.5 state_in[bit_index] = target[bit_index];
    end
    clocks(count);
  endtask

  task automatic power_on_reset();
    rst_n = 1'b0;
    clocks(3);
    check_value("READY in RST_N", actual.ready, 0);
    rst_n = 1'b1;
  endtask

  // REST until READY, which must come within the dwell and one clock more
  task automatic wait_ready();
    int waited = 1;

    enter(REST, 1);
    while (actual.ready !== 1'b1 && waited <= DWELL + 1) begin
      clocks(1);
      waited++;
    end
    check_value("READY within the dwell", actual.ready, 1);
  endtask

  // ------------------------------------------------------------------------------
  // Control scenarios
  // ------------------------------------------------------------------------------

  task automatic test_reset();
    outputs_t expected;
    int       elapsed = 0;
    int       held_codes [8] = '{ARM, GAP, PH_A, PH_A_PASSIVE, PH_B, PH_B_PASSIVE,
                                 HOLD_E0, HOLD_E1};

    // inputs sit on a phase code with DROP high while RST_N is low
    clocks(1);
    check("reset held, first clock", row(REST, 1'b0, 6'd0));
    check_trim("reset held, trim", '{pins_lo, pins_hi, 1'b0, 5'(NOMINAL)});
    clocks(2);
    check("reset held, third clock", row(REST, 1'b0, 6'd0));
    check_value("READY in reset", actual.ready, 0);
    rst_n = 1'b1;
    clocks(1);
    check("reset released, sample pending", row(REST, 1'b0, 6'd0));
    clocks(1);
    check("phase held off after reset", row(REST, 1'b0, 6'd0));
    elapsed = 2;
    drop = 1'b0;

    // every code that drives an electrode or the DAC waits for READY
    foreach (held_codes[index]) begin
      enter(held_codes[index], 2);
      check($sformatf("code %0d before READY, accepted", held_codes[index]),
            row(REST, 1'b0, 6'd0));
      clocks(6);
      check($sformatf("code %0d before READY, held", held_codes[index]),
            row(REST, 1'b0, 6'd0));
      elapsed += 8;
    end

    // the dwell still counts from RST_N, and ARM follows READY
    enter(ARM, DWELL - elapsed);
    expected = row(REST, 1'b0, 6'd0);
    expected.rdiv = 1'b1;
    check("ARM held at the dwell after RST_N", expected);
    check_value("READY at the dwell after RST_N", actual.ready, 0);
    clocks(1);
    expected.ready = 1'b1;
    check("ARM held as READY rises", expected);
    clocks(1);
    check("ARM accepted after READY", row(ARM, 1'b0, 6'd0));
    enter(PH_A, 2);
    expected = row(PH_A, 1'b0, CODE_LO);
    expected.f1 = 1'b1;
    check("phase accepted after READY", expected);

    // asynchronous reset between edges
    #10;
    rst_n = 1'b0;
    #10;
    check("asynchronous reset", row(REST, 1'b0, 6'd0));
    check_value("READY cleared by RST_N", actual.ready, 0);
    state_in = 4'(REST);
    clocks(2);
    rst_n = 1'b1;
    clocks(4);
    check("rest after reset", row(REST, 1'b0, 6'd0));
    check_value("READY low after RST_N", actual.ready, 0);
    wait_ready();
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

    // trim pins reach the DAC at once outside the trim states
    pins_lo = 5'd2;
    pins_hi = 5'd29;
    #5;
    check("trim pins follow", row(PH_B, 1'b0, CODE_LO));
    pins_lo = 5'd13;
    pins_hi = 5'd22;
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

    // a one-clock glitch to a trim state starts no search
    enter(TRIM_HI, 1);
    enter(GAP, 1);
    check("glitch to TRIM_HI, first clock", row(GAP, 1'b0, 6'd0));
    clocks(1);
    check("glitch to TRIM_HI, second clock", row(GAP, 1'b0, 6'd0));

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

    // a trim state between RESTs restarts the dwell
    enter(REST, 40);
    enter(TRIM_LO, 4);
    enter(REST, DWELL);
    check("REST after TRIM_LO, one clock short", row(REST, 1'b0, 6'd0));
    clocks(1);
    check("REST after TRIM_LO, dwell passed", restored);

    // RST_N restarts the dwell, and READY rises one clock after RDIV
    enter(REST, 20);
    power_on_reset();
    clocks(DWELL - 1);
    check("REST one clock short of the dwell after RST_N", row(REST, 1'b0, 6'd0));
    clocks(1);
    restored.ready = 1'b0;
    check("REST after the dwell from RST_N", restored);
    clocks(1);
    restored.ready = 1'b1;
    check("READY after the dwell from RST_N", restored);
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
  // one, which no output may follow. CODE, RANGE and the trim pins are static.
  task automatic test_registered_outputs();
    outputs_t held;
    trim_t    trim_held;
    int       probe_codes [5] = '{PH_A, PH_B_PASSIVE, TRIM_LO, TRIM_HI, ARM};

    foreach (probe_codes[index]) begin
      enter(GAP, 4);
      enter(probe_codes[index], 12);
      #5;
      held = actual;
      trim_held = trim_actual;
      state_in  = ~state_in;
      drop      = !drop;
      #20;
      check($sformatf("inputs inverted in code %0d", probe_codes[index]), held);
      check_trim($sformatf("inputs inverted in code %0d, trim", probe_codes[index]),
                 trim_held);
      state_in  = ~state_in;
      drop      = !drop;
      clocks(1);
      check($sformatf("inputs restored in code %0d", probe_codes[index]), held);
    end
    enter(REST, 4);
  endtask

  // ------------------------------------------------------------------------------
  // Comparator-driven phases
  // ------------------------------------------------------------------------------

  // IBUS crosses V_DO at the falling edge before `decision_clock`, so the
  // comparator's first high decision is sampled at that clock. The second one
  // follows, and the latch shows one clock after it or at the end of the
  // blanking window.
  task automatic run_ramp(input int state_code, input int decision_clock);
    outputs_t expected;
    logic     passive = state_code == PH_A_PASSIVE || state_code == PH_B_PASSIVE;
    int       window  = passive ? BLANK_PASSIVE : BLANK_ACTIVE;
    int       latch   = decision_clock > window ? decision_clock + 2 : window + 2;
    string    label;

    from_model = 1'b1;
    enter(GAP, 4);
    enter(state_code, 2);
    ramp_start = $realtime;
    ramp_slope = (IBUS_START - V_DO) / ((decision_clock - 1) * PERIOD);
    for (int k = 1; k < latch + OVERLAP + 4; k++) begin
      clocks(1);
      expected = row(state_code, 1'b0, CODE_LO);
      expected.f0 = state_code == PH_B && k < FAST;
      expected.f1 = state_code == PH_A && k < FAST;
      if (k >= latch) begin
        expected.dropout = 1'b1;
        case (state_code)
          PH_A_PASSIVE: {expected.a1, expected.g1} = {1'b1, k < latch + OVERLAP};
          PH_B_PASSIVE: {expected.a0, expected.g0} = {1'b1, k < latch + OVERLAP};
          default: ;
        endcase
      end
      label = $sformatf("IBUS ramp in code %0d, decision at %0d, clock %0d",
                        state_code, decision_clock, k);
      check(label, expected);
    end

    // the comparator stops in GAP and holds its last decision
    enter(GAP, 3);
    check_value("DROP held in GAP", comparator, 1);
    from_model = 1'b0;
    ramp_slope = 0.0;
  endtask

  task automatic test_ramps();
    code = CODE_LO;
    range_sel = 1'b0;
    run_ramp(PH_A, 30);
    run_ramp(PH_B, 5);
    run_ramp(PH_A_PASSIVE, 4);
    run_ramp(PH_B_PASSIVE, 4);
    run_ramp(PH_A_PASSIVE, 60);
    run_ramp(PH_B_PASSIVE, 120);
    enter(REST, 4);
  endtask

  // ------------------------------------------------------------------------------
  // Trim search
  // ------------------------------------------------------------------------------

  int found_lo = NOMINAL;
  int found_hi = NOMINAL;
  logic done_lo = 1'b0;
  logic done_hi = 1'b0;

  // TRIM_Q and TRIM_DONE of the range that RANGE selects
  function automatic trim_t idle_trim();
    trim_t expected;
    expected.tl   = pins_lo;
    expected.th   = pins_hi;
    expected.done = range_sel ? done_hi : done_lo;
    expected.q    = 5'(range_sel ? found_hi : found_lo);
    return expected;
  endfunction

  // Trial codes of a successive approximation on the model's equations, and
  // the largest code whose TEST stays above VTRIM as its answer.
  int trials [TRIM_BITS];

  task automatic reference_search(input logic high_range, output int answer);
    int search_code = 0;
    int largest     = 0;

    for (int bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
      trials[TRIM_BITS - 1 - bit_index] = search_code | (1 << bit_index);
      if (!too_high(high_range, search_code | (1 << bit_index)))
        search_code |= 1 << bit_index;
    end
    for (int trim_code = 0; trim_code < 32; trim_code++)
      if (!too_high(high_range, trim_code)) largest = trim_code;
    check_value($sformatf("reference search in range %0d", high_range), search_code, largest);
    answer = search_code;
  endtask

  // Clock k counts the falling edges after the trim state is accepted. Trial j
  // drives the DAC from clock 64 j + 1 and clocks the comparator in its last
  // six clocks. DROPOUT at clock k carries the decision taken at clock k - 2,
  // or the one before when the comparator was stopped then.
  function automatic logic deciding(input int k);
    return k <= SEARCH_CLOCKS && (k - 1) % DECISION_CLOCKS >= DECISION_CLOCKS - WINDOW_CLOCKS;
  endfunction

  task automatic run_search(input logic high_range, input int expected_answer);
    int       answer;
    int       decided = -1;
    logic     held;
    int       applied [SEARCH_CLOCKS + 12];
    int       state_code = high_range ? TRIM_HI : TRIM_LO;
    outputs_t expected;
    trim_t    expected_trim;
    string    label;

    reference_search(high_range, answer);
    check_value($sformatf("answer of the model in range %0d", high_range), answer,
                expected_answer);

    from_model = 1'b1;
    range_sel = high_range;
    test_resistor = high_range ? R_TEST_HI : R_TEST_LO;
    enter(REST, 4);
    enter(state_code, 2);
    held = comparator;
    for (int k = 1; k < SEARCH_CLOCKS + 12; k++) begin
      clocks(1);
      applied[k] = k <= SEARCH_CLOCKS ? trials[(k - 1) / DECISION_CLOCKS] : answer;

      expected_trim.tl   = high_range ? pins_lo : 5'(applied[k]);
      expected_trim.th   = high_range ? 5'(applied[k]) : pins_hi;
      expected_trim.done = k > SEARCH_CLOCKS;
      expected_trim.q    = 5'(applied[k]);
      label = $sformatf("search in range %0d, clock %0d", high_range, k);
      check_trim(label, expected_trim);

      if (k >= 3 && deciding(k - 2))
        decided = applied[k - 2];
      expected = row(state_code, high_range, code);
      expected.cen = deciding(k);
      // before the first decision DROPOUT carries the comparator's last one
      expected.dropout = decided < 0 ? held : too_high(high_range, decided);
      if (k >= 3)
        check(label, expected);
    end

    if (high_range) {found_hi, done_hi} = {answer, 1'b1};
    else            {found_lo, done_lo} = {answer, 1'b1};

    // the pins take over the DAC trim again, and the result stays on TRIM_Q
    enter(REST, 2);
    from_model = 1'b0;
    check_trim($sformatf("after the search in range %0d", high_range), idle_trim());
    check(label, row(REST, high_range, code));
  endtask

  task automatic test_trim();
    trim_t expected;

    // nominal code and no result after RST_N
    enter(REST, 4);
    power_on_reset();
    clocks(2);
    for (int high_range = 0; high_range < 2; high_range++) begin
      range_sel = 1'(high_range);
      #1;
      check_trim($sformatf("after RST_N, RANGE %0d", high_range), idle_trim());
    end

    // the trim states need no divider restore, so both searches run before READY
    run_search(1'b0, ANSWER_LO);
    run_search(1'b1, ANSWER_HI);

    // TRIM_Q and TRIM_DONE follow RANGE at once
    for (int high_range = 0; high_range < 2; high_range++) begin
      range_sel = 1'(high_range);
      #1;
      check_trim($sformatf("both results, RANGE %0d", high_range), idle_trim());
    end

    // the pins keep driving the DAC through a pulse
    code = CODE_HI;
    wait_ready();
    enter(ARM, 4);
    enter(PH_A, 30);
    check_trim("in PH_A after the searches", idle_trim());
    check("in PH_A after the searches", row(PH_A, range_sel, CODE_HI));
    enter(GAP, 4);
    pins_lo = 5'd7;
    pins_hi = 5'd30;
    #1;
    check_trim("pins changed in GAP", idle_trim());
    enter(REST, 4);

    // a search left before its first decision clears the earlier result
    range_sel = 1'b1;
    drop = 1'b0;
    enter(TRIM_HI, 30);
    check_value("search in range 1 restarted, done", trim_actual.done, 0);
    enter(REST, 2);
    {found_hi, done_hi} = {NOMINAL, 1'b0};
    check_trim("search left before its first decision, RANGE 1", idle_trim());

    // a search left early keeps its done flag low
    // DROP held low keeps every trial bit, so three decisions leave code 30.
    enter(TRIM_HI, 3 + 3 * DECISION_CLOCKS);
    enter(REST, 2);
    done_hi = 1'b0;
    expected = idle_trim();
    expected.q = 5'd30;
    check_trim("search left after three decisions, RANGE 1", expected);
    range_sel = 1'b0;
    #1;
    check_trim("search left after three decisions, RANGE 0", idle_trim());

    // a direct change of trim state restarts the search in the new range
    from_model = 1'b1;
    test_resistor = R_TEST_LO;
    range_sel = 1'b1;
    enter(TRIM_HI, 40);
    enter(TRIM_LO, 2);
    clocks(1);
    check_value("TRIM_HI to TRIM_LO, first trial", trim_actual.tl, NOMINAL);
    check_value("TRIM_HI to TRIM_LO, high range back on its pins", trim_actual.th, pins_hi);
    clocks(SEARCH_CLOCKS);
    range_sel = 1'b0;
    #1;
    check_value("TRIM_HI to TRIM_LO, answer", trim_actual.q, found_lo);
    check_value("TRIM_HI to TRIM_LO, done", trim_actual.done, 1);
    range_sel = 1'b1;
    #1;
    check_value("TRIM_HI to TRIM_LO, high range left undone", trim_actual.done, 0);
    enter(REST, 4);
    from_model = 1'b0;

    // RST_N clears both results and returns the nominal code
    power_on_reset();
    {found_lo, found_hi, done_lo, done_hi} = {NOMINAL, NOMINAL, 1'b0, 1'b0};
    clocks(1);
    for (int high_range = 0; high_range < 2; high_range++) begin
      range_sel = 1'(high_range);
      #1;
      check_trim($sformatf("results cleared by RST_N, RANGE %0d", high_range), idle_trim());
    end
    range_sel = 1'b0;
    pins_lo = 5'd13;
    pins_hi = 5'd22;
    enter(REST, 4);
  endtask

  // ------------------------------------------------------------------------------
  // Reset in every state
  // ------------------------------------------------------------------------------

  // Each code is held long enough to restore the divider or finish a search,
  // and RST_N falls between edges.
  task automatic test_reset_in_states();
    from_model = 1'b1;
    range_sel = 1'b0;
    code = CODE_HI;
    for (int state_code = 0; state_code < 16; state_code++) begin
      test_resistor = state_code == TRIM_HI ? R_TEST_HI : R_TEST_LO;
      wait_ready();
      enter(GAP, 4);
      enter(state_code, SEARCH_CLOCKS + 8);
      #10;
      rst_n = 1'b0;
      #5;
      check($sformatf("RST_N in code %0d", state_code), row(REST, 1'b0, code));
      range_sel = 1'b0;
      check_trim($sformatf("RST_N in code %0d, trim, RANGE 0", state_code),
                 '{pins_lo, pins_hi, 1'b0, 5'(NOMINAL)});
      range_sel = 1'b1;
      #1;
      check_trim($sformatf("RST_N in code %0d, trim, RANGE 1", state_code),
                 '{pins_lo, pins_hi, 1'b0, 5'(NOMINAL)});
      range_sel = 1'b0;
      enter(REST, 2);
      rst_n = 1'b1;
      clocks(2);
      check($sformatf("RST_N released after code %0d", state_code), row(REST, 1'b0, code));
      check_value($sformatf("READY after RST_N in code %0d", state_code), actual.ready, 0);
    end
    from_model = 1'b0;
    code = CODE_LO;
    {found_lo, found_hi, done_lo, done_hi} = {NOMINAL, NOMINAL, 1'b0, 1'b0};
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
    test_ramps();
    test_trim();
    test_reset_in_states();

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
