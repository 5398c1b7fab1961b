// The lock tap and trim engines on cases read from a file (tests/test_rtl.py writes it): for each
// line "a b n", start_a, then start_b 15 cycles later (as kilnpll_seq does, with margin), and print
// "a b n tap trim sat cycles" (cycles: start_b's edge to the last busy cycle, both engines).
`timescale 1ns/1ps
module units_tb;
  logic clk = 1'b0, rst_n = 1'b0, start_a = 1'b0, start_b = 1'b0;
  logic [9:0] a, b, dc;
  logic [3:0] n;
  logic tap_busy, trim_busy, sat;
  logic [2:0] tap;
  logic [4:0] trim;
  kilnpll_tap u_tap (.clk, .rst_n, .start_a, .start_b, .a, .b, .n, .busy(tap_busy), .tap);
  kilnpll_trim u_trim (.clk, .rst_n, .start(start_b), .n, .dc, .busy(trim_busy), .trim, .sat);
  always #2 clk = ~clk;
  integer fd, r, cycles, ia, ib, in_;
  string path;
  initial begin
    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no +cases=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    #5 rst_n = 1'b1;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d %d\n", ia, ib, in_);
      if (r == 3) begin
        @(negedge clk); a = 10'(ia); b = 10'(ib); n = 4'(in_); dc = 10'(ib - ia);
        start_a = 1'b1; @(negedge clk); start_a = 1'b0;
        repeat (15) @(negedge clk);
        start_b = 1'b1; @(negedge clk); start_b = 1'b0; cycles = 1;
        while (tap_busy || trim_busy) begin @(negedge clk); cycles = cycles + 1; end
        $display("%0d %0d %0d %0d %0d %0d %0d", ia, ib, in_, tap, trim, sat, cycles);
      end
    end
    $display("END");
    $finish;
  end
endmodule
