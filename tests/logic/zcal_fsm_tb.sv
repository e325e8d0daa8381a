// Impedance calibration unit tests
`timescale 1ps/1ps

module zcal_fsm_tb;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Word clock
  logic clk = 1'b0;
  logic rst = 1'b0;
  always #4000 clk = ~clk;

  // Replica and comparator model
  // A leg of 34 main units and the code's units, 15 kohm a unit, as the replica at a tenth of the driver.
  real vdd         = 1.2;
  real strength    = 1.0;
  real zq_ohm      = 300.0;
  real offset_v    = 0.0;
  int  stuck       = -1;

  function automatic real replica_ohm(input logic [4:0] code);
    return strength * 15000.0 / (34.0 + real'(code));
  endfunction

  function automatic real replica_node(input logic pulldown_phase, input logic [4:0] pu, input logic [4:0] pd);
    real pull_up = replica_ohm(pu);
    if (!pulldown_phase) return vdd * zq_ohm / (zq_ohm + pull_up);
    return vdd * replica_ohm(pd) / (pull_up + replica_ohm(pd));
  endfunction

  // Nearest code to a target, searched over the whole range
  function automatic int nearest_code(input real target);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if ((replica_ohm(5'(code)) - target) ** 2 < (replica_ohm(5'(best)) - target) ** 2) best = code;
    return best;
  endfunction

  function automatic bit near(input int code, input int want);
    return code >= want - 1 && code <= want + 1;
  endfunction

  // Units under test
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic       swap, pulldown_phase, busy, done, fail;
  logic [4:0] pu_code, pd_code;

  zcal_fsm dut (
    .clk (clk), .rst (rst), .start (start), .comp (comp), .swap (swap), .pulldown_phase (pulldown_phase),
    .pu_code (pu_code), .pd_code (pd_code), .busy (busy), .done (done), .fail (fail)
  );

  logic       short_start = 1'b0;
  logic       short_comp = 1'b0;
  logic       short_swap, short_pulldown, short_busy, short_done, short_fail;
  logic [4:0] short_pu, short_pd;

  zcal_fsm #(.TIMEOUT(30)) short_timeout (
    .clk (clk), .rst (rst), .start (short_start), .comp (short_comp), .swap (short_swap),
    .pulldown_phase (short_pulldown), .pu_code (short_pu), .pd_code (short_pd), .busy (short_busy),
    .done (short_done), .fail (short_fail)
  );

  // Decide on each rising edge, as the latched StrongARM does
  // The offset is referred to the comparator's plus input, so the swap moves it to the other side.
  always @(posedge clk) begin
    real node, plus, minus;
    node = replica_node(pulldown_phase, pu_code, pd_code);
    plus  = swap ? vdd / 2.0 : node;
    minus = swap ? node : vdd / 2.0;
    if (stuck >= 0) comp <= #200 1'(stuck);
    else            comp <= #200 (plus + offset_v > minus);
  end

  // Give the time-out unit its own comparator so that it keeps searching
  always @(posedge clk) begin
    real node;
    node = replica_node(short_pulldown, short_pu, short_pd);
    short_comp <= #200 ((node > vdd / 2.0) ^ short_swap);
  end

  // Run one calibration and wait for the end
  task automatic calibrate(output int clocks);
    clocks = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (busy && clocks < 10000) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  // Check a calibration against the nearest codes
  task automatic expect_codes(input string name, input real want_zq);
    int clocks, pu_want, pd_want;
    string detail;
    zq_ohm = want_zq;
    calibrate(clocks);
    pu_want = nearest_code(want_zq);
    pd_want = nearest_code(replica_ohm(pu_code));
    $sformat(detail, "pu %0d (nearest %0d), pd %0d (nearest %0d), %0d clocks, done %b fail %b",
             pu_code, pu_want, pd_code, pd_want, clocks, done, fail);
    report(name, done && !fail && near(pu_code, pu_want)
                 && near(pd_code, pd_want), detail);
  endtask

  // Check that a calibration ends in fail
  task automatic expect_fail(input string name);
    int clocks;
    string detail;
    calibrate(clocks);
    $sformat(detail, "pu %0d, pd %0d, %0d clocks, done %b fail %b busy %b",
             pu_code, pd_code, clocks, done, fail, busy);
    report(name, fail && !done && !busy, detail);
  endtask

  initial begin
    int clocks, plain_code, offset_code;
    string detail;

    // Check the reset state
    $display("zcal_fsm_tb: reset");
    #500 rst = 1'b1;
    #1000;
    report("reset_outputs", busy === 1'b0 && done === 1'b0 && fail === 1'b0 && swap === 1'b0
           && pulldown_phase === 1'b0 && pu_code === 5'd16 && pd_code === 5'd16, "");
    #20000 rst = 1'b0;
    repeat (3) @(negedge clk);

    // Calibrate at the three process strengths
    $display("zcal_fsm_tb: nominal resistor");
    strength = 1.0;
    expect_codes("typical_300", 300.0);
    plain_code = pu_code;
    expect_codes("typical_297", 297.0);
    expect_codes("typical_303", 303.0);
    strength = 1.15;
    expect_codes("weak_process", 300.0);
    report("weak_process_higher_code", pu_code > plain_code, "");
    strength = 0.8;
    expect_codes("strong_process", 300.0);
    report("strong_process_lower_code", pu_code < plain_code, "");
    strength = 1.0;

    // Cancel a comparator offset by the swapped search
    $display("zcal_fsm_tb: comparator offset");
    offset_v = 0.025;
    expect_codes("offset_plus_25mv", 300.0);
    offset_code = pu_code;
    offset_v = -0.025;
    expect_codes("offset_minus_25mv", 300.0);
    $sformat(detail, "pu %0d and %0d against %0d without offset", offset_code, pu_code, plain_code);
    report("offset_cancelled", near(offset_code, plain_code)
           && near(pu_code, plain_code), detail);
    offset_v = 0.035;
    expect_codes("offset_plus_35mv", 300.0);
    offset_v = 0.06;
    zq_ohm = 300.0;
    expect_fail("offset_60mv_searches_disagree");
    offset_v = 0.15;
    expect_fail("offset_150mv_code_at_end");
    offset_v = 0.0;

    // Fail on an open or shorted resistor
    $display("zcal_fsm_tb: resistor faults");
    zq_ohm = 1.0e9;
    expect_fail("resistor_open");
    report("resistor_open_codes_mid", pu_code == 5'd16 && pd_code == 5'd16, "");
    zq_ohm = 0.01;
    expect_fail("resistor_shorted");

    // Fail on a stuck comparator
    $display("zcal_fsm_tb: stuck comparator");
    zq_ohm = 300.0;
    stuck = 0;
    expect_fail("comparator_stuck_low");
    stuck = 1;
    expect_fail("comparator_stuck_high");
    stuck = -1;

    // Recover after a fail
    expect_codes("recover_after_fail", 300.0);

    // Time out a run that can't finish in 30 clocks
    $display("zcal_fsm_tb: time-out");
    clocks = 0;
    @(negedge clk) short_start = 1'b1;
    @(negedge clk) short_start = 1'b0;
    while (short_busy && clocks < 1000) begin
      @(negedge clk);
      clocks++;
    end
    $sformat(detail, "busy for %0d clocks, fail %b done %b", clocks, short_fail, short_done);
    report("timeout", short_fail && !short_done && clocks == 30, detail);

    $display("zcal_fsm_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "zcal_fsm tests failed");
    $finish;
  end

endmodule
