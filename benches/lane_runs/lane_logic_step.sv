// Lane logic with a word-clocked deskew code
`timescale 1ps/1ps

module lane_logic_step (
  input  logic [16:0] inputs,
  output logic [24:0] tx_outputs,
  output logic [16:0] rx_outputs,
  output logic [30:0] deskew_units
);

  logic [4:0]  code_in, code_held, code_used;
  logic        rst, rx_word_clk;
  logic [16:0] lane_inputs;

  assign rst = inputs[13];
  assign code_in = inputs[4:0];
  assign rx_word_clk = rx_outputs[16];

  // Take a new code on each RX word clock, as the training logic moves it
  always_ff @(posedge rx_word_clk) code_held <= code_in;

  // Pass the code straight through in reset
  // The RX word clock first rises just after reset, so the held code would be
  // unknown until then and the deskew units would sit at mid-rail.
  assign code_used = rst ? code_in : code_held;

  assign lane_inputs = {inputs[16:5], code_used};

  lane_logic lane (
    .inputs       (lane_inputs),
    .tx_outputs   (tx_outputs),
    .rx_outputs   (rx_outputs),
    .deskew_units (deskew_units)
  );

endmodule
