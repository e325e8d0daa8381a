// PRBS7 and PRBS15 checker
`timescale 1ps/1ps

module prbs_check #(
  parameter int SYNC_WORDS = 2,
  parameter int LOSS_BITS  = 6
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        long_mode,
  input  logic        restart,
  input  logic        clear,
  input  logic        count_enable,
  input  logic        tally,
  input  logic [15:0] word,
  output logic        locked,
  output logic        error_seen,
  output logic [15:0] errors
);

  logic [14:0] history;
  logic [14:0] reference;
  logic        filled;
  logic [1:0]  clean_words;
  logic [15:0] wrong_held;
  logic        held_unlocked;
  logic        counting, tallying;

  logic [30:0] stream;
  logic [15:0] predicted, own_bits, wrong;
  logic [14:0] reference_next;
  logic [4:0]  word_errors, held_errors;
  logic        clean, lock_next;

  // Line up the last 15 bits and the word in time order
  always_comb begin
    for (int m = 0; m < 15; m++) stream[14 - m] = history[m];
    stream[30:15] = word;
  end

  // Predict each bit from the bits received
  always_comb begin
    for (int i = 0; i < 16; i++)
      predicted[i] = long_mode ? (stream[i + 1] ^ stream[i]) : (stream[i + 9] ^ stream[i + 8]);
  end

  // Run the own register after lock, so one flipped bit counts once
  function automatic logic [30:0] advance(input logic [14:0] seed, input logic long);
    logic [14:0] shift;
    logic [15:0] bits;
    shift = seed;
    for (int i = 0; i < 16; i++) begin
      bits[i] = long ? (shift[14] ^ shift[13]) : (shift[6] ^ shift[5]);
      shift   = {shift[13:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  assign {reference_next, own_bits} = advance(reference, long_mode);

  // Mark the word's errors
  always_comb begin
    if (!filled)     wrong = '0;
    else if (locked) wrong = word ^ own_bits;
    else             wrong = word ^ predicted;
  end

  // Count the errors of the word before
  // The count is a word clock late to keep the 16-bit prediction and the
  // counter's carry out of one word clock. A word taken out of lock counts as
  // 16 errors, so a lane stuck at 0, which predicts itself but never locks,
  // counts every bit.
  always_comb begin
    held_errors = '0;
    for (int i = 0; i < 16; i++) held_errors = held_errors + 5'(wrong_held[i]);
  end

  assign word_errors = held_unlocked ? 5'd16 : held_errors;

  assign error_seen = counting && word_errors != 5'd0;

  // Lock on words that follow the polynomial, never on the all-zero state
  assign clean = filled && word == predicted;

  always_comb begin
    if (locked)
      lock_next = held_errors <= 5'(LOSS_BITS);
    else
      lock_next = clean && int'(clean_words) >= SYNC_WORDS - 1
                  && (long_mode ? (stream[30:16] != 15'd0) : (stream[30:24] != 7'd0));
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      history       <= '0;
      reference     <= '0;
      filled        <= 1'b0;
      clean_words   <= '0;
      locked        <= 1'b0;
      errors        <= '0;
      wrong_held    <= '0;
      held_unlocked <= 1'b0;
      counting      <= 1'b0;
      tallying      <= 1'b0;
    end else begin
      for (int m = 0; m < 15; m++) history[m] <= word[15 - m];

      // Drop the lock and the history when another stream follows
      if (restart) begin
        filled        <= 1'b0;
        locked        <= 1'b0;
        clean_words   <= '0;
        wrong_held    <= '0;
        held_unlocked <= 1'b0;
      end else begin
        filled        <= 1'b1;
        locked        <= lock_next;
        clean_words   <= (locked || !clean) ? 2'd0 : (clean_words == 2'd3 ? clean_words : clean_words + 2'd1);
        wrong_held    <= wrong;
        held_unlocked <= filled && !locked;
      end

      // Load the reference from the stream on lock
      if (locked && lock_next) reference <= reference_next;
      else                     reference <= {stream[16], stream[17], stream[18], stream[19], stream[20],
                                             stream[21], stream[22], stream[23], stream[24], stream[25],
                                             stream[26], stream[27], stream[28], stream[29], stream[30]};

      // Count while enabled, saturating
      counting <= count_enable && !restart && !clear;
      tallying <= count_enable && tally && !restart && !clear;
      if (clear)
        errors <= '0;
      else if (tallying)
        errors <= (17'(errors) + 17'(word_errors) > 17'hffff) ? 16'hffff : errors + 16'(word_errors);
    end
  end

endmodule
