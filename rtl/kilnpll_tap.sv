// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_tap.sv: lock tap from the two gain counts
// -------------------------------------------------------------------------------------------------
// model.corner.lock_tap:
//
//   k = round(3 + 4 ln(T / a) / ln(b / a)), clipped to 0..7,  T = 32 N, a = c3, b = c7 > a > 0,
//
// without a division: k >= j exactly when x + 1/2 >= j, i.e. 8 log2(T/a) >= e log2(b/a) with
// e = 2j - 7 (log2(b/a) > 0), so k = the largest j in 1..7 that passes (0 if none): the clip too.
// log2 a is taken while the count at tap 7 runs (start_a, in the tap-7 preset), log2 b once c7 is
// read (start_b); log2 T = 5 + log2 N from a table. Each log2 is within 2^-25 (kilnpll_log2), so a
// test can differ from the model's float only where |x + 1/2 - j| < 2^-21 / log2(b/a) (a tie to
// about 1e-5 at the smallest dc): tests/test_rtl.py compares the two on random and edge cases.
// Cycles: 14 for log2 b, one to form the sums, 7 tests: busy falls 22 cycles after start_b.
module kilnpll_tap (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_a,  // a is taken on this edge
  input  logic       start_b,  // b is taken on this edge (log2 a done by then)
  input  logic [9:0] a,        // c3
  input  logic [9:0] b,        // c7
  input  logic [3:0] n,        // N = 8..12
  output logic       busy,
  output logic [2:0] tap
);
  logic        lg_start, lg_busy;
  logic [9:0]  lg_x;
  logic [33:0] lg_l;
  kilnpll_log2 u_log2 (.clk, .rst_n, .start(lg_start), .x(lg_x), .busy(lg_busy), .l(lg_l));
  assign lg_start = start_a || start_b;
  assign lg_x     = start_b ? b : a;

  // log2(32 N), Q4.30
  function automatic logic [33:0] log2t(input logic [3:0] nn);
    case (nn)
      4'd8:    log2t = 34'd8589934592;    // 8.000000
      4'd9:    log2t = 34'd8772390173;    // 8.169925
      4'd10:   log2t = 34'd8935602252;    // 8.321928
      4'd11:   log2t = 34'd9083245536;    // 8.459432
      default: log2t = 34'd9218033294;    // 8.584963 (12)
    endcase
  endfunction

  // k >= j exactly when 8 log2(T/a) + 7 log2(b/a) >= j * 2 log2(b/a): after log2 b, j = 1..7 is
  // tested one a cycle against a running sum. log2 a (held) and log2 b (the idle engine's output)
  // stay put through the tests, so the left side v and the step are wires; only the sum is a flop.
  logic [33:0] la;
  logic        for_b;          // the engine is working on b
  logic        testing;        // the seven tests run
  logic [2:0]  j;              // the test of this cycle
  logic signed [39:0] d_t, d_b, v, acc;
  assign d_t = 40'(signed'({1'b0, log2t(n)})) - 40'(signed'({1'b0, la}));
  assign d_b = 40'(signed'({1'b0, lg_l})) - 40'(signed'({1'b0, la}));
  assign v   = (d_t <<< 3) + (d_b <<< 3) - d_b;          // 8 log2(T/a) + 7 log2(b/a)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      la <= '0; for_b <= 1'b0; busy <= 1'b0; tap <= '0; testing <= 1'b0; j <= '0; acc <= '0;
    end else begin
      if (start_a) begin
        for_b <= 1'b0;
      end else if (start_b) begin
        for_b   <= 1'b1;
        busy    <= 1'b1;
        testing <= 1'b0;
      end else if (busy && !testing && !lg_busy) begin
        acc     <= d_b <<< 1;                          // j = 1: 2 log2(b/a)
        j       <= 3'd1;
        tap     <= 3'd0;
        testing <= 1'b1;
      end else if (testing) begin
        if (v >= acc) tap <= j;                        // the tests pass up to k and fail above
        acc <= acc + (d_b <<< 1);
        j   <= j + 3'd1;
        if (j == 3'd7) begin
          testing <= 1'b0;
          busy    <= 1'b0;
        end
      end
      if (!lg_busy && !for_b && !start_a) la <= lg_l;   // log2 a stays once done
    end
  end
endmodule
