// Word alignment, visiting the lanes in turn
`timescale 1ps/1ps

module word_align #(
  parameter logic [15:0] MARKER      = 16'hed14,
  parameter int          LANES       = 17,
  parameter int          MATCH_WORDS = 3,
  parameter int          SETTLE      = 5,
  parameter int          LANE_WORDS  = 64
) (
  input  logic                   clk,
  input  logic                   rst,
  input  logic                   start,
  input  logic                   enable,
  input  logic [LANES-1:0]       skip,
  input  logic [15:0]            word,
  input  logic [15:0]            live_word,
  output logic [4:0]             lane,
  output logic [LANES-1:0][3:0]  slip,
  output logic [LANES-1:0]       aligned,
  output logic                   done,
  output logic                   marker_gone
);

  localparam logic [4:0] LAST_LANE = 5'(LANES - 1);
  localparam int COUNT_WIDTH = $clog2(LANE_WORDS);
  localparam int MATCH_WIDTH = $clog2(MATCH_WORDS + 1);
  localparam int HOLD_WIDTH  = $clog2(SETTLE + 1);

  logic [3:0]             candidate;
  logic [MATCH_WIDTH-1:0] match_count;
  logic [HOLD_WIDTH-1:0]  hold;
  logic                   verify;
  logic                   seen;
  logic                   any_aligned;
  logic [4:0]             last_aligned;
  logic [COUNT_WIDTH-1:0] spent;

  logic       found;
  logic [3:0] rotation;
  logic       lane_over;

  // Find the marker's rotation in the word
  // Every rotation of the marker differs from the others in at least 8 bits,
  // so one word names the slip. The match must repeat before it is taken, to
  // avoid a chance match in the PRBS before the marker.
  always_comb begin
    logic [31:0] twice;
    twice    = {MARKER, MARKER};
    found    = 1'b0;
    rotation = '0;
    for (int r = 0; r < 16; r++) begin
      if (!found && word == twice[r +: 16]) begin
        found    = 1'b1;
        rotation = 4'(r);
      end
    end
  end

  // Leave a lane that is skipped, aligned or out of time
  // A lane's time runs only once some lane has taken the marker, because the
  // alignment starts while the far TX may still send PRBS.
  assign lane_over = skip[lane] || int'(spent) == LANE_WORDS - 1;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      lane         <= '0;
      slip         <= '0;
      aligned      <= '0;
      done         <= 1'b0;
      candidate    <= '0;
      match_count  <= '0;
      hold         <= '0;
      verify       <= 1'b0;
      spent        <= '0;
      seen         <= 1'b0;
      any_aligned  <= 1'b0;
      last_aligned <= '0;
    end else if (start) begin
      lane         <= '0;
      slip         <= '0;
      aligned      <= '0;
      done         <= 1'b0;
      candidate    <= '0;
      match_count  <= '0;
      hold         <= '0;
      verify       <= 1'b0;
      spent        <= '0;
      seen         <= 1'b0;
      any_aligned  <= 1'b0;
      last_aligned <= '0;
    end else if (enable && !done) begin
      if (seen) spent <= spent + 1'b1;

      // Move on to the next lane, past the word still held from this one
      if (lane_over || aligned[lane]) begin
        candidate   <= '0;
        match_count <= '0;
        hold        <= HOLD_WIDTH'(1);
        verify      <= 1'b0;
        spent       <= '0;
        if (lane == LAST_LANE) begin
          done <= 1'b1;
          lane <= last_aligned;
        end else begin
          lane <= lane + 5'd1;
        end

      // Wait for words taken at the new slip
      end else if (hold != '0) begin
        hold <= hold - 1'b1;

      // Confirm the marker lands unrotated
      end else if (verify) begin
        if (found && rotation == 4'd0) begin
          match_count <= match_count + 1'b1;
          if (int'(match_count) == MATCH_WORDS - 1) begin
            aligned[lane] <= 1'b1;
            any_aligned   <= 1'b1;
            last_aligned  <= lane;
          end
        end else begin
          verify      <= 1'b0;
          match_count <= '0;
        end

      // Take a rotation seen in consecutive words
      end else if (found && (match_count == '0 || rotation == candidate)) begin
        candidate   <= rotation;
        match_count <= match_count + 1'b1;
        if (int'(match_count) == MATCH_WORDS - 1) begin
          slip[lane]  <= slip[lane] + rotation;
          seen        <= 1'b1;
          match_count <= '0;
          hold        <= HOLD_WIDTH'(SETTLE);
          verify      <= 1'b1;
        end
      end else begin
        match_count <= '0;
      end
    end
  end

  // Watch the last aligned lane for the end of the marker
  // Every lane sends its last marker in the same word, so one lane shows it.
  // The live word is a word clock ahead of the held one that the search reads.
  assign marker_gone = done && any_aligned && live_word != MARKER;

endmodule
