// Calibration logic for the zcal bench
`timescale 1ps/1ps

module zcal_logic #(
  parameter int SEARCHES = 2
) (
  input  logic [SEARCHES+1:0]    inputs,
  output logic [15*SEARCHES-1:0] outputs
);

  logic                clk, rst;
  logic [SEARCHES-1:0] comp;
  logic                start;
  logic [1:0]          start_count;

  assign {clk, rst, comp} = inputs;

  // Start once, two word clocks after reset
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      start_count <= 2'd0;
      start       <= 1'b0;
    end else begin
      if (start_count != 2'd3) start_count <= start_count + 2'd1;
      start <= (start_count == 2'd2);
    end
  end

  // One state machine for each replica
  // Icarus runs one design per ngspice process, so every search of a deck shares this module.
  for (genvar index = 0; index < SEARCHES; index++) begin : search
    logic       swap, pulldown_phase, busy, done, fail;
    logic [4:0] pu_code, pd_code;

    zcal_fsm fsm (
      .clk (clk), .rst (rst), .start (start), .comp (comp[index]), .swap (swap),
      .pulldown_phase (pulldown_phase), .pu_code (pu_code), .pd_code (pd_code),
      .busy (busy), .done (done), .fail (fail)
    );

    assign outputs[15*index +: 15] = {busy, done, fail, swap, pulldown_phase, pu_code, pd_code};
  end

endmodule
