// Deskew thermometer decoder
`timescale 1ps/1ps

module deskew_decoder (
  input  logic [4:0]  code,
  output logic [30:0] units
);

  // Turn on units 1 to code
  for (genvar k = 0; k < 31; k++) begin : unit_enables
    assign units[k] = code > 5'(k);
  end

endmodule
