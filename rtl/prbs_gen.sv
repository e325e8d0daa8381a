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

  logic [14:0] state;
  logic [14:0] state_next;
  logic [15:0] bits_next;

  // Step sixteen bits, bit 0 first
  function automatic logic [30:0] advance(input logic [14:0] start, input logic long);
    logic [14:0] shift;
    logic [15:0] bits;
    logic        feedback;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      feedback = long ? (shift[14] ^ shift[13]) : (shift[6] ^ shift[5]);
      bits[i]  = feedback;
      shift    = long ? {shift[13:0], feedback} : {8'd0, shift[5:0], feedback};
    end
    return {shift, bits};
  endfunction

  assign {state_next, bits_next} = advance(state, long_mode);

  // Register the word
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state <= START;
      word  <= '0;
    end else begin
      state <= state_next;
      word  <= bits_next;
    end
  end

endmodule
