// Lane logic's PRBS words against the polynomial
`timescale 1ps/1ps

module lane_logic_tb #(
  parameter bit          LONG_MODE  = 1'b0,
  parameter logic [14:0] SEED       = 15'h7f,
  parameter int          WAKE_WORDS = 0
);

  localparam int WORDS = 2100;
  localparam int ORDER = LONG_MODE ? 15 : 7;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Clocks and reset as the lane deck drives them
  logic clk250 = 1'b0;
  logic clk125 = 1'b0;
  logic rst    = 1'b1;
  always #2000 clk250 = ~clk250;
  always @(posedge clk250) clk125 <= #50 ~clk125;

  logic [24:0] tx_outputs;
  logic [16:0] rx_outputs;
  logic [30:0] deskew_units;

  lane_logic #(.LONG_MODE(LONG_MODE), .SEED(SEED), .WAKE_WORDS(WAKE_WORDS)) dut (
    .inputs       ({clk250, clk125, clk250, rst, 8'd0, 5'd16}),
    .tx_outputs   (tx_outputs),
    .rx_outputs   (rx_outputs),
    .deskew_units (deskew_units)
  );

  // Collect the TX words from the first one after reset
  logic [15:0] words[WORDS];
  int          count = 0;
  bit          started = 1'b0;

  always @(posedge tx_outputs[24]) if (!rst && count < WORDS) begin
    if (started || tx_outputs[23:8] != 16'd0) begin
      started = 1'b1;
      words[count] = tx_outputs[23:8];
      count++;
    end
  end

  // Bits of the polynomial by its recurrence, the seed giving the bits before bit 0
  bit expected[WORDS * 16 + 15];

  function automatic bit bit_of(input int n);
    return words[n / 16][n % 16];
  endfunction

  initial begin
    logic [14:0] start;
    int mismatches, first_bad, longest, run, run_start, ones_at, zeros_at, wake_bad;

    start = (SEED[6:0] == 7'd0) ? (SEED | 15'd1) : SEED;
    for (int j = 0; j < 15; j++)
      expected[14 - j] = (j < ORDER) ? start[j] : 1'b0;
    for (int k = 0; k < WORDS * 16; k++)
      expected[15 + k] = expected[15 + k - ORDER] ^ expected[15 + k - ORDER + 1];

    #10000 rst = 1'b0;
    wait (count == WORDS);

    // check the wake words, then every later bit against the recurrence
    if (WAKE_WORDS > 0) begin
      wake_bad = 0;
      for (int k = 0; k < WAKE_WORDS; k++)
        if (words[k] !== 16'h5555) wake_bad++;
      report("wake_words", wake_bad == 0 && words[WAKE_WORDS] !== 16'h5555,
             $sformatf("(%0d of %0d words differ from 0x5555, word %0d is 0x%h)", wake_bad, WAKE_WORDS,
                       WAKE_WORDS, words[WAKE_WORDS]));
    end
    mismatches = 0;
    first_bad = -1;
    for (int n = WAKE_WORDS * 16; n < WORDS * 16; n++)
      if (bit_of(n) !== expected[15 + n]) begin
        mismatches++;
        if (first_bad < 0) first_bad = n;
      end
    report($sformatf("prbs%0d_recurrence", ORDER), mismatches == 0,
           $sformatf("(%0d bits, %0d differ, first at %0d)", (WORDS - WAKE_WORDS) * 16, mismatches, first_bad));

    // find the longest runs and where they start
    longest = 0; run = 1; run_start = 0; ones_at = -1; zeros_at = -1;
    for (int n = 1; n <= WORDS * 16; n++) begin
      if (n < WORDS * 16 && bit_of(n) === bit_of(n - 1)) begin
        run++;
      end else begin
        if (run > longest) longest = run;
        if (run == ORDER && bit_of(run_start) && ones_at < 0) ones_at = run_start;
        if (run == ORDER - 1 && !bit_of(run_start) && zeros_at < 0) zeros_at = run_start;
        run = 1;
        run_start = n;
      end
    end
    report("longest_run", longest == ORDER, $sformatf("(%0d, expected %0d)", longest, ORDER));
    $display("first_word = %0d", words[0]);
    $display("ones_run_bit = %0d", ones_at);
    $display("zeros_run_bit = %0d", zeros_at);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a run whose words never come
  initial begin
    #200_000_000;
    $display("FAIL timeout (%0d words)", count);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
