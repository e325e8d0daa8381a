// TX gearbox 16 to 8
`timescale 1ps/1ps

module tx_gearbox (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst,
  input  logic [15:0] word,
  output logic [7:0]  data
);

  logic       word_toggle;
  logic       seen_toggle;
  logic [7:0] upper;

  // Mark each word clock
  always_ff @(posedge clk125 or posedge rst) begin
    if (rst) word_toggle <= 1'b0;
    else     word_toggle <= ~word_toggle;
  end

  // Send the lower byte first, then the upper
  // The 250 MHz edge that coincides with a word clock edge must still see the
  // old toggle, so clk125 has to come from a divider of clk250 and lag it.
  // The word itself is then sampled 4 ns after it changes.
  always_ff @(posedge clk250 or posedge rst) begin
    if (rst) begin
      seen_toggle <= 1'b0;
      upper       <= '0;
      data        <= '0;
    end else begin
      seen_toggle <= word_toggle;
      if (word_toggle != seen_toggle) begin
        data  <= word[7:0];
        upper <= word[15:8];
      end else begin
        data <= upper;
      end
    end
  end

endmodule
