// Deskew decoder unit test
`timescale 1ps/1ps

module deskew_decoder_tb;

  int passed = 0;
  int failed = 0;

  logic [4:0]  code;
  logic [30:0] units, previous;

  deskew_decoder dut (.code (code), .units (units));

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  initial begin
    int bad_codes, bad_steps, changed;

    // Check every code against its thermometer
    bad_codes = 0;
    for (int c = 0; c < 32; c++) begin
      code = 5'(c);
      #10;
      for (int k = 1; k <= 31; k++)
        if (units[k - 1] !== (c >= k)) bad_codes++;
    end
    report("deskew_thermometer", bad_codes == 0, $sformatf("(%0d wrong unit bits over 32 codes)", bad_codes));

    // Check each step up switches exactly one unit
    bad_steps = 0;
    code = 5'd0;
    #10 previous = units;
    for (int c = 1; c < 32; c++) begin
      code = 5'(c);
      #10;
      changed = $countones(units ^ previous);
      if (changed != 1 || units[c - 1] !== 1'b1) bad_steps++;
      previous = units;
    end
    report("deskew_one_unit_per_step", bad_steps == 0, $sformatf("(%0d steps of 31 switched other than one unit)", bad_steps));

    // Check the ends
    code = 5'd0;
    #10 report("deskew_code0_all_off", units === 31'd0, "");
    code = 5'd31;
    #10 report("deskew_code31_all_on", units === {31{1'b1}}, "");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "deskew decoder tests failed");
    $finish;
  end

endmodule
