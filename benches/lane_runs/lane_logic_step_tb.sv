// Test of the word-clocked deskew code
`timescale 1ps/1ps

module lane_logic_step_tb;

  logic        tx_clk250 = 0, tx_clk125 = 0, rx_clk250 = 0, rst = 1;
  logic [4:0]  code = 5'd16;
  logic [24:0] tx_outputs;
  logic [16:0] rx_outputs;
  logic [30:0] units;
  int          failures = 0;

  lane_logic_step dut (
    .inputs       ({tx_clk250, tx_clk125, rx_clk250, rst, 8'h00, code}),
    .tx_outputs   (tx_outputs),
    .rx_outputs   (rx_outputs),
    .deskew_units (units)
  );

  always #2000 rx_clk250 = ~rx_clk250;

  task automatic expect_units(input int count, input string when);
    if (units !== (31'h7fffffff >> (31 - count))) begin
      $display("FAIL %s: units %b, expected %0d on", when, units, count);
      failures++;
    end else begin
      $display("ok   %s: %0d units on", when, count);
    end
  endtask

  initial begin
    // Check the pass-through in reset
    #1000 expect_units(16, "code 16 in reset");
    code = 5'd3;
    #10 expect_units(3, "code 3 in reset");
    code = 5'd16;
    #3000 rst = 0;

    // Change the code away from a word clock rise
    @(posedge rx_outputs[16]);
    #3000 code = 5'd17;
    #10 expect_units(16, "code 17 before the word clock");
    @(posedge rx_outputs[16]);
    #10 expect_units(17, "code 17 after the word clock");
    code = 5'd16;
    #10 expect_units(17, "code 16 before the word clock");
    @(posedge rx_outputs[16]);
    #10 expect_units(16, "code 16 after the word clock");

    if (failures == 0) $display("lane_logic_step_tb: passed");
    else $display("lane_logic_step_tb: %0d failures", failures);
    $finish;
  end

endmodule
