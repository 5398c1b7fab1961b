// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_trim.sv: gain-trim law, a restoring division
// -------------------------------------------------------------------------------------------------
// model.corner.trim_code: B + T = round(K N / dc) with K = TRIM_K = 157 and B = ICP_BASE = 2,
// rounded half up in integers as floor((2 K N + dc) / (2 dc)), T clipped to 0..31 and saturation
// flagged. One quotient bit a cycle: 13 cycles from start, inside the lock-tap computation's time.
module kilnpll_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,    // one cycle; n and dc are taken on this edge
  input  logic [3:0] n,        // N = 8..12
  input  logic [9:0] dc,       // c7 - c3, > 0 (dc <= 0 fails calibration before this starts)
  output logic       busy,
  output logic [4:0] trim,
  output logic       sat
);
  localparam logic [8:0] TWO_K = 9'd314;   // 2 * TRIM_K (model.corner)
  localparam int unsigned BASE = 2;         // ICP_BASE (model.corner, cp-06)

  logic [12:0] num;       // 2 K N + dc <= 314 * 12 + 1023 = 4791
  logic [10:0] den;       // 2 dc
  logic [10:0] rem;       // < 2 dc <= 2046
  logic [12:0] quo;
  logic [3:0]  bitn;      // the quotient bit in work, 12 down to 0
  logic [11:0] rem_sh;
  logic [12:0] total;

  assign rem_sh = {rem, num[bitn]};
  assign total  = quo;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      num  <= '0;
      den  <= '0;
      rem  <= '0;
      quo  <= '0;
      bitn <= '0;
      busy <= 1'b0;
    end else if (start) begin
      num  <= 13'(TWO_K * n) + {3'b0, dc};
      den  <= {dc, 1'b0};
      rem  <= '0;
      quo  <= '0;
      bitn <= 4'd12;
      busy <= 1'b1;
    end else if (busy) begin
      if (rem_sh >= {1'b0, den}) begin
        rem       <= 11'(rem_sh - {1'b0, den});
        quo[bitn] <= 1'b1;
      end else begin
        rem <= rem_sh[10:0];   // < 2 dc here
      end
      if (bitn == 4'd0) busy <= 1'b0;
      else bitn <= bitn - 4'd1;
    end
  end

  // T = total - B, clipped to 0..31; saturated when it had to be clipped
  always_comb begin
    if (total < 13'(BASE)) begin
      trim = 5'd0;
      sat  = 1'b1;
    end else if (total > 13'(BASE + 31)) begin
      trim = 5'd31;
      sat  = 1'b1;
    end else begin
      trim = 5'(total - 13'(BASE));
      sat  = 1'b0;
    end
  end
endmodule
