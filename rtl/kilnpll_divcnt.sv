// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_divcnt.sv: DIV falling-edge counter, held as Gray code
// -------------------------------------------------------------------------------------------------
// Counted on DIV's falling edge, so REF's rising edge samples 2 ns away from it in lock; Gray
// from a flop, so REF's two-flop synchroniser sees at most one bit in motion. 10 bits: a
// 64-cycle window at the fastest DIV (625 MHz at ff) counts 160, far below the 1024 at which a
// difference would wrap.
module kilnpll_divcnt (
  input  logic       div,
  input  logic       rst_n,   // the synchronised reset: asserts asynchronously, counts from 0
  output logic [9:0] gray
);
  logic [9:0] bin;
  logic [9:0] bin_next;
  assign bin_next = bin + 10'd1;
  always_ff @(negedge div or negedge rst_n) begin
    if (!rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);
    end
  end
endmodule
