// Eye trainer, one lane
`timescale 1ps/1ps

module eye_trainer #(
  parameter int VOTE_WORDS = 4,
  parameter int SETTLE     = 3,
  parameter int VOTE_LIMIT = 40
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [15:0] word,
  input  logic        long_mode,
  input  logic        check_start,
  input  logic        check_end,
  output logic [4:0]  code,
  output logic        edges_done,
  output logic        limit_hit,
  output logic        check_pass,
  output logic        timeout,
  output logic [15:0] prbs_errors
);

  localparam int VOTE_WIDTH = $clog2(8 * VOTE_WORDS + 1) + 1;
  localparam logic signed [VOTE_WIDTH-1:0] ONE_VOTE = VOTE_WIDTH'(1);
  localparam logic signed [VOTE_WIDTH-1:0] NO_VOTES = '0;

  typedef enum logic [1:0] {IDLE, EVEN, ODD, CENTRED} state_t;

  state_t      state;
  logic [3:0]  hold;
  logic [3:0]  words;
  logic signed [VOTE_WIDTH-1:0] votes;
  logic [6:0]  blocks;
  logic        moved, last_up;
  logic [5:0]  even_edge;
  logic        checked, locked;

  logic signed [VOTE_WIDTH-1:0] word_votes, votes_next;
  logic        block_end, vote_up, vote_down, balanced, reversed, out_of_votes;
  logic [5:0]  edge_now;
  logic [6:0]  edge_sum;

  // Count the votes of the sampler on the edge
  // The even sampler sits on rising data edges and the odd one on falling
  // edges, so an even 1 or an odd 0 means the data came early and the code
  // must go up.
  always_comb begin
    word_votes = '0;
    for (int i = 0; i < 16; i += 2) begin
      if (state == EVEN) word_votes = word[i]     ? word_votes + ONE_VOTE : word_votes - ONE_VOTE;
      else               word_votes = word[i + 1] ? word_votes - ONE_VOTE : word_votes + ONE_VOTE;
    end
  end

  // Judge a block of votes
  assign votes_next   = votes + word_votes;
  assign block_end    = (state == EVEN || state == ODD) && hold == 4'd0 && int'(words) == VOTE_WORDS - 1;
  assign vote_up      = votes_next > NO_VOTES;
  assign vote_down    = votes_next < NO_VOTES;
  assign balanced     = votes_next == NO_VOTES;
  assign reversed     = moved && (last_up != vote_up) && !balanced;
  assign out_of_votes = int'(blocks) >= VOTE_LIMIT - 1;

  // Place the edge in half codes
  always_comb begin
    if (balanced || !reversed) edge_now = {code, 1'b0};
    else if (vote_up)          edge_now = {code, 1'b0} + 6'd1;
    else                       edge_now = {code, 1'b0} - 6'd1;
  end

  // Average the even and odd edges, rounding to the nearest code
  assign edge_sum = 7'(even_edge) + 7'(edge_now) + 7'd2;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state      <= IDLE;
      code       <= 5'd16;
      hold       <= '0;
      words      <= '0;
      votes      <= '0;
      blocks     <= '0;
      moved      <= 1'b0;
      last_up    <= 1'b0;
      even_edge  <= 6'd32;
      edges_done <= 1'b0;
      limit_hit  <= 1'b0;
      checked    <= 1'b0;
      check_pass <= 1'b0;
    end else if (start) begin
      state      <= EVEN;
      code       <= 5'd16;
      hold       <= 4'(SETTLE);
      words      <= '0;
      votes      <= '0;
      blocks     <= '0;
      moved      <= 1'b0;
      edges_done <= 1'b0;
      limit_hit  <= 1'b0;
      checked    <= 1'b0;
      check_pass <= 1'b0;
    end else begin

      // Wait for the words taken at the new code
      if (hold != 4'd0) begin
        hold <= hold - 4'd1;
      end else if (state == EVEN || state == ODD) begin
        votes <= votes_next;
        words <= words + 4'd1;

        if (block_end) begin
          votes  <= '0;
          words  <= '0;
          blocks <= blocks + 7'd1;

          // Finish the edge on balance, on a reversal or at the limit
          if (balanced || reversed || out_of_votes) begin
            moved  <= 1'b0;
            blocks <= '0;
            hold   <= 4'(SETTLE);
            if (out_of_votes && !balanced && !reversed) limit_hit <= 1'b1;
            if (state == EVEN) begin
              even_edge <= edge_now;
              code      <= edge_now[5:1];
              state     <= ODD;
            end else begin
              code       <= 5'(edge_sum >> 2);
              state      <= CENTRED;
              edges_done <= 1'b1;
            end

          // Step towards the edge, staying at a rail
          end else begin
            hold <= 4'(SETTLE);
            if (vote_up && code != 5'd31) begin
              code    <= code + 5'd1;
              moved   <= 1'b1;
              last_up <= 1'b1;
            end else if (vote_down && code != 5'd0) begin
              code    <= code - 5'd1;
              moved   <= 1'b1;
              last_up <= 1'b0;
            end
          end
        end
      end

      // Judge the PRBS check at the centre code
      if (state == CENTRED && check_end) begin
        checked    <= 1'b1;
        check_pass <= locked && prbs_errors == 16'd0;
      end
    end
  end

  assign timeout = limit_hit || (checked && !check_pass);

  prbs_check prbs (
    .clk          (clk),
    .rst          (rst),
    .long_mode    (long_mode),
    .clear        (check_start),
    .count_enable (state == CENTRED && !checked && !check_start),
    .word         (word),
    .locked       (locked),
    .errors       (prbs_errors)
  );

endmodule
