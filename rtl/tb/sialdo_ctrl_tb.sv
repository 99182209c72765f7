// Self-checking testbench of the sequencer against a behavioural model of the analog side.
`timescale 1ns / 1ps

module sialdo_ctrl_tb;

  // ARCHITECTURE COUNTS
  localparam int SYNC_CLOCKS = 2;
  localparam int BIAS_CLOCKS = 30;
  localparam int VGOOD_CLOCKS = 80;
  localparam int BIT_CLOCKS = 12;
  localparam int RAMP_CLOCKS = 40;
  localparam int SETTLE_CLOCKS = 20;
  localparam int BITS = 5;
  localparam int FINAL_STEP = 1;
  localparam int MID_CODE = 16;
  localparam int TOP_CODE = 31;
  localparam int SLEW_CLOCKS = 4000;

  // Rising edges counted from the first one after EN and VGOOD are both high. With VGOOD
  // long high the search starts at SHORT_START, with both raised together at LONG_START.
  localparam int CAL_RISE = SYNC_CLOCKS + 1;
  localparam int SHORT_START = CAL_RISE + BIAS_CLOCKS;
  localparam int LONG_START = VGOOD_CLOCKS + 1;
  localparam int SEARCH_CLOCKS = BITS * BIT_CLOCKS;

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
  logic fault;
  logic cmp;
  logic pgood;
  logic slew;
  logic ready;
  logic strobe;
  logic cal;
  logic ss_done;
  logic [4:0] trim;

  sialdo_ctrl dut (
      .clk(clk),
      .en(en),
      .vgood(vgood),
      .fault(fault),
      .cmp(cmp),
      .pgood(pgood),
      .slew(slew),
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
  int strobe_number;                      // since EN, for the unknown decision
  int search_strobes;                     // since the search last started
  int unknown_strobe;                     // the decision made unknown on purpose, or -1

  initial begin
    trim_seen = 5'(MID_CODE);
    cal_seen = 1'b0;
    strobe_number = 0;
    search_strobes = 0;
    unknown_strobe = -1;
  end

  always @(trim) trim_seen <= #(SETTLE_NS) trim;
  always @(cal) cal_seen <= #(SETTLE_NS) cal;

  // A dip collapses S1A and S1B, so a decision taken during a fault comes out inverted.
  // cmp high means S1B is below S1A, and the SR latch holds the decision between strobes.
  always @(posedge strobe) begin : comparator
    real s1b_mv;
    logic decision;
    s1b_mv = ($itor(trim_seen) - MID_CODE + (cal_seen ? fraction : 0.0)) * LSB_MV - offset_mv;
    if ($isunknown(trim_seen) || $isunknown(cal_seen) || s1b_mv == 0.0) decision = 1'bx;
    else decision = (s1b_mv < 0.0);
    if (fault === 1'b1) decision = ~decision;
    if (strobe_number == unknown_strobe) decision = 1'bx;
    strobe_number = strobe_number + 1;
    search_strobes = search_strobes + 1;
    #(DECIDE_NS) cmp = decision;
  end

  // EXPECTED SEQUENCE
  // The edges of each phase follow from the inputs that the sequencer sampled, edge by edge.
  int searched_code;                      // last code below the calibrated balance
  int final_code;
  bit check_trim;
  bit expect_unknown;

  int edges;                              // since EN and VGOOD both rose
  int vgood_edges;                        // since VGOOD rose
  int bias_start;
  int search_start;                       // -1 until the search starts
  int ramp_start;                         // -1 outside the ramp and settle phases
  bit expect_cal;
  bit expect_ss_done;
  bit expect_ready;
  bit recovering;
  bit fault_sample;
  bit slew_sample;
  int slew_waited;                        // clocks the search has waited on SLEW since EN
  logic [1:0] pgood_samples;
  int restarts;
  int reruns;

  int failures;
  int checks;
  int unknown_decisions;
  realtime last_edge;

  initial begin
    edges = 0;
    vgood_edges = 0;
    failures = 0;
    checks = 0;
    unknown_decisions = 0;
    restarts = 0;
    reruns = 0;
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
    if (!expect_cal && n > CAL_RISE) return 5'(final_code);
    if (search_start < 0 || n < search_start + BIT_CLOCKS) return 5'(MID_CODE);
    decided = (n - search_start) / BIT_CLOCKS;
    kept = 5'(searched_code) & ~(5'b11111 >> decided);
    return kept | (5'b10000 >> decided);
  endfunction

  function automatic bit strobe_edge(input int n);
    int k;
    if (search_start < 0 || !expect_cal) return 1'b0;
    for (k = 0; k < BITS; k++)
      if (n == search_start + k * BIT_CLOCKS + BIT_CLOCKS - 1) return 1'b1;
    return 1'b0;
  endfunction

  // One edge of the expected sequence, from the samples the sequencer took at the edge before
  task automatic advance(input int n, input int vgood_before);
    bit fault_before;
    bit hold;
    logic [1:0] pgood_before;
    fault_before = fault_sample;
    pgood_before = pgood_samples;
    fault_sample = fault;
    pgood_samples = {pgood_samples[0], pgood};
    hold = slew_sample && (slew_waited < SLEW_CLOCKS);
    if (hold && expect_cal) slew_waited = slew_waited + 1;
    slew_sample = (slew === 1'b1);

    if (n == CAL_RISE) begin
      expect_cal = 1'b1;
      bias_start = n;
    end else if (expect_cal && fault_before) begin
      if (search_start >= 0) restarts = restarts + 1;
      bias_start = n;
      search_start = -1;
    end else if (expect_cal && search_start >= 0 && hold) begin
      restarts = restarts + 1;
      bias_start = n;
      search_start = -1;
    end else if (expect_cal && search_start < 0) begin
      if (n >= bias_start + BIAS_CLOCKS && vgood_before >= VGOOD_CLOCKS && !hold) begin
        search_start = n;
        search_strobes = 0;
      end
    end else if (expect_cal && n == search_start + SEARCH_CLOCKS) begin
      expect_cal = 1'b0;
      ramp_start = n;
    end else if (ramp_start >= 0 && n == ramp_start + RAMP_CLOCKS) begin
      expect_ss_done = 1'b1;
    end else if (ramp_start >= 0 && n == ramp_start + RAMP_CLOCKS + SETTLE_CLOCKS) begin
      expect_ready = 1'b1;
      ramp_start = -1;
    end else if (expect_ready && pgood_before == 2'b00) begin
      expect_ready = 1'b0;
      expect_ss_done = 1'b0;
      recovering = 1'b1;
    end else if (recovering && pgood_before[0]) begin
      recovering = 1'b0;
      ramp_start = n;
      reruns = reruns + 1;
    end
  endtask

  task automatic clear_expected();
    bias_start = -1;
    search_start = -1;
    ramp_start = -1;
    expect_cal = 1'b0;
    expect_ss_done = 1'b0;
    expect_ready = 1'b0;
    recovering = 1'b0;
    fault_sample = 1'b0;
    slew_sample = 1'b0;
    slew_waited = 0;
    pgood_samples = 2'b11;
  endtask

  initial clear_expected();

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
      compare("cal", {4'b0, cal}, {4'b0, expect_cal});
      compare("strobe", {4'b0, strobe}, {4'b0, strobe_edge(edges)});
      compare("ss_done", {4'b0, ss_done}, {4'b0, expect_ss_done});
      compare("ready", {4'b0, ready}, {4'b0, expect_ready});
      if (check_trim) compare("trim", trim, expected_trim(edges));
    end
  endtask

  // CLOCK BY CLOCK
  // A decision is taken at the edge that ends the STROBE clock.
  always @(posedge clk) begin
    int vgood_before;
    last_edge = $realtime;
    vgood_before = vgood_edges;
    if (vgood === 1'b1) vgood_edges = vgood_edges + 1;
    if (strobe === 1'b1 && run === 1'b1) begin
      checks = checks + 1;
      if ($isunknown(cmp)) begin
        unknown_decisions = unknown_decisions + 1;
        if (!expect_unknown) fail("cmp unknown at a decision");
      end
    end
    if (run === 1'b1) begin
      edges = edges + 1;
      advance(edges, vgood_before);
    end
    #1 check_outputs();
  end

  always @(negedge run) begin
    edges = 0;
    clear_expected();
  end

  always @(negedge vgood) vgood_edges = 0;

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

  task automatic wait_ready();
    wait_ready_within(400);
  endtask

  task automatic wait_ready_within(input int clocks);
    int limit;
    limit = edges + clocks;
    do begin
      @(posedge clk);
      #2;
    end while (ready !== 1'b1 && edges < limit);
    repeat (5) @(posedge clk);
    #2;
  endtask

  task automatic set_model(input real offset_lsb, input real fraction_value);
    offset_mv = offset_lsb * LSB_MV;
    fraction = fraction_value;
    searched_code = expected_code(offset_lsb, fraction_value);
    final_code = searched_code + FINAL_STEP;
    if (final_code > TOP_CODE) final_code = TOP_CODE;
  endtask

  // EN, and VGOOD unless it is high already, rise together between clock edges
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

  // VGOOD low, then high again for the given number of clocks before EN
  task automatic vgood_before_en(input int clocks);
    en = 1'b0;
    vgood = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF_PERIOD_NS);
    vgood = 1'b1;
    repeat (clocks) @(posedge clk);
  endtask

  task automatic check_end(input string name);
    compare({name, " trim"}, trim, 5'(final_code));
    compare({name, " ready"}, {4'b0, ready}, 5'b1);
    checks = checks + 1;
    if (search_strobes != BITS) fail($sformatf("%s: %0d strobes, expected %0d", name, search_strobes, BITS));
  endtask

  task automatic check_start(input string name, input int wanted);
    checks = checks + 1;
    if (search_start != wanted) fail($sformatf("%s: search at edge %0d, expected %0d", name, search_start, wanted));
  endtask

  task automatic full_sequence(input real offset_lsb, input real fraction_value);
    set_model(offset_lsb, fraction_value);
    release_run();
    wait_ready();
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
    wait_ready();
    check_end($sformatf("restart after %s cut at edge %0d", use_vgood ? "VGOOD" : "EN", cut_edge));
    drop_run(1'b0, 30.0);
  endtask

  // A sequence released, with FAULT (slew_line 0) or SLEW (slew_line 1) high for the given
  // time from just after the given edge
  task automatic pulse_after(input bit slew_line, input int at_edge, input real width_ns);
    release_run();
    wait_edges(at_edge);
    #(10.0);
    if (slew_line) slew = 1'b1;
    else fault = 1'b1;
    #(width_ns);
    if (slew_line) slew = 1'b0;
    else fault = 1'b0;
  endtask

  // FAULT high for the given time from the given edge; the search must be redone from the
  // start, or left alone once CAL has fallen
  task automatic fault_at(input int at_edge, input real width_ns, input bit in_cal);
    int restarts_before;
    set_model(-4.5, NOMINAL_FRACTION);
    restarts_before = restarts;
    pulse_after(1'b0, at_edge, width_ns);
    wait_ready();
    check_end($sformatf("fault of %0.0f ns at edge %0d", width_ns, at_edge));
    checks = checks + 1;
    if (in_cal && search_start <= SHORT_START) fail($sformatf("fault at edge %0d did not hold the bias phase", at_edge));
    if (!in_cal && restarts != restarts_before) fail($sformatf("fault at edge %0d restarted the search", at_edge));
    drop_run(1'b0, 30.0);
  endtask

  // SLEW high for the given time from the given edge: in the bias phase the search waits for
  // it, in the search it is redone from the start, and once CAL has fallen it is ignored
  task automatic slew_at(input int at_edge, input real width_ns, input int phase_kind);
    int restarts_before;
    int fall_edge;
    set_model(3.5, NOMINAL_FRACTION);
    restarts_before = restarts;
    pulse_after(1'b1, at_edge, width_ns);
    fall_edge = edges;
    wait_ready();
    check_end($sformatf("SLEW of %0.0f ns at edge %0d", width_ns, at_edge));
    checks = checks + 1;
    case (phase_kind)
      0: if (search_start <= fall_edge) fail($sformatf("SLEW at edge %0d did not hold the search", at_edge));
      1: if (restarts != restarts_before + 1) fail($sformatf("SLEW at edge %0d gave %0d restarts", at_edge, restarts - restarts_before));
      default: if (restarts != restarts_before) fail($sformatf("SLEW at edge %0d restarted the search", at_edge));
    endcase
    drop_run(1'b0, 30.0);
  endtask

  // PGOOD low for the given time once READY is high
  task automatic pgood_low(input real width_ns, input bit reruns_expected);
    int reruns_before;
    logic [4:0] code;
    set_model(5.5, NOMINAL_FRACTION);
    reruns_before = reruns;
    release_run();
    wait_ready();
    code = trim;
    @(posedge clk);
    #(20.0);
    pgood = 1'b0;
    #(width_ns);
    pgood = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    checks = checks + 1;
    if (reruns_expected && ready !== 1'b0) fail($sformatf("PGOOD low for %0.0f ns left READY high", width_ns));
    wait_ready();
    check_end($sformatf("PGOOD low for %0.0f ns", width_ns));
    compare("trim kept", trim, code);
    checks = checks + 1;
    if ((reruns - reruns_before) != (reruns_expected ? 1 : 0))
      fail($sformatf("PGOOD low for %0.0f ns gave %0d reruns", width_ns, reruns - reruns_before));
    drop_run(1'b0, 30.0);
  endtask

  int cut_edges[11];
  int fault_edges[10];
  int slew_edges[7];
  int lead_clocks[3];
  real fractions[3];

  initial begin : main
    int step;
    int phase;
    int unknown_before;

    // Drive run high first, because a VGOOD high from time 0 never gives the reset a negedge.
    en = 1'b1;
    vgood = 1'b1;
    fault = 1'b0;
    pgood = 1'b1;
    slew = 1'b0;
    cmp = 1'bx;
    offset_mv = 0.0;
    fraction = NOMINAL_FRACTION;
    #5;
    en = 1'b0;
    vgood = 1'b0;
    repeat (3) @(posedge clk);

    // EN AND VGOOD TOGETHER
    // The search waits for VGOOD's own count.
    set_model(2.5, NOMINAL_FRACTION);
    release_run();
    wait_ready();
    check_end("EN and VGOOD together");
    check_start("EN and VGOOD together", LONG_START);
    drop_run(1'b1, 40.0);

    // EN BEFORE VGOOD
    set_model(-3.5, NOMINAL_FRACTION);
    en = 1'b1;
    repeat (20) @(posedge clk);
    release_run();
    wait_ready();
    check_end("EN before VGOOD");
    check_start("EN before VGOOD", LONG_START);
    drop_run(1'b1, 40.0);

    // VGOOD SHORTLY BEFORE EN
    lead_clocks[0] = 10;
    lead_clocks[1] = 35;
    lead_clocks[2] = 60;
    foreach (lead_clocks[i]) begin
      step = lead_clocks[i];
      vgood_before_en(step);
      set_model(1.5, NOMINAL_FRACTION);
      release_run();
      wait_ready();
      check_end($sformatf("VGOOD %0d clocks before EN", step));
      check_start($sformatf("VGOOD %0d clocks before EN", step),
                  (LONG_START - step - 1 > SHORT_START) ? LONG_START - step - 1 : SHORT_START);
      drop_run(1'b0, 30.0);
    end

    // VGOOD LONG BEFORE EN
    // VGOOD stays high from here on between sequences, so the search starts after the bias phase.
    vgood_before_en(VGOOD_CLOCKS + 20);
    set_model(-0.5, NOMINAL_FRACTION);
    release_run();
    wait_ready();
    check_end("VGOOD long before EN");
    check_start("VGOOD long before EN", SHORT_START);
    drop_run(1'b0, 30.0);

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
    cut_edges[1] = CAL_RISE + 15;                           // bias
    cut_edges[2] = SHORT_START + 5;                         // each bit
    cut_edges[3] = SHORT_START + BIT_CLOCKS + 5;
    cut_edges[4] = SHORT_START + 2 * BIT_CLOCKS + 5;
    cut_edges[5] = SHORT_START + 3 * BIT_CLOCKS + 5;
    cut_edges[6] = SHORT_START + 4 * BIT_CLOCKS + 5;
    cut_edges[7] = SHORT_START + 2 * BIT_CLOCKS + BIT_CLOCKS - 1;  // STROBE high
    cut_edges[8] = SHORT_START + SEARCH_CLOCKS + 20;        // soft start
    cut_edges[9] = SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + 10;  // settle
    cut_edges[10] = SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + SETTLE_CLOCKS + 10;  // done
    foreach (cut_edges[phase]) begin
      restart(cut_edges[phase], 1'b0, 30.0);
      restart(cut_edges[phase], 1'b1, 70.0);
      vgood_before_en(VGOOD_CLOCKS + 2);
    end

    // FAULT IN EVERY PHASE
    // While CAL is high a fault restarts the bias phase, so the search is redone in full.
    fault_edges[0] = CAL_RISE + 1;                          // bias
    fault_edges[1] = CAL_RISE + BIAS_CLOCKS - 2;            // end of bias
    fault_edges[2] = SHORT_START + 3;                       // each bit
    fault_edges[3] = SHORT_START + BIT_CLOCKS + 6;
    fault_edges[4] = SHORT_START + 2 * BIT_CLOCKS + 9;
    fault_edges[5] = SHORT_START + 3 * BIT_CLOCKS + BIT_CLOCKS - 3;  // seen as STROBE would rise
    fault_edges[6] = SHORT_START + SEARCH_CLOCKS - 2;       // seen at the last decision
    fault_edges[7] = SHORT_START + SEARCH_CLOCKS + 5;       // soft start
    fault_edges[8] = SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + 5;  // settle
    fault_edges[9] = SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + SETTLE_CLOCKS + 5;  // done
    foreach (fault_edges[phase]) begin
      fault_at(fault_edges[phase], 210.0, phase < 7);
      fault_at(fault_edges[phase], 1000.0, phase < 7);
    end

    // SLEW IN EVERY PHASE
    // In the bias phase the search waits for SLEW to fall; in the search SLEW restarts it.
    slew_edges[0] = CAL_RISE + 1;                           // bias
    slew_edges[1] = CAL_RISE + BIAS_CLOCKS - 2;             // end of bias
    slew_edges[2] = SHORT_START + 3;                        // first bit
    slew_edges[3] = SHORT_START + 3 * BIT_CLOCKS + BIT_CLOCKS - 3;  // seen as STROBE would rise
    slew_edges[4] = SHORT_START + SEARCH_CLOCKS - 2;        // seen at the last decision
    slew_edges[5] = SHORT_START + SEARCH_CLOCKS + 5;        // soft start
    slew_edges[6] = SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + SETTLE_CLOCKS + 5;  // done
    foreach (slew_edges[phase]) begin
      slew_at(slew_edges[phase], 250.0, (phase < 2) ? 0 : (phase < 5) ? 1 : 2);
      slew_at(slew_edges[phase], 6000.0, (phase < 2) ? 0 : (phase < 5) ? 1 : 2);
    end

    // SLEW HIGH FOR GOOD
    // Ripple can hold SLEW high; the search then starts once it has waited SLEW_CLOCKS.
    set_model(-1.5, NOMINAL_FRACTION);
    slew = 1'b1;
    release_run();
    wait_ready_within(SLEW_CLOCKS + 400);
    check_end("SLEW high for good");
    check_start("SLEW high for good", CAL_RISE + 1 + SLEW_CLOCKS);
    slew = 1'b0;
    drop_run(1'b0, 30.0);

    // POWER GOOD IN DONE
    // One low sample is ignored; two lower READY and SSDONE, and the soft start reruns.
    pgood_low(60.0, 1'b0);
    pgood_low(150.0, 1'b0);
    pgood_low(250.0, 1'b1);
    pgood_low(5000.0, 1'b1);

    // POWER GOOD BEFORE DONE
    set_model(-6.5, NOMINAL_FRACTION);
    pgood = 1'b0;
    release_run();
    wait_edges(SHORT_START + SEARCH_CLOCKS + RAMP_CLOCKS + 5);
    pgood = 1'b1;
    wait_ready();
    check_end("PGOOD low until SETTLE");
    drop_run(1'b0, 30.0);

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
      wait_ready();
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
