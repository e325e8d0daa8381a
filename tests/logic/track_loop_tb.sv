// Track loop unit test
`timescale 1ps/1ps

module track_loop_tb;

  int passed = 0;
  int failed = 0;

  localparam int LANES = 3;

  logic                  clk = 1'b0;
  logic                  rst = 1'b1;
  logic                  start = 1'b0;
  logic                  freeze = 1'b0;
  logic                  follow = 1'b0;
  logic [15:0]           word = '0;
  logic                  load = 1'b0;
  logic [4:0]            load_lane = '0;
  logic [4:0]            load_code = '0;
  logic [LANES-1:0][4:0] trained_code;
  logic [4:0]            track_code;
  logic                  locked;
  logic signed [7:0]     offset;
  logic [LANES-1:0][4:0] lane_code;
  logic                  saturated;

  // Edge of the Track lane in half codes
  int edge_half = 41;

  always #4000 clk = ~clk;

  track_loop #(.LANES(LANES), .VOTE_BITS(6), .SETTLE(3), .RESUME(4)) dut (
    .clk (clk), .rst (rst), .start (start), .freeze (freeze), .follow (follow),
    .word (word), .load (load), .load_lane (load_lane), .load_code (load_code),
    .track_code (track_code), .locked (locked), .offset (offset), .trained_code (trained_code),
    .lane_code (lane_code), .saturated (saturated)
  );

  // Sample the Track lane one word after the code
  // Below the edge the even sampler reads the new bit of a rising edge (late).
  always @(posedge clk) word <= (2 * int'(track_code) < edge_half) ? 16'h5555 : 16'haaaa;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic int clamp(input int value);
    return value < 0 ? 0 : (value > 31 ? 31 : value);
  endfunction

  task automatic restart_loop();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Write a lane's trained code, as the eye trainer does
  task automatic load_lane_code(input int lane, input int code);
    @(negedge clk);
    load      = 1'b1;
    load_lane = 5'(lane);
    load_code = 5'(code);
    @(negedge clk) load = 1'b0;
  endtask

  initial begin
    int moved_lanes, base, wrong, first_step, code_before, steady;
    int last_offset;
    bit ok;

    repeat (2) @(negedge clk);
    rst = 1'b0;
    load_lane_code(0, 29);
    load_lane_code(1, 2);
    load_lane_code(2, 16);
    @(negedge clk);
    report("track_load", trained_code == {5'd16, 5'd2, 5'd29} && lane_code == trained_code,
           $sformatf("(trained %0d %0d %0d, lanes %0d %0d %0d)", trained_code[0], trained_code[1], trained_code[2],
                     lane_code[0], lane_code[1], lane_code[2]));

    // One-sided votes before lock move no data code
    for (int side = 0; side < 2; side++) begin
      edge_half = side == 0 ? 200 : -200;
      follow = 1'b1;
      restart_loop();
      moved_lanes = 0;
      repeat (400) begin
        @(negedge clk);
        for (int lane = 0; lane < LANES; lane++)
          if (lane_code[lane] !== trained_code[lane]) moved_lanes++;
      end
      report(side == 0 ? "track_one_sided_late" : "track_one_sided_early",
             moved_lanes == 0 && !locked && track_code == (side == 0 ? 5'd31 : 5'd0) && saturated,
             $sformatf("(Track code %0d, locked %0d, lane code changes %0d, saturated %0d)",
                       track_code, locked, moved_lanes, saturated));
    end

    // Lock on the edge with the lanes held
    follow = 1'b0;
    edge_half = 41;
    restart_loop();
    repeat (300) @(negedge clk);
    report("track_lock", locked && (track_code == 5'd20 || track_code == 5'd21) && offset == 8'sd0,
           $sformatf("(Track code %0d, locked %0d, offset %0d)", track_code, locked, offset));

    // Drift up past the clamp of lane 0, then back
    // One adder visits the lanes in turn while Track counts votes, so a lane's
    // code is checked once the offset has held for the settling time and a
    // whole round.
    @(negedge clk);
    follow = 1'b1;
    base = track_code;
    wrong = 0;
    steady = 0;
    last_offset = offset;
    for (int step = 0; step < 12; step++) begin
      edge_half += (step < 6) ? 2 : -2;
      repeat (40) begin
        @(negedge clk);
        if (offset != int'(track_code) - base) begin
          wrong++;
          if (wrong < 4) $display("  offset %0d, Track code %0d, base %0d", offset, track_code, base);
        end
        steady = (offset == last_offset) ? steady + 1 : 0;
        last_offset = offset;
        if (steady > LANES + 3)
          for (int lane = 0; lane < LANES; lane++)
            if (int'(lane_code[lane]) != clamp(int'(trained_code[lane]) + int'(offset))) wrong++;
      end
      if (step == 5)
        report("track_saturation_flag", saturated && lane_code[0] == 5'd31 && offset >= 8'sd5,
               $sformatf("(offset %0d, lane 0 code %0d, saturated %0d)", offset, lane_code[0], saturated));
    end
    wait (track_code == 5'(base));
    repeat (LANES + 4) @(negedge clk);
    report("track_follow_exact", wrong == 0, $sformatf("(%0d checks off the Track code)", wrong));
    report("track_reverse_keeps_steps", lane_code[0] == 5'd29 && offset == 8'sd0 && !saturated,
           $sformatf("(lane 0 code %0d after reversal, offset %0d, saturated %0d)",
                     lane_code[0], offset, saturated));

    // Freeze drops the votes and waits after release
    edge_half = 200;
    freeze = 1'b1;
    code_before = track_code;
    repeat (50) @(negedge clk);
    ok = track_code == 5'(code_before);
    freeze = 1'b0;
    first_step = 0;
    for (int n = 1; n <= 40 && first_step == 0; n++) begin
      @(negedge clk);
      if (track_code != 5'(code_before)) first_step = n;
    end
    report("track_freeze", ok && first_step >= 4 + 8,
           $sformatf("(no step while frozen %0d, first step %0d words after release)", ok, first_step));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "Track loop tests failed");
    $finish;
  end

endmodule
