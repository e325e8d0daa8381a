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

  logic [22:0] history;
  logic [30:0] window;
  logic [15:0] slipped;

  // Newest byte on top, earliest bit at 0
  assign window = {data, history};

  // Take the word from window bit 15 - slip, in four shift stages
  function automatic logic [15:0] take(input logic [30:0] bits, input logic [3:0] amount);
    logic [3:0]  down;
    logic [30:0] stage;
    down  = ~amount;
    stage = bits;
    for (int step = 3; step >= 0; step--)
      if (down[step]) stage = stage >> (1 << step);
    return stage[15:0];
  endfunction

  assign slipped = take(window, slip);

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
      history  <= window[30:8];
      word_clk <= ~word_clk;
      if (word_clk) word <= slipped;
    end
  end

endmodule
