// Eye trainer, shared by the lanes
`timescale 1ps/1ps

module eye_trainer #(
  parameter int LANES       = 17,
  parameter int VOTE_WORDS  = 4,
  parameter int SETTLE      = 5,
  parameter int VOTE_LIMIT  = 40,
  parameter int SYNC_WORDS  = 8,
  parameter int CHECK_WORDS = 32
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             start,
  input  logic [15:0]      word,
  output logic [4:0]       lane,
  output logic             load,
  output logic [4:0]       code,
  output logic             edges_done,
  input  logic             long_mode,
  input  logic             check_start,
  input  logic [4:0]       count_lane,
  output logic             checks_done,
  output logic [LANES-1:0] limit_hit,
  output logic [LANES-1:0] check_pass,
  output logic [LANES-1:0] timeout,
  output logic [15:0]      prbs_errors
);

  localparam int VOTE_WIDTH  = $clog2(8 * VOTE_WORDS + 1);
  localparam int WORD_WIDTH  = $clog2(VOTE_WORDS + 1);
  localparam int BLOCK_WIDTH = $clog2(VOTE_LIMIT + 1);
  localparam int HOLD_WIDTH  = $clog2(SETTLE + 1);
  localparam int SLOT_WIDTH  = $clog2(((SYNC_WORDS > CHECK_WORDS) ? SYNC_WORDS : CHECK_WORDS) + 1);
  localparam logic [VOTE_WIDTH-1:0] HALF = VOTE_WIDTH'(4 * VOTE_WORDS);
  localparam logic [4:0] LAST_LANE = 5'(LANES - 1);

  typedef enum logic [2:0] {IDLE, EVEN, ODD, TRAINED, SYNC, COUNT, CHECKED} state_t;

  state_t                 state;
  logic [HOLD_WIDTH-1:0]  hold;
  logic [WORD_WIDTH-1:0]  words;
  logic [VOTE_WIDTH-1:0]  up_votes;
  logic [BLOCK_WIDTH-1:0] blocks;
  logic                   moved, last_up;
  logic [5:0]             even_edge;
  logic [SLOT_WIDTH-1:0]  slot;
  logic                   slot_error, restart_check;

  logic [3:0]            up_word;
  logic [VOTE_WIDTH-1:0] up_next;
  logic                  block_end, vote_up, vote_down, balanced, reversed, out_of_votes;
  logic [5:0]            edge_now;
  logic [6:0]            edge_sum;
  logic                  locked, error_seen, counting;

  // Count the votes of the sampler on the edge for a higher code
  // The even sampler sits on rising data edges and the odd one on falling
  // edges, so an even 1 or an odd 0 means the data came early and the code
  // must go up.
  always_comb begin
    up_word = '0;
    for (int i = 0; i < 16; i += 2)
      up_word = up_word + 4'((state == EVEN) ? word[i] : !word[i + 1]);
  end

  // Judge a block of votes against half of them
  assign up_next      = up_votes + VOTE_WIDTH'(up_word);
  assign block_end    = (state == EVEN || state == ODD) && hold == '0 && int'(words) == VOTE_WORDS - 1;
  assign vote_up      = up_next > HALF;
  assign vote_down    = up_next < HALF;
  assign balanced     = up_next == HALF;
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
      state         <= IDLE;
      lane          <= '0;
      code          <= 5'd16;
      load          <= 1'b0;
      hold          <= '0;
      words         <= '0;
      up_votes      <= '0;
      blocks        <= '0;
      moved         <= 1'b0;
      last_up       <= 1'b0;
      even_edge     <= 6'd32;
      edges_done    <= 1'b0;
      checks_done   <= 1'b0;
      limit_hit     <= '0;
      check_pass    <= '0;
      slot          <= '0;
      slot_error    <= 1'b0;
      restart_check <= 1'b0;
    end else if (start) begin
      state         <= EVEN;
      lane          <= '0;
      code          <= 5'd16;
      load          <= 1'b1;
      hold          <= HOLD_WIDTH'(SETTLE);
      words         <= '0;
      up_votes      <= '0;
      blocks        <= '0;
      moved         <= 1'b0;
      edges_done    <= 1'b0;
      checks_done   <= 1'b0;
      limit_hit     <= '0;
      check_pass    <= '0;
      restart_check <= 1'b0;
    end else begin
      load          <= 1'b0;
      restart_check <= 1'b0;

      case (state)

        // Wait for the words taken at the new code, then count blocks
        EVEN, ODD:
          if (hold != '0) begin
            hold <= hold - 1'b1;
          end else begin
            up_votes <= up_next;
            words    <= words + 1'b1;

            if (block_end) begin
              up_votes <= '0;
              words    <= '0;
              blocks   <= blocks + 1'b1;

              // Finish the edge on balance, on a reversal or at the limit
              if (balanced || reversed || out_of_votes) begin
                moved  <= 1'b0;
                blocks <= '0;
                hold   <= HOLD_WIDTH'(SETTLE);
                load   <= 1'b1;
                if (out_of_votes && !balanced && !reversed) limit_hit[lane] <= 1'b1;
                if (state == EVEN) begin
                  even_edge <= edge_now;
                  code      <= edge_now[5:1];
                  state     <= ODD;
                end else begin
                  code  <= 5'(edge_sum >> 2);
                  state <= TRAINED;
                end

              // Step towards the edge, staying at a rail
              end else begin
                hold <= HOLD_WIDTH'(SETTLE);
                load <= 1'b1;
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

        // Go on to the next lane once the centre code is written
        TRAINED:
          if (!edges_done) begin
            if (lane == LAST_LANE) begin
              edges_done <= 1'b1;
            end else begin
              lane  <= lane + 5'd1;
              code  <= 5'd16;
              load  <= 1'b1;
              state <= EVEN;
            end
          end else if (check_start) begin
            lane          <= '0;
            slot          <= '0;
            state         <= SYNC;
            restart_check <= 1'b1;
          end

        // Lock the checker on the lane's PRBS
        SYNC:
          if (int'(slot) == SYNC_WORDS - 1) begin
            slot       <= '0;
            slot_error <= 1'b0;
            state      <= COUNT;
          end else begin
            slot <= slot + 1'b1;
          end

        // Check the lane's words, then judge it a word later
        COUNT:
          if (int'(slot) == CHECK_WORDS) begin
            check_pass[lane] <= locked && !slot_error && !error_seen;
            slot             <= '0;
            if (lane == LAST_LANE) begin
              checks_done <= 1'b1;
              state       <= CHECKED;
            end else begin
              lane          <= lane + 5'd1;
              state         <= SYNC;
              restart_check <= 1'b1;
            end
          end else begin
            slot       <= slot + 1'b1;
            slot_error <= slot_error || error_seen;
          end

        default: ;
      endcase
    end
  end

  assign timeout  = limit_hit | (checks_done ? ~check_pass : '0);
  assign counting = state == COUNT && int'(slot) != CHECK_WORDS;

  // One checker scans the lanes, counting every error of one lane in full
  prbs_check prbs (
    .clk          (clk),
    .rst          (rst),
    .long_mode    (long_mode),
    .restart      (restart_check),
    .clear        (check_start && state == TRAINED),
    .count_enable (counting),
    .tally        (lane == count_lane),
    .word         (word),
    .locked       (locked),
    .error_seen   (error_seen),
    .errors       (prbs_errors)
  );

endmodule
