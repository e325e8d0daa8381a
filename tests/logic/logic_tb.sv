// Lane logic unit tests
`timescale 1ps/1ps

module logic_tb;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Clocks with the word clock lagging as from a divider
  logic clk250 = 1'b0;
  logic clk125 = 1'b0;
  logic rst    = 1'b0;
  always #2000 clk250 = ~clk250;
  always @(posedge clk250) clk125 <= #50 ~clk125;

  // Generators for each polynomial
  logic [15:0] word7, word15;

  prbs_gen #(.SEED(15'h7f)) prbs7 (
    .clk (clk125), .rst (rst), .long_mode (1'b0), .word (word7)
  );

  prbs_gen #(.SEED(15'h1)) prbs15 (
    .clk (clk125), .rst (rst), .long_mode (1'b1), .word (word15)
  );

  // Gearbox pair with a bit delay between them
  logic [7:0]  tx_data, rx_data;
  logic [63:0] line;
  logic [3:0]  slip;
  int          delay_bits;
  logic        rx_word_clk;
  logic [15:0] rx_word;

  tx_gearbox tx_gear (
    .clk250 (clk250), .clk125 (clk125), .rst (rst), .word (word7), .data (tx_data)
  );

  always @(posedge clk250) line <= {tx_data, line[63:8]};
  assign rx_data = line[(56 - delay_bits) +: 8];

  rx_gearbox rx_gear (
    .clk250 (clk250), .rst (rst), .slip (slip), .data (rx_data),
    .word_clk (rx_word_clk), .word (rx_word)
  );

  // Top level with a two-flop loopback, as in the co-simulation deck
  logic        rx_clk250;
  logic [7:0]  launch, loop_q;
  logic [24:0] top_tx;
  logic [16:0] top_rx;
  logic [4:0]  top_code = 5'd16;
  logic [30:0] top_units;

  assign #40 rx_clk250 = clk250;

  lane_logic top (
    .inputs       ({clk250, clk125, rx_clk250, rst, loop_q, top_code}),
    .tx_outputs   (top_tx),
    .rx_outputs   (top_rx),
    .deskew_units (top_units)
  );

  always @(posedge clk250)    launch <= #150 top_tx[7:0];
  always @(posedge rx_clk250) loop_q <= #150 launch;

  // Collect sent and received words
  localparam int WORDS = 300;
  logic [15:0] stream7[WORDS];
  logic [15:0] stream15[2100];
  logic [15:0] received[WORDS];
  logic [15:0] top_sent[WORDS];
  logic [15:0] top_received[WORDS];
  int count_top_tx, count_top_rx;
  int count7, count15, count_rx;
  bit collect;

  always @(posedge clk125) if (collect) begin
    if (count7 < WORDS) stream7[count7] <= word7;
    if (count15 < 2100) stream15[count15] <= word15;
    count7++;
    count15++;
  end

  always @(posedge rx_word_clk) if (collect) begin
    if (count_rx < WORDS) received[count_rx] <= rx_word;
    count_rx++;
  end

  always @(posedge top_tx[24]) if (collect) begin
    if (count_top_tx < WORDS) top_sent[count_top_tx] <= top_tx[23:8];
    count_top_tx++;
  end

  always @(posedge top_rx[16]) if (collect) begin
    if (count_top_rx < WORDS) top_received[count_top_rx] <= top_rx[15:0];
    count_top_rx++;
  end

  function automatic bit bit_of7(input int n);
    return stream7[n / 16][n % 16];
  endfunction

  function automatic bit bit_of15(input int n);
    return stream15[n / 16][n % 16];
  endfunction

  // Restart every block and collect for a number of word clocks
  // The RX word phase follows the reset release, so the release is placed
  // a chosen number of 250 MHz edges after a word clock edge.
  task automatic run_words(input int words, input int release_edges = 0);
    rst = 1'b1;
    collect = 1'b0;
    repeat (2) @(posedge clk125);
    repeat (release_edges) @(posedge clk250);
    #700 rst = 1'b0;
    repeat (4) @(posedge clk125);
    count7 = 0;
    count15 = 0;
    count_rx = 0;
    count_top_tx = 0;
    count_top_rx = 0;
    collect = 1'b1;
    repeat (words) @(posedge clk125);
    collect = 1'b0;
    #1;
  endtask

  // Find the word lag at which every received word matches
  function automatic int find_lag(input int first, input int last);
    int errors;
    for (int lag = 0; lag < 8; lag++) begin
      errors = 0;
      for (int k = first; k < last; k++)
        if (received[k] !== stream7[k - lag]) errors++;
      if (errors == 0) return lag;
    end
    return -1;
  endfunction

  // Find the word lag of the top level loop
  function automatic int find_top_lag(input int first, input int last);
    int errors;
    for (int lag = -2; lag < 8; lag++) begin
      errors = 0;
      for (int k = first; k < last; k++)
        if (top_received[k] !== top_sent[k - lag]) errors++;
      if (errors == 0) return lag;
    end
    return -99;
  endfunction

  initial begin
    int ones, lag, period;
    bit ok, unknown;

    slip = 4'd0;
    delay_bits = 0;

    // Check outputs are known right after reset
    #100 rst = 1'b1;
    #1000;
    unknown = $isunknown({word7, word15, tx_data, rx_word, rx_word_clk})
              || $isunknown(top_tx) || $isunknown(top_rx) || $isunknown(top_units);
    report("reset_known", !unknown, "");

    // Check the PRBS7 bit period
    run_words(WORDS);
    ok = 1'b1;
    for (int n = 0; n < 16 * 127; n++)
      if (bit_of7(n) !== bit_of7(n + 127)) ok = 1'b0;
    ones = 0;
    for (int n = 0; n < 127; n++) ones += bit_of7(n);
    report("prbs7_period", ok, $sformatf("(period 127 over %0d bits)", 16 * 127));
    report("prbs7_balance", ones == 64, $sformatf("(%0d ones in 127 bits)", ones));

    // Check no shorter period in words
    period = 0;
    for (int k = 1; k <= 127 && period == 0; k++)
      if (stream7[k] === stream7[0] && stream7[k + 1] === stream7[1]) period = k;
    report("prbs7_word_period", period == 127, $sformatf("(%0d words)", period));

    // Check the PRBS15 bit period
    run_words(2100);
    ok = 1'b1;
    for (int n = 0; n < 2100 * 16 - 32767; n++)
      if (bit_of15(n) !== bit_of15(n + 32767)) ok = 1'b0;
    ones = 0;
    for (int n = 0; n < 32767; n++) ones += bit_of15(n);
    report("prbs15_period", ok, "(period 32767)");
    report("prbs15_balance", ones == 16384, $sformatf("(%0d ones in 32767 bits)", ones));

    // Loop the gearboxes back at every bit delay
    for (int bits = 0; bits < 16; bits++) begin
      delay_bits = bits;
      slip = 4'((16 - bits) % 16);
      run_words(80);
      lag = find_lag(20, 80);
      report($sformatf("gearbox_loop_delay%0d", bits), lag >= 0,
             $sformatf("(slip %0d, lag %0d words, 60 words)", slip, lag));
    end

    // Loop the top level back at slip 0
    delay_bits = 0;
    slip = 4'd0;
    run_words(80, 1);
    lag = find_top_lag(20, 80);
    report("top_loop", lag > -99, $sformatf("(lag %0d words, 60 words)", lag));

    // Check the lane's deskew enables at every code
    ok = 1'b1;
    for (int c = 0; c < 32; c++) begin
      top_code = 5'(c);
      #10;
      for (int k = 1; k <= 31; k++)
        if (top_units[k - 1] !== (c >= k)) ok = 1'b0;
    end
    report("top_deskew_units", ok, "(32 codes)");

    // Check a wrong slip is caught
    delay_bits = 3;
    slip = 4'd0;
    run_words(80);
    report("gearbox_wrong_slip", find_lag(20, 80) < 0, "(slip 0 at 3 bits)");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic tests failed");
    $finish;
  end

endmodule
