// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_log2.sv: log2 of a 10-bit count by shift and add
// -------------------------------------------------------------------------------------------------
// x = 2^s m with 1 <= m < 2; the greedy product m (1 + 2^-k), k = 1..28, taking a factor when it
// keeps the product at or below 2, ends within a factor (1 + 2^-28) of 2, so
//   log2 x = s + 1 - sum of the taken log2(1 + 2^-k)
// to within 2^-28 (plus 28 roundings of the 30-bit table and of y's shifts, under 2^-25 in all).
// Two steps a cycle: 14 cycles from start to done. Output Q4.30, unsigned (log2 1023 < 10).
module kilnpll_log2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,     // one cycle; x is taken on this edge
  input  logic [9:0]  x,         // >= 1 (a zero count fails calibration before it is used)
  output logic        busy,
  output logic [33:0] l          // log2 x, 30 fraction bits
);
  // log2(1 + 2^-k) in 30 fraction bits, for the cycle's two steps k = 2i + 1 and 2i + 2
  function automatic logic [29:0] c_odd(input logic [3:0] ii);
    case (ii)
      4'd0 : c_odd = 30'd628098702;    // k = 1
      4'd1 : c_odd = 30'd182455581;    // k = 3
      4'd2 : c_odd = 30'd47667823;    // k = 5
      4'd3 : c_odd = 30'd12055174;    // k = 7
      4'd4 : c_odd = 30'd3022600;    // k = 9
      4'd5 : c_odd = 30'd756203;    // k = 11
      4'd6 : c_odd = 30'd189085;    // k = 13
      4'd7 : c_odd = 30'd47274;    // k = 15
      4'd8 : c_odd = 30'd11819;    // k = 17
      4'd9 : c_odd = 30'd2955;    // k = 19
      4'd10: c_odd = 30'd739;    // k = 21
      4'd11: c_odd = 30'd185;    // k = 23
      4'd12: c_odd = 30'd46;    // k = 25
      4'd13: c_odd = 30'd12;    // k = 27
      default: c_odd = 30'd0;
    endcase
  endfunction
  function automatic logic [29:0] c_even(input logic [3:0] ii);
    case (ii)
      4'd0 : c_even = 30'd345667660;   // k = 2
      4'd1 : c_even = 30'd93912511;   // k = 4
      4'd2 : c_even = 30'd24017256;   // k = 6
      4'd3 : c_even = 30'd6039314;   // k = 8
      4'd4 : c_even = 30'd1512037;   // k = 10
      4'd5 : c_even = 30'd378148;   // k = 12
      4'd6 : c_even = 30'd94546;   // k = 14
      4'd7 : c_even = 30'd23637;   // k = 16
      4'd8 : c_even = 30'd5909;   // k = 18
      4'd9 : c_even = 30'd1477;   // k = 20
      4'd10: c_even = 30'd369;   // k = 22
      4'd11: c_even = 30'd92;   // k = 24
      4'd12: c_even = 30'd23;   // k = 26
      4'd13: c_even = 30'd6;   // k = 28
      default: c_even = 30'd0;
    endcase
  endfunction

  logic [31:0] y;                // m, Q2.30, 1 <= y <= 2
  logic [31:0] z;                // the sum taken, Q2.30
  logic [3:0]  ip;               // s + 1
  logic [3:0]  i;                // this cycle's steps are k = 2i + 1 and 2i + 2
  localparam logic [31:0] TWO = 32'h8000_0000;

  // leading one of x
  logic [3:0] s;
  always_comb begin
    s = 4'd0;
    for (int b = 0; b < 10; b++) if (x[b]) s = 4'(b);
  end

  logic [31:0] t1, y1, z1, t2, y2, z2;
  logic [4:0]  k, k1;
  assign k  = {i, 1'b1};
  assign k1 = {i, 1'b0} + 5'd2;
  always_comb begin
    t1 = y + (y >> k);
    y1 = (t1 <= TWO) ? t1 : y;
    z1 = (t1 <= TWO) ? z + {2'b0, c_odd(i)} : z;
    t2 = y1 + (y1 >> k1);
    y2 = (t2 <= TWO) ? t2 : y1;
    z2 = (t2 <= TWO) ? z1 + {2'b0, c_even(i)} : z1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y <= '0; z <= '0; ip <= '0; i <= '0; busy <= 1'b0;
    end else if (start) begin
      y    <= {22'b0, x} << (5'd30 - {1'b0, s});   // the leading one at 2^30: 1 <= y < 2
      z    <= '0;
      ip   <= s + 4'd1;
      i    <= 4'd0;
      busy <= 1'b1;
    end else if (busy) begin
      y <= y2;
      z <= z2;
      i <= i + 4'd1;
      if (i == 4'd13) busy <= 1'b0;      // steps 27 and 28 were the last
    end
  end

  assign l = {ip, 30'b0} - {2'b0, z};
endmodule
