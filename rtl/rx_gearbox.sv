// RX gearbox 8 to 16
`timescale 1ps/1ps

module rx_gearbox (
  input  logic        clk250,
  input  logic        rst,
  input  logic [3:0]  slip,
  input  logic [7:0]  data,
  output logic        word_clk,
  output logic [15:0] word
);

  logic [23:0] history;
  logic [31:0] window;

  // Newest byte on top, earliest bit at 0
  assign window = {data, history};

  // Divide the clock and collect the word
  // The word is loaded on the edge where word_clk falls, so it is steady
  // for 4 ns either side of the rising edge. A slip of N takes the word
  // N bits earlier in time.
  always_ff @(posedge clk250 or posedge rst) begin
    if (rst) begin
      history  <= '0;
      word_clk <= 1'b0;
      word     <= '0;
    end else begin
      history  <= window[31:8];
      word_clk <= ~word_clk;
      if (word_clk) word <= window[(5'd16 - 5'(slip)) +: 16];
    end
  end

endmodule
