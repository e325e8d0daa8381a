// PRBS word generator
`timescale 1ps/1ps

module prbs_gen #(
  parameter logic [14:0] SEED = 15'h7fff
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        long_mode,
  output logic [15:0] word
);

  // Force the low bit when the seed's low seven bits are zero, to avoid the
  // locked all-zero state in either mode.
  localparam logic [14:0] START = (SEED[6:0] == 7'd0) ? (SEED | 15'd1) : SEED;

  // Lay the seed out as the word before the first one, newest bit on top
  localparam logic [15:0] SEED_WORD = {START[0], START[1], START[2], START[3], START[4], START[5], START[6],
                                       START[7], START[8], START[9], START[10], START[11], START[12],
                                       START[13], START[14], 1'b0};

  logic        started;
  logic        stuck;
  logic [15:0] last;
  logic [15:0] word_next;

  // Start again from the seed on a window of zeros
  // A switch from PRBS15 to PRBS7 can leave seven zeros in the window.
  assign stuck = long_mode ? (word[15:1] == 15'd0) : (word[15:9] == 7'd0);
  assign last  = (started && !stuck) ? word : SEED_WORD;

  // Continue the stream from the last word, bit 0 first
  function automatic logic [15:0] advance(input logic [15:0] previous, input logic long);
    logic [31:0] stream;
    stream = {16'd0, previous};
    for (int i = 0; i < 16; i++)
      stream[16 + i] = long ? (stream[i + 1] ^ stream[i + 2]) : (stream[i + 9] ^ stream[i + 10]);
    return stream[31:16];
  endfunction

  assign word_next = advance(last, long_mode);

  // Register the word
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      started <= 1'b0;
      word    <= '0;
    end else begin
      started <= 1'b1;
      word    <= word_next;
    end
  end

endmodule
