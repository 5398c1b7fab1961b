// kilnpll_log2: log2 of a 10-bit count by shift and add, for the lock tap (kilnpll_tap).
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
  // log2(1 + 2^-k) in 30 fraction bits
  function automatic logic [29:0] c(input logic [4:0] k);
    case (k)
      5'd1 : c = 30'd628098702;
      5'd2 : c = 30'd345667660;
      5'd3 : c = 30'd182455581;
      5'd4 : c = 30'd93912511;
      5'd5 : c = 30'd47667823;
      5'd6 : c = 30'd24017256;
      5'd7 : c = 30'd12055174;
      5'd8 : c = 30'd6039314;
      5'd9 : c = 30'd3022600;
      5'd10: c = 30'd1512037;
      5'd11: c = 30'd756203;
      5'd12: c = 30'd378148;
      5'd13: c = 30'd189085;
      5'd14: c = 30'd94546;
      5'd15: c = 30'd47274;
      5'd16: c = 30'd23637;
      5'd17: c = 30'd11819;
      5'd18: c = 30'd5909;
      5'd19: c = 30'd2955;
      5'd20: c = 30'd1477;
      5'd21: c = 30'd739;
      5'd22: c = 30'd369;
      5'd23: c = 30'd185;
      5'd24: c = 30'd92;
      5'd25: c = 30'd46;
      5'd26: c = 30'd23;
      5'd27: c = 30'd12;
      5'd28: c = 30'd6;
      default: c = 30'd0;
    endcase
  endfunction

  logic [31:0] y;                // m, Q2.30, 1 <= y <= 2
  logic [31:0] z;                // the sum taken, Q2.30
  logic [3:0]  ip;               // s + 1
  logic [4:0]  k;                // the first of this cycle's two steps
  localparam logic [31:0] TWO = 32'h8000_0000;

  // leading one of x
  logic [3:0] s;
  always_comb begin
    s = 4'd0;
    for (int i = 0; i < 10; i++) if (x[i]) s = 4'(i);
  end

  logic [31:0] t1, y1, z1, t2, y2, z2;
  logic [4:0]  k1;
  assign k1 = k + 5'd1;
  always_comb begin
    t1 = y + (y >> k);
    y1 = (t1 <= TWO) ? t1 : y;
    z1 = (t1 <= TWO) ? z + {2'b0, c(k)} : z;
    t2 = y1 + (y1 >> k1);
    y2 = (t2 <= TWO) ? t2 : y1;
    z2 = (t2 <= TWO) ? z1 + {2'b0, c(k1)} : z1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y <= '0; z <= '0; ip <= '0; k <= '0; busy <= 1'b0;
    end else if (start) begin
      y    <= {22'b0, x} << (5'd30 - {1'b0, s});   // the leading one at 2^30: 1 <= y < 2
      z    <= '0;
      ip   <= s + 4'd1;
      k    <= 5'd1;
      busy <= 1'b1;
    end else if (busy) begin
      y <= y2;
      z <= z2;
      k <= k + 5'd2;
      if (k == 5'd27) busy <= 1'b0;      // steps 27 and 28 were the last
    end
  end

  assign l = {ip, 30'b0} - {2'b0, z};
endmodule
