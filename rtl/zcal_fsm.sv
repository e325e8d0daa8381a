// Impedance calibration search
`timescale 1ps/1ps

module zcal_fsm #(
  parameter int SETTLE  = 4,
  parameter int TIMEOUT = 4096
) (
  input  logic       clk, rst,
  input  logic       start,
  input  logic       comp,
  output logic       swap,
  output logic       pulldown_phase,
  output logic [4:0] pu_code,
  output logic [4:0] pd_code,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  // The comparator decides on one edge and is read on a later one, so a sample
  // needs at least two word clocks after a code or swap change.
  localparam int SETTLE_CLOCKS = (SETTLE < 2) ? 2 : SETTLE;
  // Widest disagreement between the two swapped searches, about 40 mV of comparator offset
  localparam int MAX_SPREAD = 14;
  localparam logic [4:0] MID_CODE = 5'd16;
  localparam int WAIT_WIDTH = $clog2(SETTLE_CLOCKS);
  localparam int TIME_WIDTH = $clog2(TIMEOUT);

  logic [4:0]  trial;
  logic [2:0]  bit_index;
  logic [4:0]  first_code;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic [TIME_WIDTH-1:0] elapsed;

  logic       above, keep_bit;
  logic [4:0] searched;
  logic [5:0] code_sum;
  logic [4:0] average;
  logic [4:0] spread;
  logic [4:0] next_bit;

  // Read the decision as wired
  // With swap set the inputs are exchanged, so a 0 means the node is above the reference.
  assign above    = comp ^ swap;
  assign keep_bit = pulldown_phase ? above : !above;

  // Finish the current bit
  always_comb begin
    searched = trial;
    if (!keep_bit) searched[bit_index] = 1'b0;
  end

  assign next_bit = 5'd1 << (bit_index - 3'd1);

  // Combine the two swapped searches
  assign code_sum = {1'b0, first_code} + {1'b0, searched};
  assign average  = 5'((code_sum + 6'd1) >> 1);
  assign spread   = (first_code > searched) ? first_code - searched : searched - first_code;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      swap           <= 1'b0;
      pulldown_phase <= 1'b0;
      pu_code        <= MID_CODE;
      pd_code        <= MID_CODE;
      busy           <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      trial          <= MID_CODE;
      bit_index      <= 3'd4;
      first_code     <= 5'd0;
      wait_count     <= '0;
      elapsed        <= '0;
    end else if (!busy) begin

      // Start with the pull-up, most significant bit first
      if (start) begin
        busy           <= 1'b1;
        done           <= 1'b0;
        fail           <= 1'b0;
        swap           <= 1'b0;
        pulldown_phase <= 1'b0;
        trial          <= MID_CODE;
        pu_code        <= MID_CODE;
        bit_index      <= 3'd4;
        wait_count     <= WAIT_WIDTH'(SETTLE_CLOCKS - 1);
        elapsed        <= '0;
      end
    end else begin
      elapsed <= elapsed + 1'b1;

      // Give up after the time-out, a search at either end, or two searches that disagree
      // The codes go back to mid so that the driver keeps a usable strength.
      if (int'(elapsed) >= TIMEOUT - 1
          || (wait_count == '0 && bit_index == 3'd0
              && (searched == 5'd0 || searched == 5'd31 || (swap && spread > 5'(MAX_SPREAD))))) begin
        busy           <= 1'b0;
        fail           <= 1'b1;
        swap           <= 1'b0;
        pulldown_phase <= 1'b0;
        pu_code        <= MID_CODE;
        pd_code        <= MID_CODE;

      // Let the replica and comparator settle
      end else if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;

      // Try the next bit
      end else if (bit_index != 3'd0) begin
        trial      <= searched | next_bit;
        bit_index  <= bit_index - 3'd1;
        wait_count <= WAIT_WIDTH'(SETTLE_CLOCKS - 1);
        if (pulldown_phase) pd_code <= searched | next_bit;
        else                pu_code <= searched | next_bit;

      // Repeat the search with the inputs swapped
      end else if (!swap) begin
        first_code <= searched;
        swap       <= 1'b1;
        trial      <= MID_CODE;
        bit_index  <= 3'd4;
        wait_count <= WAIT_WIDTH'(SETTLE_CLOCKS - 1);
        if (pulldown_phase) pd_code <= MID_CODE;
        else                pu_code <= MID_CODE;

      // Keep the pull-up and search the pull-down against it
      end else if (!pulldown_phase) begin
        pu_code        <= average;
        pd_code        <= MID_CODE;
        pulldown_phase <= 1'b1;
        swap           <= 1'b0;
        trial          <= MID_CODE;
        bit_index      <= 3'd4;
        wait_count     <= WAIT_WIDTH'(SETTLE_CLOCKS - 1);

      // Keep the pull-down and finish
      end else begin
        pd_code        <= average;
        swap           <= 1'b0;
        pulldown_phase <= 1'b0;
        busy           <= 1'b0;
        done           <= 1'b1;
      end
    end
  end

endmodule
