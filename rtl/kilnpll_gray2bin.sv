// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_gray2bin.sv: Gray count back to binary
// -------------------------------------------------------------------------------------------------
module kilnpll_gray2bin (
  input  logic [9:0] gray,
  output logic [9:0] bin
);
  for (genvar i = 0; i < 10; i++) begin : g_bit
    assign bin[i] = ^(gray >> i);
  end
endmodule
