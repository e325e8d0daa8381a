// Lane logic for co-simulation
`timescale 1ps/1ps

module lane_logic #(
  parameter bit          LONG_MODE  = 1'b0,
  parameter logic [14:0] SEED       = 15'h7f,
  parameter int          WAKE_WORDS = 0
) (
  input  logic [16:0] inputs,
  output logic [24:0] tx_outputs,
  output logic [16:0] rx_outputs,
  output logic [30:0] deskew_units
);

  logic        tx_clk250, tx_clk125, rx_clk250, rst;
  logic [7:0]  rx_q;
  logic [7:0]  tx_d;
  logic [15:0] tx_word, prbs_word, rx_word;
  logic [4:0]  words_sent;
  logic        rx_word_clk;
  logic [4:0]  deskew_code;

  // Unpack the inputs
  assign {tx_clk250, tx_clk125, rx_clk250, rst, rx_q, deskew_code} = inputs;

  // Transmit side
  // PRBS7 unless LONG_MODE selects PRBS15
  prbs_gen #(.SEED(SEED)) prbs (
    .clk       (tx_clk125),
    .rst       (rst),
    .long_mode (LONG_MODE),
    .word      (prbs_word)
  );

  // Refuse a wake count that the word counter cannot hold
  if (WAKE_WORDS < 0 || WAKE_WORDS > 30) begin : wake_words_check
    $error("lane_logic: WAKE_WORDS must be 0 to 30");
  end

  // Send 1010 for the first WAKE_WORDS words, as the wake token and preamble do
  // The generator keeps running underneath, so the words after them are those
  // that PRBS would have sent at the same place.
  always_ff @(posedge tx_clk125 or posedge rst) begin
    if (rst)                               words_sent <= '0;
    else if (words_sent <= 5'(WAKE_WORDS)) words_sent <= words_sent + 5'd1;
  end

  assign tx_word = (words_sent != 5'd0 && words_sent <= 5'(WAKE_WORDS)) ? 16'h5555 : prbs_word;

  tx_gearbox tx_gear (
    .clk250 (tx_clk250),
    .clk125 (tx_clk125),
    .rst    (rst),
    .word   (tx_word),
    .data   (tx_d)
  );

  // Receive side
  rx_gearbox rx_gear (
    .clk250   (rx_clk250),
    .rst      (rst),
    .slip     (4'd0),
    .data     (rx_q),
    .word_clk (rx_word_clk),
    .word     (rx_word)
  );

  // Decode the deskew code into unit enables
  deskew_decoder deskew (
    .code  (deskew_code),
    .units (deskew_units)
  );

  // Pack the outputs
  // The TX word clock is inverted so that its rising edge falls in the
  // middle of the word, as the RX word clock does.
  assign tx_outputs = {~tx_clk125, tx_word, tx_d};
  assign rx_outputs = {rx_word_clk, rx_word};

endmodule
