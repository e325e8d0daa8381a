// Word alignment, one lane
`timescale 1ps/1ps

module word_align #(
  parameter logic [15:0] MARKER      = 16'hed14,
  parameter int          MATCH_WORDS = 3,
  parameter int          SETTLE      = 4
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        enable,
  input  logic [15:0] word,
  output logic [3:0]  slip,
  output logic        aligned
);

  logic [3:0] candidate;
  logic [3:0] match_count;
  logic [3:0] hold;
  logic       verify;

  logic       found;
  logic [3:0] rotation;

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

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      slip      <= '0;
      aligned   <= 1'b0;
      candidate <= '0;
      match_count   <= '0;
      hold      <= '0;
      verify    <= 1'b0;
    end else if (start) begin
      slip      <= '0;
      aligned   <= 1'b0;
      candidate <= '0;
      match_count   <= '0;
      hold      <= '0;
      verify    <= 1'b0;
    end else if (enable && !aligned) begin

      // Wait for words taken at the new slip
      if (hold != 4'd0) begin
        hold <= hold - 4'd1;

      // Confirm the marker lands unrotated
      end else if (verify) begin
        if (found && rotation == 4'd0) begin
          match_count <= match_count + 4'd1;
          if (int'(match_count) == MATCH_WORDS - 1) aligned <= 1'b1;
        end else begin
          verify  <= 1'b0;
          match_count <= '0;
        end

      // Take a rotation seen in consecutive words
      end else if (found && (match_count == 4'd0 || rotation == candidate)) begin
        candidate <= rotation;
        match_count   <= match_count + 4'd1;
        if (int'(match_count) == MATCH_WORDS - 1) begin
          slip    <= slip + rotation;
          match_count <= '0;
          hold    <= 4'(SETTLE);
          verify  <= 1'b1;
        end
      end else begin
        match_count <= '0;
      end
    end
  end

endmodule
