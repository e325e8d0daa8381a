// Slice logic reset test
`timescale 1ps/1ps

module reset_tb;

  logic              clk = 1'b0;
  logic              tx_clk = 1'b0;
  logic              rst = 1'b0;
  logic [17:0][15:0] rx_word = '0;
  logic              zcal_comp = 1'b0;
  logic              sb_ack = 1'b0;
  logic              tx_mission_req = 1'b0;
  logic [15:0][15:0] tx_word = '0;
  logic              tx_valid = 1'b0;
  logic [7:0]        reg_addr = '0;
  logic [15:0]       reg_wdata = '0;
  logic              reg_write = 1'b0;

  logic [15:0][15:0] rx_data;
  logic              rx_valid, tx_ready, tx_clock_park;
  logic [17:0][3:0]  rx_slip;
  logic [17:0][4:0]  deskew_code;
  logic              rx_lanes_on, zcal_swap, zcal_pulldown, zcal_enable;
  logic              rx_back_reset, rx_clock_request;
  logic [4:0]        pu_code, pd_code;
  logic              sb_req, tx_mission_ack, tx_train;
  logic [17:0][15:0] tx_lane_word;
  logic              trained, zcal_fail, track_locked, track_saturated;
  logic [17:0]       lane_timeout;
  logic [15:0]       reg_rdata;

  // Run the TX word clock apart from the RX one, as it comes from another source
  always #4000 clk = ~clk;
  always #3900 tx_clk = ~tx_clk;

  slice_logic dut (.*);

  // Every output bit, in port order
  localparam int OUTPUT_BITS = 16 * 16 + 1 + 18 * 4 + 18 * 5 + 1 + 1 + 1 + 1 + 1 + 1 + 5 + 5 + 1 + 1 + 1 + 1 + 18 * 16 + 1
                              + 1 + 1 + 1 + 1 + 18 + 16;

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {rx_data, rx_valid, rx_slip, deskew_code, rx_lanes_on, rx_back_reset, rx_clock_request, zcal_swap, zcal_pulldown, zcal_enable, pu_code, pd_code,
                    sb_req, tx_mission_ack, tx_train, tx_ready, tx_lane_word, tx_clock_park, trained, zcal_fail,
                    track_locked, track_saturated, lane_timeout, reg_rdata};

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;

  // Note every bit that is neither 0 nor 1
  task automatic check(input string when);
    int unknown;
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        ever_unknown[i] = 1'b1;
      end
    $display("reset_tb: %0d unknown output bits %s", unknown, when);
  endtask

  initial begin
    int total;

    // Assert reset with the clock running
    #1000 rst = 1'b1;
    repeat (2) @(posedge clk);
    #100 check("in reset");

    // Release it and let the sequencer start
    @(negedge clk) rst = 1'b0;
    #100 check("after release");
    repeat (4) @(posedge clk);
    #100 check("four word clocks after release");

    total = $countones(ever_unknown);
    $display("reset_unknown_bits = %0d", total);
    $display("reset_checked_bits = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
