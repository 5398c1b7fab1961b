// kilnpll_tap: the lock tap of model.corner.lock_tap, exactly and without logarithms.
//
//   k = round(3 + 4 ln(T / a) / ln(b / a)), clipped to 0..7,  T = 32 N, a = c3, b = c7 > a > 0
//
// k >= j holds exactly when 3 + 4 ln(T/a)/ln(b/a) >= j - 1/2, i.e. 8 ln(T/a) >= e ln(b/a) with
// e = 2j - 7, which in integers is
//
//   R_j = a^(8-e) * b^max(e,0)  <=  L_j = T^8 * b^max(-e,0) = N^8 * 2^40 * b^max(-e,0)
//
// (both sides multiplied by a^e or a^-e; every factor is positive). The test is monotone in j, so
// a binary search finds k: T >= a gives k >= 3 (the search leaves the target at or above tap 3)
// and tests j = 5, then 6 or 4, then 7; T < a (band 0 still fast) gives k <= 3 and tests j = 2,
// then 3 or 1. Each test multiplies by one 10-bit count a cycle (R by a, 7 - e times, then by b;
// L by b); a^13 (j = 1) needs 130 bits. The model rounds a float; the two differ only on an exact
// tie (x + 1/2 an integer), where this test rounds up as the model's floor(x + 0.5) does.
// Cycles from start to done: at most 25 (three tests of 7 products and one compare each, or
// 10 + 12 products and two compares), counted by the sequencer's TAP_CYCLES.
module kilnpll_tap (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,    // one cycle; a, b, n are taken on this edge
  input  logic [9:0] a,        // c3
  input  logic [9:0] b,        // c7
  input  logic [3:0] n,        // N = 8..12
  output logic       busy,
  output logic [2:0] tap
);
  logic [9:0]   ra_a, rb_b;     // the operands, held
  logic [28:0]  n8;             // N^8 of the held N (12^8 < 2^29)
  logic [129:0] r_acc;          // a^(8-e) b^e grows here
  logic [78:0]  l_acc;          // N^8 b^(-e) grows here (the 2^40 of T^8 is added at the compare)
  logic [3:0]   cnt_a;          // products by a still to do
  logic [2:0]   cnt_b;          // products of R by b still to do
  logic [2:0]   cnt_l;          // products of L by b still to do
  logic [2:0]   k_lo, k_hi;     // k lies in k_lo..k_hi
  logic [2:0]   j;              // the j under test

  function automatic logic [28:0] pow8(input logic [3:0] nn);
    case (nn)
      4'd8:    pow8 = 29'd16777216;
      4'd9:    pow8 = 29'd43046721;
      4'd10:   pow8 = 29'd100000000;
      4'd11:   pow8 = 29'd214358881;
      default: pow8 = 29'd429981696;   // 12
    endcase
  endfunction

  // the next test's counts for j (e = 2j - 7): a-products 7 - e, b-products max(e,0), L max(-e,0)
  function automatic logic [3:0] na_of(input logic [2:0] jj);
    na_of = 4'(4'd14 - {jj, 1'b0});            // 7 - (2j - 7)
  endfunction
  function automatic logic [2:0] nb_of(input logic [2:0] jj);
    nb_of = (jj >= 3'd4) ? 3'({jj, 1'b0} - 4'd7) : 3'd0;
  endfunction
  function automatic logic [2:0] nl_of(input logic [2:0] jj);
    nl_of = (jj <= 3'd3) ? 3'(4'd7 - {jj, 1'b0}) : 3'd0;
  endfunction

  logic         test_done;
  logic         pass;
  logic [2:0]   lo_n, hi_n, j_n;
  assign test_done = (cnt_a == 4'd0) && (cnt_b == 3'd0) && (cnt_l == 3'd0);
  assign pass      = r_acc <= {11'b0, l_acc, 40'b0};
  always_comb begin
    lo_n = pass ? j : k_lo;
    hi_n = pass ? k_hi : j - 3'd1;
    j_n  = 3'((4'(lo_n) + 4'(hi_n) + 4'd1) >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ra_a <= '0; rb_b <= '0; n8 <= '0;
      r_acc <= '0; l_acc <= '0;
      cnt_a <= '0; cnt_b <= '0; cnt_l <= '0;
      k_lo <= '0; k_hi <= '0; j <= '0;
      busy <= 1'b0; tap <= '0;
    end else if (start) begin
      ra_a <= a;
      rb_b <= b;
      n8   <= pow8(n);
      busy <= 1'b1;
      r_acc <= {120'b0, a};
      l_acc <= {50'b0, pow8(n)};
      if ({1'b0, a} <= {2'b0, n, 5'b0}) begin           // T >= a: k in 3..7, first test j = 5
        k_lo <= 3'd3; k_hi <= 3'd7; j <= 3'd5;
        cnt_a <= na_of(3'd5); cnt_b <= nb_of(3'd5); cnt_l <= nl_of(3'd5);
      end else begin                              // T < a: k in 0..3, first test j = 2
        k_lo <= 3'd0; k_hi <= 3'd3; j <= 3'd2;
        cnt_a <= na_of(3'd2); cnt_b <= nb_of(3'd2); cnt_l <= nl_of(3'd2);
      end
    end else if (busy) begin
      if (!test_done) begin
        if (cnt_a != 4'd0) begin
          r_acc <= r_acc * {120'b0, ra_a};
          cnt_a <= cnt_a - 4'd1;
        end else if (cnt_b != 3'd0) begin
          r_acc <= r_acc * {120'b0, rb_b};
          cnt_b <= cnt_b - 3'd1;
        end
        if (cnt_l != 3'd0) begin
          l_acc <= l_acc * {69'b0, rb_b};
          cnt_l <= cnt_l - 3'd1;
        end
      end else begin
        k_lo <= lo_n;
        k_hi <= hi_n;
        if (lo_n == hi_n) begin
          tap  <= lo_n;
          busy <= 1'b0;
        end else begin
          j     <= j_n;
          r_acc <= {120'b0, ra_a};
          l_acc <= {50'b0, n8};
          cnt_a <= na_of(j_n); cnt_b <= nb_of(j_n); cnt_l <= nl_of(j_n);
        end
      end
    end
  end

endmodule
