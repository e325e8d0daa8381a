// Slice logic loopback test
`timescale 1ps/1ps

module slice_tb;

  int passed = 0;
  int failed = 0;

  // Loopback timing
  localparam int LATENCY   = 4;      // word clocks from TX word to RX word
  localparam int SIDEBAND  = 3;      // word clocks each way on the sideband
  localparam int STEP_PS   = 10;     // deskew step
  localparam int CLOCK_PS  = 160;    // clock path, the data path at code 16
  localparam int BUFFER    = 8192;   // bits kept per lane
  localparam int EYE_HALF  = 100;    // mission eye, either side of the centre

  // Lanes whose eye never opens
  localparam int STUCK_LOW  = 5;
  localparam int STUCK_HIGH = 9;
  localparam int RANDOM     = 12;

  logic              clk = 1'b0;
  logic              tx_clk;
  logic              rst = 1'b1;
  logic [17:0][15:0] rx_word = '0;
  logic              zcal_comp = 1'b0;
  logic              sb_ack;
  logic              tx_mission_req;
  logic [15:0][15:0] tx_word = '0;
  logic              tx_valid = 1'b0;
  logic [7:0]        reg_addr = '0;
  logic [15:0]       reg_wdata = '0;
  logic              reg_write = 1'b0;

  logic [15:0][15:0] rx_data;
  logic              rx_valid, tx_ready, tx_clock_park;
  logic [17:0][3:0]  rx_slip;
  logic [17:0][4:0]  deskew_code;
  logic              rx_lanes_on, zcal_swap, zcal_pulldown, zcal_enable;
  logic              rx_back_reset, rx_clock_request;
  logic [4:0]        pu_code, pd_code;
  logic              sb_req, tx_mission_ack, tx_train;
  logic [17:0][15:0] tx_lane_word;
  logic              trained, zcal_fail, track_locked, track_saturated;
  logic [17:0]       lane_timeout;
  logic [15:0]       reg_rdata;

  // Loop back on one word clock; the clock is never parked here
  always #4000 clk = ~clk;
  assign tx_clk = clk;

  slice_logic dut (.*);

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Lane timing: rise skew, fall minus rise, and a bit offset
  // A lane's offset moves its word boundary earlier, so a slip of the same
  // size removes it and every lane keeps the same word latency.
  int skew_ps[18];
  int split_ps[18];
  int offset_bits[18];
  int drift_ps = 0;

  // RX back-end start: the clock gate request must rise only after the back ends' reset is released
  int reset_released = -1, request_raised = -1, request_dropped = 0, start_clocks = 0;
  always @(posedge tx_clk) if (!rst) begin
    start_clocks++;
    if (!rx_back_reset && reset_released < 0) reset_released = start_clocks;
    if (rx_clock_request && request_raised < 0) request_raised = start_clocks;
    if (!rx_clock_request && request_raised >= 0) request_dropped++;
  end

  // Scenario from the command line
  string scenario = "normal";
  bit    zcal_open, track_dead;
  int    jitter_ps = 0;
  int    jitter_seed = 7;

  bit tx_bits[18][BUFFER];
  bit tx_mode[BUFFER / 16];
  int word_index = 0;

  // Replica impedance against the 300 ohm resistor, 30 ohm codes 16 and 14
  function automatic real pullup_ohm(input int code);
    return 300.0 * (34.0 + 16.0) / (34.0 + code);
  endfunction

  function automatic real pulldown_ohm(input int code);
    return 300.0 * (34.0 + 14.0) / (34.0 + code);
  endfunction

  always_comb begin
    bit above;
    if (zcal_open)          above = 1'b1;
    else if (!zcal_pulldown) above = 300.0 > pullup_ohm(pu_code);
    else                above = pulldown_ohm(pd_code) > pullup_ohm(pu_code);
    zcal_comp = zcal_enable ? above ^ zcal_swap : 1'b0;
  end

  // Note the replica being enabled
  bit zcal_enabled = 1'b0;
  always @(posedge clk) if (zcal_enable === 1'b1) zcal_enabled <= 1'b1;

  // Carry the sideband with a fixed latency
  logic [SIDEBAND-1:0] req_line = '0, ack_line = '0;
  always @(posedge clk) begin
    req_line <= {req_line[SIDEBAND-2:0], sb_req};
    ack_line <= {ack_line[SIDEBAND-2:0], tx_mission_ack};
  end
  assign tx_mission_req = req_line[SIDEBAND-1];
  assign sb_ack         = ack_line[SIDEBAND-1];

  function automatic bit sent(input int lane, input int n);
    return tx_bits[lane][((n % BUFFER) + BUFFER) % BUFFER];
  endfunction

  // Decide one received bit from the lane's timing
  // In training the sampler sits on the edge before bit n and reads bit n
  // once the edge has passed. In mission it reads bit n only inside the eye.
  function automatic bit sample(input int lane, input int n);
    int  data_ps;
    bit  training;
    if (lane == STUCK_LOW)  return 1'b0;
    if (lane == STUCK_HIGH) return 1'b1;
    if (lane == RANDOM)     return 1'($urandom);
    if (lane == 17 && track_dead) return 1'b1;
    training = (lane == 17) ? 1'b1 : tx_mode[((n / 16) % (BUFFER / 16) + BUFFER / 16) % (BUFFER / 16)];
    data_ps = skew_ps[lane] + drift_ps + int'(deskew_code[lane]) * STEP_PS - CLOCK_PS;
    if (sent(lane, n) == 1'b0) data_ps += split_ps[lane];
    if (jitter_ps != 0) data_ps += $dist_normal(jitter_seed, 0, jitter_ps);
    if (training)
      return data_ps < 0 ? sent(lane, n) : sent(lane, n - 1);
    if (data_ps >= EYE_HALF)  return sent(lane, n - 1);
    if (data_ps <= -EYE_HALF) return sent(lane, n + 1);
    return sent(lane, n);
  endfunction

  // Record what the TX sends and build what the RX receives
  logic [18*16-1:0] sent_flat, received_flat;
  assign sent_flat = tx_lane_word;

  always @(negedge clk) if (!rst) begin
    for (int lane = 0; lane < 18; lane++)
      for (int j = 0; j < 16; j++)
        tx_bits[lane][(16 * word_index + j) % BUFFER] = sent_flat[16 * lane + j];
    tx_mode[word_index % (BUFFER / 16)] = tx_train;
    for (int lane = 0; lane < 18; lane++)
      for (int j = 0; j < 16; j++)
        received_flat[16 * lane + j] = sample(lane, 16 * (word_index - LATENCY) + j
                                                    + offset_bits[lane] - int'(rx_slip[lane]));
    rx_word <= received_flat;
    word_index++;
  end

  // Send a count on every lane
  int sent_count = 0;
  always @(posedge clk) begin
    for (int lane = 0; lane < 16; lane++) tx_word[lane] <= 16'((sent_count << 4) | lane);
    tx_valid   <= 1'b1;
    sent_count <= sent_count + 1;
  end

  task automatic write_register(input logic [7:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  function automatic bit dead(input int lane);
    return lane == STUCK_LOW || lane == STUCK_HIGH || lane == RANDOM;
  endfunction

  initial begin
    int off_centre, worst, lag, mismatches, words_checked, start_word;
    real centre, error, worst_error;
    int followed, moved;
    bit forced_ok;
    logic [4:0] code_before[17], code_at_peak[17];
    logic [17:0] expected_flags;

    // Seeded skews across the reach
    for (int lane = 0; lane < 18; lane++) begin
      skew_ps[lane]     = -80 + (lane * 37) % 161;
      split_ps[lane]    = -10 + (lane * 7) % 21;
      offset_bits[lane] = 2 * ((lane * 5) % 8);
    end
    skew_ps[17] = 25;

    void'($value$plusargs("scenario=%s", scenario));
    zcal_open  = scenario == "zcal_open";
    track_dead = scenario == "track_dead";
    if (scenario == "jitter") jitter_ps = 8;
    void'($value$plusargs("jitter_ps=%d", jitter_ps));
    if (scenario != "normal" && scenario != "zcal_open" && scenario != "track_dead" && scenario != "jitter")
      $fatal(1, "slice_tb: unknown scenario %s", scenario);

    repeat (3) @(negedge clk);
    rst = 1'b0;
    $display("slice_tb: scenario %s, training with lanes %0d, %0d, %0d dead",
             scenario, STUCK_LOW, STUCK_HIGH, RANDOM);

    // Count every PRBS error of a dead lane
    write_register(8'h0b, 16'(STUCK_LOW));

    // Train, within a fixed number of word clocks
    for (int k = 0; k < 20000 && !trained; k++) @(negedge clk);
    $display("slice_tb: trained %0d after %0d word clocks", trained, word_index);
    report("slice_trained", trained === 1'b1, $sformatf("(%0d word clocks)", word_index));
    report("slice_back_start", reset_released > 0 && request_raised > reset_released && request_dropped == 0,
           $sformatf("(reset released at TX word clock %0d, gate requested at %0d)", reset_released, request_raised));
    report("slice_zcal_enable", zcal_enabled && zcal_enable === 1'b0,
           $sformatf("(enabled during calibration %0d, enable after training %b)", zcal_enabled, zcal_enable));
    if (zcal_open)
      report("slice_zcal_open_fails", zcal_fail === 1'b1 && pu_code == 5'd16 && pd_code == 5'd16,
             $sformatf("(pull-up %0d, pull-down %0d, fail %0d)", pu_code, pd_code, zcal_fail));
    else
      report("slice_zcal", !zcal_fail && pu_code >= 5'd15 && pu_code <= 5'd17 && pd_code >= 5'd13 && pd_code <= 5'd15,
             $sformatf("(pull-up %0d, pull-down %0d, fail %0d)", pu_code, pd_code, zcal_fail));

    expected_flags = '0;
    expected_flags[STUCK_LOW]  = 1'b1;
    expected_flags[STUCK_HIGH] = 1'b1;
    expected_flags[RANDOM]     = 1'b1;
    expected_flags[17]         = track_dead;
    report("slice_dead_lane_flags", lane_timeout === expected_flags,
           $sformatf("(flags %05h, expected %05h)", lane_timeout, expected_flags));
    report("slice_track_locked", track_locked === !track_dead,
           $sformatf("(locked %0d, Track code %0d)", track_locked, deskew_code[17]));

    // Trained codes within a step of each good lane's centre
    off_centre = 0;
    worst_error = 0.0;
    for (int lane = 0; lane < 17; lane++) if (!dead(lane)) begin
      centre = (CLOCK_PS - skew_ps[lane] - split_ps[lane] / 2.0) / STEP_PS;
      error  = int'(dut.trained_code[lane]) - centre;
      if (error > 1.0 || error < -1.0) off_centre++;
      if (error * error > worst_error * worst_error) worst_error = error;
    end
    report("slice_codes_centred", off_centre == 0,
           $sformatf("(%0d lanes more than a step off, worst %.2f steps)", off_centre, worst_error));

    // User words line up across the good lanes, with Valid
    @(negedge clk);
    lag = -1;
    for (int candidate = 0; candidate < 40 && lag < 0; candidate++)
      if (rx_data[0] == 16'(((sent_count - candidate) << 4) | 0)) lag = candidate;
    mismatches = 0;
    words_checked = 0;
    repeat (100) begin
      @(negedge clk);
      for (int lane = 0; lane < 16; lane++) if (!dead(lane)) begin
        if (rx_data[lane] !== 16'(((sent_count - lag) << 4) | lane)) mismatches++;
        words_checked++;
      end
      if (rx_valid !== 1'b1) mismatches++;
      words_checked++;
    end
    report("slice_words_aligned", lag >= 0 && mismatches == 0,
           $sformatf("(lag %0d words, %0d of %0d words and Valid bits wrong)", lag, mismatches, words_checked));

    // Hold the data codes while Track has no lock
    if (track_dead) begin
      moved = 0;
      repeat (200) begin
        @(negedge clk);
        for (int lane = 0; lane < 17; lane++)
          if (deskew_code[lane] !== dut.trained_code[lane]) moved++;
      end
      report("slice_track_dead_holds_codes", moved == 0, $sformatf("(%0d code changes in 200 word clocks)", moved));
    end

    // Drift the whole slice past the eye and check Track keeps the data
    if (!track_dead) begin
      mismatches = 0;
      start_word = word_index;
      for (int lane = 0; lane < 17; lane++) code_before[lane] = deskew_code[lane];
      for (int step = 0; step < 75; step++) begin
        if (step == 50)
          for (int lane = 0; lane < 17; lane++) code_at_peak[lane] = deskew_code[lane];
        drift_ps += (step < 50) ? 2 : -4;
        repeat (12) begin
          @(negedge clk);
          for (int lane = 0; lane < 16; lane++)
            if (!dead(lane) && rx_data[lane] !== 16'(((sent_count - lag) << 4) | lane)) mismatches++;
          if (rx_valid !== 1'b1) mismatches++;
        end
      end
      followed = 0;
      for (int lane = 0; lane < 17; lane++)
        if (!dead(lane) && int'(code_before[lane]) - int'(code_at_peak[lane]) >= 8) followed++;
      report("slice_track_drift", mismatches == 0 && followed == 14,
             $sformatf("(%0d wrong words over %0d word clocks, drift up 100 ps and back, %0d of 14 lanes moved 8 codes or more)",
                       mismatches, word_index - start_word, followed));
    end

    // Read the status and a lane's error counter through the registers
    @(negedge clk) reg_addr = 8'h01;
    @(negedge clk);
    @(negedge clk);
    report("slice_register_status", reg_rdata[0] === 1'b1 && reg_rdata[1] === zcal_open
                                    && reg_rdata[2] === !track_dead,
           $sformatf("(status %04h)", reg_rdata));
    // A dead lane counts every bit of its check words, and fails its check
    reg_addr = 8'h60;
    @(negedge clk);
    @(negedge clk);
    report("slice_register_errors", reg_rdata == 16'd512, $sformatf("(lane %0d errors %0d)", STUCK_LOW, reg_rdata));
    reg_addr = 8'h08;
    @(negedge clk);
    @(negedge clk);
    report("slice_register_passed", reg_rdata == ~16'((1 << STUCK_LOW) | (1 << STUCK_HIGH) | (1 << RANDOM)),
           $sformatf("(passed %04h)", reg_rdata));

    // Force a deskew code and the impedance codes, then release them
    write_register(8'h43, 16'd7);
    write_register(8'h05, {3'd0, 5'd21, 3'd0, 5'd9});
    write_register(8'h00, 16'h000c);
    @(negedge clk);
    forced_ok = deskew_code[3] == 5'd7 && pu_code == 5'd9 && pd_code == 5'd21;
    reg_addr = 8'h23;
    @(negedge clk);
    @(negedge clk);
    forced_ok = forced_ok && reg_rdata[4:0] == 5'd7 && reg_rdata[12:8] == dut.trained_code[3];
    write_register(8'h00, 16'h0000);
    @(negedge clk);
    report("slice_register_override", forced_ok && deskew_code[3] == dut.followed_code[3] && pu_code == dut.zcal_pu,
           $sformatf("(forced codes seen %0d, lane 3 code %0d after release, trained %0d)",
                     forced_ok, deskew_code[3], dut.trained_code[3]));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
