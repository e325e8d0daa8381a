// PRBS checker unit test
`timescale 1ps/1ps

module prbs_check_tb;

  int passed = 0;
  int failed = 0;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        long_mode = 1'b0;
  logic        restart = 1'b0;
  logic        clear = 1'b0;
  logic        count_enable = 1'b0;
  logic        tally = 1'b1;
  logic [15:0] word = '0;
  logic        locked, error_seen;
  logic [15:0] errors;

  always #4000 clk = ~clk;

  prbs_check dut (
    .clk (clk), .rst (rst), .long_mode (long_mode), .restart (restart), .clear (clear),
    .count_enable (count_enable), .tally (tally), .word (word), .locked (locked),
    .error_seen (error_seen), .errors (errors)
  );

  // Words given to the checker to lock before any is counted, as in the scan
  localparam int SYNC_WORDS = 8;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Make a bit stream from its own register, independent of prbs_gen
  localparam int BITS = 16 * 400;
  bit stream[BITS + 16];

  task automatic make_stream(input bit long, input int seed);
    bit [14:0] state;
    state = 15'(seed) | 15'd1;
    for (int n = 0; n < BITS + 16; n++) begin
      bit next;
      next = long ? (state[14] ^ state[13]) : (state[6] ^ state[5]);
      stream[n] = next;
      state = {state[13:0], next};
    end
  endtask

  // Restart the checker and feed words from a bit offset
  // kind: 0 the stream, 1 stuck at 0, 2 stuck at 1, 3 random. Words are
  // counted after the first SYNC_WORDS.
  task automatic feed(input bit long, input int offset, input int words, input int kind,
                      input int flip_every, output int flips);
    flips = 0;
    long_mode = long;
    rst = 1'b1;
    @(negedge clk) rst = 1'b0;
    clear = 1'b0;
    for (int k = 0; k < words; k++) begin
      count_enable = k >= SYNC_WORDS;
      for (int j = 0; j < 16; j++) begin
        case (kind)
          0: word[j] = stream[offset + 16 * k + j];
          1: word[j] = 1'b0;
          2: word[j] = 1'b1;
          default: word[j] = 1'($urandom);
        endcase
      end

      // Flip one bit, walking its position, once locked
      if (flip_every > 0 && k >= 24 && k % flip_every == 0) begin
        word[(k * 7) % 16] = ~word[(k * 7) % 16];
        flips++;
      end
      @(negedge clk);
    end
    count_enable = 1'b0;

    // Let the last word reach the counter
    @(negedge clk);
  endtask

  initial begin
    int flips, bad, most, seen;
    bit all_locked, restart_ok;

    repeat (2) @(negedge clk);

    // Clean streams at every bit offset, counted from reset
    for (int mode = 0; mode < 2; mode++) begin
      make_stream(mode == 1, mode == 1 ? 15'h1234 : 15'h5b);
      bad = 0;
      most = 0;
      all_locked = 1'b1;
      for (int offset = 0; offset < 16; offset++) begin
        feed(mode == 1, offset, 120, 0, 0, flips);
        if (errors != 0) bad++;
        if (errors > most) most = errors;
        if (!locked) all_locked = 1'b0;
      end
      report($sformatf("prbs%0d_clean_any_offset", mode == 1 ? 15 : 7), bad == 0 && all_locked,
             $sformatf("(%0d of 16 offsets with errors, most %0d, all locked %0d)", bad, most, all_locked));
    end

    // Injected errors counted exactly
    for (int mode = 0; mode < 2; mode++) begin
      make_stream(mode == 1, mode == 1 ? 15'h0f0f : 15'h33);
      feed(mode == 1, 5, 300, 0, 5, flips);
      report($sformatf("prbs%0d_injected", mode == 1 ? 15 : 7), errors == 16'(flips) && locked,
             $sformatf("(%0d counted, %0d injected)", errors, flips));
    end

    // Dead lanes count every bit of every word in either mode
    for (int mode = 0; mode < 2; mode++) begin
      feed(mode == 1, 0, SYNC_WORDS + 50, 1, 0, flips);
      report($sformatf("prbs%0d_stuck_at_0", mode == 1 ? 15 : 7), errors == 16'd800 && !locked,
             $sformatf("(%0d errors in 800 bits)", errors));
      feed(mode == 1, 0, SYNC_WORDS + 50, 2, 0, flips);
      report($sformatf("prbs%0d_stuck_at_1", mode == 1 ? 15 : 7), errors == 16'd800 && !locked,
             $sformatf("(%0d errors in 800 bits)", errors));
      feed(mode == 1, 0, SYNC_WORDS + 50, 3, 0, flips);
      report($sformatf("prbs%0d_random", mode == 1 ? 15 : 7), errors == 16'd800 && !locked,
             $sformatf("(%0d errors in 800 bits)", errors));
    end

    // A restart locks again on another stream, as when the scan moves to the next lane
    make_stream(1'b0, 15'h5b);
    feed(1'b0, 0, 40, 0, 0, flips);
    restart_ok = locked;
    @(negedge clk) restart = 1'b1;
    for (int k = 0; k < 16; k++) word[k] = stream[16 * 200 + 3 + k];
    @(negedge clk) restart = 1'b0;
    restart_ok = restart_ok && !locked;
    for (int w = 1; w <= SYNC_WORDS + 40; w++) begin
      for (int k = 0; k < 16; k++) word[k] = stream[16 * (200 + w) + 3 + k];
      count_enable = w > SYNC_WORDS;
      seen = seen + error_seen;
      @(negedge clk);
    end
    count_enable = 1'b0;
    @(negedge clk);
    report("prbs_restart", restart_ok && locked && errors == 16'd0 && seen == 0,
           $sformatf("(locked %0d, %0d errors, %0d words seen with errors)", locked, errors, seen));

    // Errors are seen without a tally, and only the tally counts them
    make_stream(1'b1, 15'h0f0f);
    tally = 1'b0;
    feed(1'b1, 5, 300, 0, 5, flips);
    tally = 1'b1;
    report("prbs_no_tally", errors == 16'd0 && flips > 0, $sformatf("(%0d counted of %0d injected)", errors, flips));

    // A clear empties the counter
    feed(1'b0, 0, 20, 1, 0, flips);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    report("prbs_clear", errors == 16'd0, $sformatf("(%0d after clear)", errors));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "PRBS checker tests failed");
    $finish;
  end

endmodule
