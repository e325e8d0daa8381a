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

  logic [2:0]  fine_last;
  logic [11:0] coarse_last;
  logic [7:0]  fine, coarse, coarse_one;

  // Delay the byte stream by slip bits 1:0
  // A slip of N takes the word N bits earlier in time, so a delayed byte
  // takes its low N bits from the top of the byte before.
  assign fine = slip[1] ? (slip[0] ? {data[4:0], fine_last} : {data[5:0], fine_last[2:1]})
                       : (slip[0] ? {data[6:0], fine_last[2]} : data);

  // Delay it further by four times slip bits 3:2
  assign coarse = slip[3] ? (slip[2] ? coarse_last[7:0] : coarse_last[11:4])
                         : (slip[2] ? {fine[3:0], coarse_last[11:8]} : fine);

  // Divide the clock and collect the word from the last two delayed bytes
  // The word is loaded on the edge where word_clk falls, so it is steady
  // for 4 ns either side of the rising edge. After a slip change the delay
  // registers still hold bytes of the old slip for up to two word clocks.
  always_ff @(posedge clk250 or posedge rst) begin
    if (rst) begin
      fine_last   <= '0;
      coarse_last <= '0;
      coarse_one  <= '0;
      word_clk    <= 1'b0;
      word        <= '0;
    end else begin
      fine_last   <= data[7:5];
      coarse_last <= {fine, coarse_last[11:8]};
      coarse_one  <= coarse;
      word_clk    <= ~word_clk;
      if (word_clk) word <= {coarse, coarse_one};
    end
  end

endmodule
