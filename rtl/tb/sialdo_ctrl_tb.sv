// Self-checking testbench of the sequencer against a behavioural model of the analog side.
`timescale 1ns / 1ps

module sialdo_ctrl_tb;

  // ARCHITECTURE COUNTS
  localparam int SYNC_CLOCKS = 2;
  localparam int BIAS_CLOCKS = 80;
  localparam int BIT_CLOCKS = 12;
  localparam int RAMP_CLOCKS = 40;
  localparam int SETTLE_CLOCKS = 20;
  localparam int BITS = 5;
  localparam int FINAL_STEP = 1;
  localparam int MID_CODE = 16;
  localparam int TOP_CODE = 31;

  // Rising edges counted from the first one after EN and VGOOD are both high
  localparam int CAL_RISE = SYNC_CLOCKS + 1;
  localparam int SEARCH_START = CAL_RISE + BIAS_CLOCKS;
  localparam int CAL_FALL = SEARCH_START + BITS * BIT_CLOCKS;
  localparam int SS_DONE_RISE = CAL_FALL + RAMP_CLOCKS;
  localparam int READY_RISE = SS_DONE_RISE + SETTLE_CLOCKS;

  // TIMING
  localparam real HALF_PERIOD_NS = 50.0;  // 10 MHz
  localparam real SETTLE_NS = 900.0;      // S1B after a code or CAL change
  localparam real DECIDE_NS = 40.0;       // comparator, STROBE rise to OUT
  localparam real TIMEOUT_NS = 50.0e6;

  // ANALOG MODEL
  localparam real LSB_MV = 0.87;          // one code, referred to VOUT
  localparam real NOMINAL_FRACTION = 0.35;

  logic clk;
  logic en;
  logic vgood;
  logic cmp;
  logic ready;
  logic strobe;
  logic cal;
  logic ss_done;
  logic [4:0] trim;

  sialdo_ctrl dut (
      .clk(clk),
      .en(en),
      .vgood(vgood),
      .cmp(cmp),
      .ready(ready),
      .strobe(strobe),
      .cal(cal),
      .ss_done(ss_done),
      .trim(trim)
  );

  logic run;
  assign run = en & vgood;

  initial clk = 1'b0;
  always #(HALF_PERIOD_NS) clk = ~clk;

  // Offset at the first stage, and the fractional unit that sits on S1B while CAL is high
  real offset_mv;
  real fraction;
  logic [4:0] trim_seen;
  logic cal_seen;
  int strobe_number;
  int unknown_strobe;                     // the decision made unknown on purpose, or -1

  initial begin
    trim_seen = 5'(MID_CODE);
    cal_seen = 1'b0;
    strobe_number = 0;
    unknown_strobe = -1;
  end

  always @(trim) trim_seen <= #(SETTLE_NS) trim;
  always @(cal) cal_seen <= #(SETTLE_NS) cal;

  // cmp high means S1B is below S1A, and the SR latch holds the decision between strobes
  always @(posedge strobe) begin : comparator
    real s1b_mv;
    logic decision;
    s1b_mv = ($itor(trim_seen) - MID_CODE + (cal_seen ? fraction : 0.0)) * LSB_MV - offset_mv;
    if ($isunknown(trim_seen) || $isunknown(cal_seen) || s1b_mv == 0.0) decision = 1'bx;
    else decision = (s1b_mv < 0.0);
    if (strobe_number == unknown_strobe) decision = 1'bx;
    strobe_number = strobe_number + 1;
    #(DECIDE_NS) cmp = decision;
  end

  // EXPECTED SEQUENCE
  int searched_code;                      // last code below the calibrated balance
  int final_code;
  bit check_trim;
  bit expect_unknown;

  int edges;
  int failures;
  int checks;
  int unknown_decisions;
  realtime last_edge;

  initial begin
    edges = 0;
    failures = 0;
    checks = 0;
    unknown_decisions = 0;
    check_trim = 1'b1;
    expect_unknown = 1'b0;
    last_edge = 0;
  end

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic int expected_code(input real offset_lsb, input real fraction_value);
    real balance;
    int below;
    balance = MID_CODE + offset_lsb - fraction_value;
    below = $rtoi($ceil(balance)) - 1;
    if (below < 0) below = 0;
    if (below > TOP_CODE) below = TOP_CODE;
    return below;
  endfunction

  function automatic logic [4:0] expected_trim(input int n);
    int decided;
    logic [4:0] kept;
    if (n >= CAL_FALL) return 5'(final_code);
    if (n < SEARCH_START + BIT_CLOCKS) return 5'(MID_CODE);
    decided = (n - SEARCH_START) / BIT_CLOCKS;
    kept = 5'(searched_code) & ~(5'b11111 >> decided);
    return kept | (5'b10000 >> decided);
  endfunction

  function automatic bit strobe_edge(input int n);
    int k;
    for (k = 0; k < BITS; k++)
      if (n == SEARCH_START + k * BIT_CLOCKS + BIT_CLOCKS - 1) return 1'b1;
    return 1'b0;
  endfunction

  task automatic compare(input string name, input logic [4:0] actual, input logic [4:0] wanted);
    checks = checks + 1;
    if (actual !== wanted)
      fail($sformatf("%s is %b, expected %b at edge %0d", name, actual, wanted, edges));
  endtask

  task automatic check_reset_values();
    compare("cal", {4'b0, cal}, 5'b0);
    compare("strobe", {4'b0, strobe}, 5'b0);
    compare("ss_done", {4'b0, ss_done}, 5'b0);
    compare("ready", {4'b0, ready}, 5'b0);
    compare("trim", trim, 5'(MID_CODE));
  endtask

  task automatic check_outputs();
    if (!run) begin
      check_reset_values();
    end else begin
      compare("cal", {4'b0, cal}, {4'b0, (edges >= CAL_RISE && edges < CAL_FALL)});
      compare("strobe", {4'b0, strobe}, {4'b0, strobe_edge(edges)});
      compare("ss_done", {4'b0, ss_done}, {4'b0, (edges >= SS_DONE_RISE)});
      compare("ready", {4'b0, ready}, {4'b0, (edges >= READY_RISE)});
      if (check_trim) compare("trim", trim, expected_trim(edges));
    end
  endtask

  // CLOCK BY CLOCK
  // A decision is taken at the edge that ends the STROBE clock.
  always @(posedge clk) begin
    last_edge = $realtime;
    if (strobe === 1'b1 && run === 1'b1) begin
      checks = checks + 1;
      if ($isunknown(cmp)) begin
        unknown_decisions = unknown_decisions + 1;
        if (!expect_unknown) fail("cmp unknown at a decision");
      end
    end
    if (run === 1'b1) edges = edges + 1;
    #1 check_outputs();
  end

  always @(negedge run) edges = 0;

  // Outputs are registered, so they move only on a clock edge or at reset.
  always @(strobe or cal or ss_done or ready or trim) begin
    if (run === 1'b1 && $realtime != last_edge) fail("output changed between clock edges");
  end

  // STIMULUS
  task automatic wait_edges(input int target);
    do begin
      @(posedge clk);
      #2;
    end while (edges < target);
  endtask

  task automatic set_model(input real offset_lsb, input real fraction_value);
    offset_mv = offset_lsb * LSB_MV;
    fraction = fraction_value;
    searched_code = expected_code(offset_lsb, fraction_value);
    final_code = searched_code + FINAL_STEP;
    if (final_code > TOP_CODE) final_code = TOP_CODE;
  endtask

  task automatic release_run();
    @(posedge clk);
    #(HALF_PERIOD_NS);
    strobe_number = 0;
    en = 1'b1;
    vgood = 1'b1;
  endtask

  task automatic drop_run(input bit use_vgood, input real delay_ns);
    @(posedge clk);
    #(delay_ns);
    if (use_vgood) vgood = 1'b0;
    else en = 1'b0;
    #1 check_reset_values();
    repeat (3) @(posedge clk);
  endtask

  task automatic check_end(input string name);
    compare({name, " trim"}, trim, 5'(final_code));
    compare({name, " ready"}, {4'b0, ready}, 5'b1);
    checks = checks + 1;
    if (strobe_number != BITS) fail($sformatf("%s: %0d strobes, expected %0d", name, strobe_number, BITS));
  endtask

  task automatic full_sequence(input real offset_lsb, input real fraction_value);
    set_model(offset_lsb, fraction_value);
    release_run();
    wait_edges(READY_RISE + 5);
    check_end($sformatf("offset %0.1f LSB, fraction %0.2f", offset_lsb, fraction_value));
    drop_run(1'b0, 30.0);
  endtask

  // One sequence cut at the given edge by EN or VGOOD, then a full one with another offset
  task automatic restart(input int cut_edge, input bit use_vgood, input real delay_ns);
    set_model(7.5, NOMINAL_FRACTION);
    release_run();
    wait_edges(cut_edge);
    drop_run(use_vgood, delay_ns);
    set_model(-9.5, NOMINAL_FRACTION);
    release_run();
    wait_edges(READY_RISE + 5);
    check_end($sformatf("restart after %s cut at edge %0d", use_vgood ? "VGOOD" : "EN", cut_edge));
    drop_run(1'b0, 30.0);
  endtask

  int cut_edges[11];
  real fractions[3];

  initial begin : main
    int step;
    int phase;
    int unknown_before;
    real offset_lsb;

    // Drive run high first, because a VGOOD high from time 0 never gives the reset a negedge.
    en = 1'b1;
    vgood = 1'b1;
    cmp = 1'bx;
    offset_mv = 0.0;
    fraction = NOMINAL_FRACTION;
    #5;
    en = 1'b0;
    vgood = 1'b0;
    repeat (3) @(posedge clk);

    // OFFSET SWEEP
    fractions[0] = 0.25;
    fractions[1] = NOMINAL_FRACTION;
    fractions[2] = 0.45;
    foreach (fractions[f]) begin
      for (step = -32; step <= 30; step++) full_sequence(step * 0.5, fractions[f]);
    end

    // BEYOND THE RANGE
    full_sequence(-20.0, NOMINAL_FRACTION);
    full_sequence(-16.5, NOMINAL_FRACTION);
    full_sequence(15.5, NOMINAL_FRACTION);
    full_sequence(16.0, NOMINAL_FRACTION);
    full_sequence(20.0, NOMINAL_FRACTION);

    // CUT IN EVERY PHASE
    cut_edges[0] = 1;                                       // synchroniser
    cut_edges[1] = CAL_RISE + 40;                           // bias
    cut_edges[2] = SEARCH_START + 5;                        // each bit
    cut_edges[3] = SEARCH_START + BIT_CLOCKS + 5;
    cut_edges[4] = SEARCH_START + 2 * BIT_CLOCKS + 5;
    cut_edges[5] = SEARCH_START + 3 * BIT_CLOCKS + 5;
    cut_edges[6] = SEARCH_START + 4 * BIT_CLOCKS + 5;
    cut_edges[7] = SEARCH_START + 2 * BIT_CLOCKS + BIT_CLOCKS - 1;  // STROBE high
    cut_edges[8] = CAL_FALL + 20;                           // soft start
    cut_edges[9] = SS_DONE_RISE + 10;                       // settle
    cut_edges[10] = READY_RISE + 10;                        // done
    foreach (cut_edges[phase]) begin
      restart(cut_edges[phase], 1'b0, 30.0);
      restart(cut_edges[phase], 1'b1, 70.0);
    end

    // UNKNOWN DECISION
    // Each decision in turn is made unknown, and it must reach trim rather than be read as 0.
    // The model then decides on an unknown code, so every later decision is unknown too.
    for (step = 0; step < BITS; step++) begin
      set_model(3.5, NOMINAL_FRACTION);
      unknown_before = unknown_decisions;
      check_trim = 1'b0;
      expect_unknown = 1'b1;
      unknown_strobe = step;
      release_run();
      wait_edges(READY_RISE + 5);
      checks = checks + 2;
      if (unknown_decisions == unknown_before) fail($sformatf("unknown decision %0d not seen", step));
      if (!$isunknown(trim)) fail($sformatf("unknown decision %0d ended on the known code %b", step, trim));
      drop_run(1'b0, 30.0);
    end
    unknown_strobe = -1;
    expect_unknown = 1'b0;
    check_trim = 1'b1;
    full_sequence(-2.5, NOMINAL_FRACTION);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(TIMEOUT_NS);
    $display("bench timed out before its last check");
    $fatal(1);
  end

endmodule
