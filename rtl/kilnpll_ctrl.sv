// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_ctrl.sv: calibration and control logic of kilnpll, top level
// -------------------------------------------------------------------------------------------------
// REF clocks every flop but the DIV counter's, which counts DIV's falling edges.
module kilnpll_ctrl (
  input  logic       clk,      // REF, 250 MHz
  input  logic       rst_n,    // asynchronous, active low; released synchronously inside
  input  logic [3:0] addr,
  input  logic       wr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       div,      // DIV from the divider, counted on its falling edge
  input  logic       lockwin,  // LOCKWIN from the PFD
  input  logic [9:0] gcnt,     // C[9:0] of the gain counter, read while GATE is low
  output logic       en,
  output logic       pfden,
  output logic       pre,
  output logic [2:0] sel,
  output logic       boost,
  output logic       gear,
  output logic [4:0] band,
  output logic [4:0] trim,
  output logic [2:0] p,
  output logic       rstb,
  output logic       gate,
  output logic       locked,
  output logic       cal_fail
);
  logic rst_n_s;
  kilnpll_rstsync u_rst (.clk, .rst_n, .rst_n_s);

  // DIV: a Gray counter on DIV's falling edge, two flops on REF rising, back to binary
  logic [9:0] div_gray, div_gray_s, divb;
  kilnpll_divcnt u_divcnt (.div, .rst_n(rst_n_s), .gray(div_gray));
  kilnpll_sync2 #(.WIDTH(10)) u_divsync (.clk, .rst_n(rst_n_s), .d(div_gray), .q(div_gray_s));
  kilnpll_gray2bin u_g2b (.gray(div_gray_s), .bin(divb));

  // LOCKWIN: two flops
  logic lockwin_s;
  kilnpll_sync2 #(.WIDTH(1)) u_lwsync (.clk, .rst_n(rst_n_s), .d(lockwin), .q(lockwin_s));

  logic       enable, cal_all, ovr_band, ovr_trim, ovr_tap;
  logic [2:0] ratio, tap_ovr, tsel, tap_use, tb_tap;
  logic [4:0] band_ovr, trim_ovr, tb_band, tb_trim;
  logic       en_rise, en_fall, recal_wr, calall_wr, ratio_wr, lol_clr;
  logic [5:0] status, cause;
  logic       tb_valid, tb_sat;
  logic [9:0] c3, c7;

  kilnpll_regs u_regs (
    .clk, .rst_n(rst_n_s), .addr, .wr, .wdata, .rdata,
    .enable, .cal_all, .ovr_band, .ovr_trim, .ovr_tap, .ratio, .band_ovr, .trim_ovr, .tap_ovr, .tsel,
    .en_rise, .en_fall, .recal_wr, .calall_wr, .ratio_wr, .lol_clr,
    .status, .cause, .band_pin(band), .trim_pin(trim), .tap_use,
    .tb_valid, .tb_band, .tb_trim, .tb_sat, .tb_tap, .c3, .c7
  );

  kilnpll_seq u_seq (
    .clk, .rst_n(rst_n_s),
    .en_rise, .en_fall, .recal_wr, .calall_wr, .ratio_wr, .lol_clr,
    .cal_all, .ratio, .ovr_band, .ovr_trim, .ovr_tap, .band_ovr, .trim_ovr, .tap_ovr, .tsel,
    .divb, .lockwin_s, .gcnt,
    .en, .pfden, .pre, .sel, .boost, .gear, .band, .trim, .p, .rstb, .gate, .locked, .cal_fail,
    .status, .cause, .tap_use, .tb_valid, .tb_band, .tb_trim, .tb_sat, .tb_tap, .c3, .c7
  );

  logic unused_enable;
  assign unused_enable = enable;
endmodule
