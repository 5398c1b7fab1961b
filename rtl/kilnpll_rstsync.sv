// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_rstsync.sv: reset synchroniser on REF
// -------------------------------------------------------------------------------------------------
// rst_n asserts asynchronously and is released on the second REF rising edge after it rises, so
// no flop leaves reset close to a REF edge.
module kilnpll_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_s
);
  logic stage;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= 1'b0;
      rst_n_s <= 1'b0;
    end else begin
      stage   <= 1'b1;
      rst_n_s <= stage;
    end
  end
endmodule
