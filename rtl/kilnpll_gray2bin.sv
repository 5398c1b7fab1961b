// kilnpll_gray2bin: the synchronised Gray count back to binary (each bit the XOR of the Gray bits
// at and above it), for window differences on REF.
module kilnpll_gray2bin (
  input  logic [9:0] gray,
  output logic [9:0] bin
);
  for (genvar i = 0; i < 10; i++) begin : g_bit
    assign bin[i] = ^(gray >> i);
  end
endmodule
