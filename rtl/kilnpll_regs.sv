// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_regs.sv: register bus on REF, write strobes, read multiplexer
// -------------------------------------------------------------------------------------------------
// Registers as rtl/README.md lists them; the read multiplexer is combinational from flops.
module kilnpll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic       wr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  // CTRL, RATIO, overrides, TSEL
  output logic       enable,
  output logic       cal_all,
  output logic       ovr_band,
  output logic       ovr_trim,
  output logic       ovr_tap,
  output logic [2:0] ratio,
  output logic [4:0] band_ovr,
  output logic [4:0] trim_ovr,
  output logic [2:0] tap_ovr,
  output logic [2:0] tsel,
  // one-cycle strobes, on the cycle after the write
  output logic       en_rise,     // ENABLE written 1 while 0
  output logic       en_fall,     // ENABLE written 0 while 1
  output logic       recal_wr,    // RECAL written 1 while enabled
  output logic       calall_wr,   // CAL_ALL written 1 while enabled (now: calibrate all five)
  output logic       ratio_wr,    // RATIO written with 0..4 while enabled
  output logic       lol_clr,     // STATUS bit 3 written 1
  // what the sequencer shows
  input  logic [5:0] status,      // busy, trim_sat, lol, cal_fail, cal_done, locked
  input  logic [5:0] cause,
  input  logic [4:0] band_pin,
  input  logic [4:0] trim_pin,
  input  logic [2:0] tap_use,
  input  logic       tb_valid,    // the table entry at TSEL
  input  logic [4:0] tb_band,
  input  logic [4:0] tb_trim,
  input  logic       tb_sat,
  input  logic [2:0] tb_tap,
  input  logic [9:0] c3,
  input  logic [9:0] c7
);
  localparam logic [7:0] ID = 8'h6B;

  logic w_ctrl, w_ratio, w_status;
  assign w_ctrl   = wr && (addr == 4'h0);
  assign w_ratio  = wr && (addr == 4'h1) && (wdata[2:0] <= 3'd4);   // 5..7 ignored
  assign w_status = wr && (addr == 4'h2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0; cal_all <= 1'b0; ovr_band <= 1'b0; ovr_trim <= 1'b0; ovr_tap <= 1'b0;
      ratio <= '0; band_ovr <= '0; trim_ovr <= '0; tap_ovr <= '0; tsel <= '0;
      en_rise <= 1'b0; en_fall <= 1'b0; recal_wr <= 1'b0; calall_wr <= 1'b0;
      ratio_wr <= 1'b0; lol_clr <= 1'b0;
    end else begin
      en_rise   <= w_ctrl && wdata[0] && !enable;
      en_fall   <= w_ctrl && !wdata[0] && enable;
      recal_wr  <= w_ctrl && wdata[0] && enable && wdata[5];
      calall_wr <= w_ctrl && wdata[0] && enable && wdata[1];
      ratio_wr  <= w_ratio && enable;
      lol_clr   <= w_status && wdata[3];
      if (w_ctrl) begin
        enable   <= wdata[0];
        cal_all  <= wdata[1];
        ovr_band <= wdata[2];
        ovr_trim <= wdata[3];
        ovr_tap  <= wdata[4];
      end
      if (w_ratio) ratio <= wdata[2:0];
      if (wr && addr == 4'h4) band_ovr <= wdata[4:0];
      if (wr && addr == 4'h5) trim_ovr <= wdata[4:0];
      if (wr && addr == 4'h6) tap_ovr  <= wdata[2:0];
      if (wr && addr == 4'h7) tsel     <= wdata[2:0];
    end
  end

  // the words that need bit selects, outside the process (Icarus reads them whole)
  logic [7:0] c3_lo, c7_lo, chi;
  assign c3_lo = c3[7:0];
  assign c7_lo = c7[7:0];
  assign chi   = {4'b0, c7[9:8], c3[9:8]};
  logic unused_wdata;
  assign unused_wdata = ^wdata[7:6];   // bits 7:6 belong to no register

  always_comb begin
    case (addr)
      4'h0: rdata = {3'b0, ovr_tap, ovr_trim, ovr_band, cal_all, enable};   // RECAL reads 0
      4'h1: rdata = {5'b0, ratio};
      4'h2: rdata = {2'b0, status};
      4'h3: rdata = {2'b0, cause};
      4'h4: rdata = {3'b0, band_pin};
      4'h5: rdata = {3'b0, trim_pin};
      4'h6: rdata = {5'b0, tap_use};
      4'h7: rdata = {5'b0, tsel};
      4'h8: rdata = {tb_valid, 2'b0, tb_band};
      4'h9: rdata = {2'b0, tb_sat, tb_trim};
      4'hA: rdata = {5'b0, tb_tap};
      4'hB: rdata = c3_lo;
      4'hC: rdata = c7_lo;
      4'hD: rdata = chi;
      4'hE: rdata = ID;
      default: rdata = 8'h00;
    endcase
  end
endmodule
