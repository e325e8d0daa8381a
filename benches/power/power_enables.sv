// Slice logic enables in mission and idle
`timescale 1ps/1ps

module power_enables_tb;

  // Loopback timing
  localparam int LATENCY   = 4;      // word clocks from TX word to RX word
  localparam int SIDEBAND  = 3;      // word clocks each way on the sideband
  localparam int STEP_PS   = 10;     // deskew step
  localparam int CLOCK_PS  = 160;    // clock path, the data path at code 16
  localparam int EYE_HALF  = 100;    // mission eye, either side of the centre
  localparam int BUFFER    = 4096;   // bits kept per lane

  // Limits, in TX word clocks
  localparam int MISSION_LIMIT = 20000;
  localparam int MISSION_HOLD  = 32;
  localparam int IDLE_LIMIT    = 64;
  localparam int PARKED_HOLD   = 8;

  localparam int VALID = 16;

  logic              tx_clk = 1'b0;
  logic              clk;
  logic              rx_clock_on = 1'b1;
  logic              rst = 1'b1;
  logic [17:0][15:0] rx_word = '0;
  logic              zcal_comp;
  logic              sb_ack;
  logic              tx_mission_req;
  logic [15:0][15:0] tx_word = '0;
  logic              tx_valid = 1'b1;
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

  // Stop the RX word clock while the forwarded clock is parked
  // The gate changes on the falling edge, so clk never gets a short pulse.
  always #4000 tx_clk = ~tx_clk;
  always @(negedge tx_clk) rx_clock_on <= !tx_clock_park;
  assign clk = tx_clk && rx_clock_on;

  slice_logic dut (.*);

  // Replica impedance against the 300 ohm resistor, 30 ohm at codes 16 and 14
  function automatic real pullup_ohm(input int code);
    return 300.0 * (34.0 + 16.0) / (34.0 + code);
  endfunction

  function automatic real pulldown_ohm(input int code);
    return 300.0 * (34.0 + 14.0) / (34.0 + code);
  endfunction

  always_comb begin
    bit above;
    if (!zcal_pulldown) above = 300.0 > pullup_ohm(pu_code);
    else                above = pulldown_ohm(pd_code) > pullup_ohm(pu_code);
    zcal_comp = zcal_enable ? above ^ zcal_swap : 1'b0;
  end

  // Carry the sideband with a fixed latency
  logic [SIDEBAND-1:0] req_line = '0, ack_line = '0;
  always @(posedge tx_clk) begin
    req_line <= {req_line[SIDEBAND-2:0], sb_req};
    ack_line <= {ack_line[SIDEBAND-2:0], tx_mission_ack};
  end
  assign tx_mission_req = req_line[SIDEBAND-1];
  assign sb_ack         = ack_line[SIDEBAND-1];

  // Loop every lane back without skew
  // In training the sampler sits on the edge before bit n and reads bit n
  // once the edge has passed; in mission it reads bit n inside the eye.
  bit tx_bits[18][BUFFER];
  bit tx_mode[BUFFER / 16];
  int word_index = 0;

  function automatic bit sent(input int lane, input int n);
    return tx_bits[lane][((n % BUFFER) + BUFFER) % BUFFER];
  endfunction

  function automatic bit sample(input int lane, input int n);
    int data_ps;
    bit training;
    training = (lane == 17) ? 1'b1 : tx_mode[((n / 16) % (BUFFER / 16) + BUFFER / 16) % (BUFFER / 16)];
    data_ps  = int'(deskew_code[lane]) * STEP_PS - CLOCK_PS;
    if (training)
      return data_ps < 0 ? sent(lane, n) : sent(lane, n - 1);
    if (data_ps >= EYE_HALF)  return sent(lane, n - 1);
    if (data_ps <= -EYE_HALF) return sent(lane, n + 1);
    return sent(lane, n);
  endfunction

  logic [18*16-1:0] sent_flat, received_flat;
  assign sent_flat = tx_lane_word;

  always @(negedge tx_clk) if (!rst) begin
    for (int lane = 0; lane < 18; lane++)
      for (int j = 0; j < 16; j++)
        tx_bits[lane][(16 * word_index + j) % BUFFER] = sent_flat[16 * lane + j];
    tx_mode[word_index % (BUFFER / 16)] = tx_train;
    for (int lane = 0; lane < 18; lane++)
      for (int j = 0; j < 16; j++)
        received_flat[16 * lane + j] = sample(lane, 16 * (word_index - LATENCY) + j - int'(rx_slip[lane]));
    rx_word <= received_flat;
    word_index++;
  end

  // Send a count on every data lane
  always @(posedge tx_clk)
    for (int lane = 0; lane < 16; lane++) tx_word[lane] <= 16'((word_index << 4) | lane);

  // Levels of one mode, in the order they are written
  localparam int SIGNALS = 5;
  string names[SIGNALS] = '{"tx_clock_park", "tx_lanes_quiet", "tx_lane_word_valid", "tx_train", "rx_lanes_on"};
  bit [SIGNALS-1:0] active_level, idle_level;

  // Read the enables, failing on an unknown bit or a Valid word of mixed bits
  task automatic read_levels(input string mode, output bit [SIGNALS-1:0] level);
    logic [SIGNALS-1:0] seen;
    logic [15:0]        valid_word;
    valid_word = tx_lane_word[VALID];
    if ($isunknown(valid_word))
      $fatal(1, "power_enables: tx_lane_word[16] is %b in %s", valid_word, mode);
    if (valid_word != 16'h0000 && valid_word != 16'hffff)
      $fatal(1, "power_enables: tx_lane_word[16] is %h in %s, neither all low nor all high", valid_word, mode);
    seen = {rx_lanes_on, tx_train, valid_word[0], dut.tx_lanes_quiet, tx_clock_park};
    for (int i = 0; i < SIGNALS; i++) begin
      if ($isunknown(seen[i]))
        $fatal(1, "power_enables: %s is %b in %s", names[i], seen[i], mode);
      level[i] = seen[i];
      $display("power_enables: %s %s = %0d", mode, names[i], level[i]);
    end
  endtask

  task automatic write_levels(input string mode, input bit [SIGNALS-1:0] level);
    int file;
    string path;
    path = {"power_enables_", mode, ".spice"};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "power_enables: cannot write %s", path);
    $fdisplay(file, "* slice_logic's enables in %s, written by benches/power/power_enables", mode);
    for (int i = 0; i < SIGNALS; i++)
      $fdisplay(file, ".param %s=%0d", names[i], level[i]);
    $fclose(file);
  endtask

  initial begin
    int count;

    repeat (3) @(negedge tx_clk);
    rst = 1'b0;

    // Train over the loopback and wait for mission words with Valid high
    $display("power_enables: training over a loopback without skew");
    count = 0;
    while (count < MISSION_LIMIT && !(trained === 1'b1 && tx_ready === 1'b1 && rx_valid === 1'b1)) begin
      @(negedge tx_clk);
      count++;
    end
    if (!(trained === 1'b1 && tx_ready === 1'b1 && rx_valid === 1'b1))
      $fatal(1, "power_enables: no mission words with Valid after %0d word clocks (trained %b, tx_ready %b, rx_valid %b)",
             count, trained, tx_ready, rx_valid);
    if (lane_timeout !== '0 || zcal_fail !== 1'b0)
      $fatal(1, "power_enables: training failed on the loopback (lane time-outs %05h, calibration failure %b)",
             lane_timeout, zcal_fail);
    $display("power_enables: mission after %0d word clocks", count);

    repeat (MISSION_HOLD) @(negedge tx_clk);
    read_levels("active", active_level);

    // Drop Valid and wait for the parked clock and the RX in idle
    tx_valid = 1'b0;
    count = 0;
    while (count < IDLE_LIMIT && !(tx_clock_park === 1'b1 && dut.rx_idle === 1'b1)) begin
      @(negedge tx_clk);
      count++;
    end
    if (!(tx_clock_park === 1'b1 && dut.rx_idle === 1'b1))
      $fatal(1, "power_enables: not idle %0d word clocks after Valid fell (tx_clock_park %b, RX idle %b)",
             count, tx_clock_park, dut.rx_idle);
    $display("power_enables: clock parked and RX idle %0d word clocks after Valid fell", count);

    repeat (PARKED_HOLD) @(negedge tx_clk);
    read_levels("idle", idle_level);

    write_levels("active", active_level);
    write_levels("idle", idle_level);
    $display("power_enables: wrote power_enables_active.spice and power_enables_idle.spice");
    $finish;
  end

endmodule
