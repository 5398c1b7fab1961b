// kilnpll_ctrl around a plain plant (tests/test_rtl.py): the ring's frequency
//   f = f0 + kband * BAND + kvolt * (V(SEL) - V(3))  GHz,  V(k) of the eight taps below,
// DIV = the ring divided by N (held high while RSTB is low), C[9:0] = ring cycles while GATE is
// high; once PFDEN is high and PRE low the loop is taken as locked (DIV at exactly 250 MHz, edges
// 2 ns from REF's rising edge) and LOCKWIN is high, unless +nolockwin. Plusargs: +f0= +kband=
// +kvolt= +p=RATIO +calall +relock=Q (a RATIO write 100 cycles after lock) +midratio=Q (a RATIO
// write 100 cycles after ENABLE's, inside the band search) +lol +cycles=N.
// Prints events with the REF edge at which the output changed, counted from the edge that takes
// the ENABLE write (the events are seen on the edge after).
`timescale 1ps/1ps
module seq_tb;
  logic clk = 1'b0, rst_n = 1'b0, wr = 1'b0, div = 1'b1, lockwin = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00, rdata;
  logic [9:0] gcnt = 10'd0;
  logic en, pfden, pre, boost, gear, rstb, gate, locked, cal_fail;
  logic [2:0] sel, p;
  logic [4:0] band, trim;
  kilnpll_ctrl dut (.*);
  always #2000 clk = ~clk;

  real f0, kband, kvolt, v[8];
  integer pr, relock_to, mid_to, ncycles, cyc, t_en;
  logic nolockwin, calall;
  initial begin
    v[0] = 0.08; v[1] = 0.12; v[2] = 0.16; v[3] = 0.20; v[4] = 0.24; v[5] = 0.28; v[6] = 0.32; v[7] = 0.36;
    if (!$value$plusargs("f0=%f", f0)) f0 = 1.4;
    if (!$value$plusargs("kband=%f", kband)) kband = 0.08;
    if (!$value$plusargs("kvolt=%f", kvolt)) kvolt = 4.0;
    if (!$value$plusargs("p=%d", pr)) pr = 4;
    if (!$value$plusargs("relock=%d", relock_to)) relock_to = -1;
    if (!$value$plusargs("midratio=%d", mid_to)) mid_to = -1;
    if (!$value$plusargs("cycles=%d", ncycles)) ncycles = 1200;
    nolockwin = $test$plusargs("nolockwin");
    calall = $test$plusargs("calall");
  end
  function real fring(input logic [4:0] b, input logic [2:0] s);
    fring = f0 + kband * b + kvolt * (v[s] - v[3]);
  endfunction

  // the ring and divider, 10 ps steps
  real ph, cph;
  initial begin
    ph = 0.0; cph = 0.0;
    forever begin
      #10;
      if (!rstb) begin div = 1'b1; ph = 0.0; cph = 0.0; gcnt = 10'd0; end
      else begin
        if (pfden && !pre) ph = ph + 0.01 * 0.25 * (8 + p);
        else ph = ph + 0.01 * fring(band, sel);
        if (ph >= 8 + p) ph = ph - (8 + p);
        div = (ph < (8 + p) / 2.0);
        if (gate) begin cph = cph + 0.01 * fring(band, sel); gcnt = 10'($rtoi(cph) % 1024); end
      end
    end
  end
  // +lol: LOCKWIN falls 50 cycles after each lock (a loss of lock)
  logic lol;
  integer locked_for = 0;
  initial lol = $test$plusargs("lol");
  always @(posedge clk) begin
    locked_for <= locked ? locked_for + 1 : 0;
    lockwin <= pfden && !pre && !nolockwin && !(lol && locked_for > 50);
  end

  task automatic wreg(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk); addr = a; wdata = d; wr = 1'b1; @(negedge clk); wr = 1'b0;
  endtask
  // rdata is combinational from flops and addr: read a register between REF edges
  logic [7:0] rd [16];
  task automatic rall();
    for (int k = 0; k < 16; k++) begin addr = 4'(k); #1; rd[k] = rdata; end
  endtask

  logic pfden_q = 1'b0, locked_q = 1'b0, fail_q = 1'b0, en_q = 1'b0;
  // RSTB's last rise before each PFDEN rise: how far ahead of the release edge it came (ps)
  time t_rstb = 0;
  always @(posedge rstb) t_rstb = $time;
  always @(posedge pfden) $display("rstb_ahead %0d", $time - t_rstb);
  integer t_lock = -1;
  always @(posedge clk) begin
    cyc <= cyc + 1;
    if (wr && addr == 4'h0 && wdata[0]) t_en <= cyc;
    pfden_q <= pfden; locked_q <= locked; fail_q <= cal_fail; en_q <= en;
    if (en && !en_q) $display("en %0d", cyc - t_en - 1);
    if (pfden && !pfden_q) $display("release %0d band %0d sel %0d trim %0d p %0d", cyc - t_en - 1, band, sel, trim, p);
    if (locked && !locked_q) begin $display("locked %0d", cyc - t_en - 1); t_lock = cyc; end
    if (!locked && locked_q) $display("unlocked %0d", cyc - t_en - 1);
    if (cal_fail && !fail_q) $display("cal_fail %0d sel %0d pre %0d pfden %0d", cyc - t_en - 1, sel, pre, pfden);
  end

  integer i;
  initial begin
    cyc = 0; t_en = 0;
    #10000 rst_n = 1'b1;
    #20000;
    wreg(4'h1, 8'(pr));
    wreg(4'h0, calall ? 8'h03 : 8'h01);
    if (mid_to >= 0) begin
      repeat (100) @(posedge clk);
      $display("ratio_write %0d", cyc + 1 - t_en);
      wreg(4'h1, 8'(mid_to));
    end
    if (relock_to >= 0) begin
      wait (t_lock > 0);
      repeat (100) @(posedge clk);
      $display("ratio_write %0d", cyc + 1 - t_en);  // the edge that takes it
      wreg(4'h1, 8'(relock_to));
    end
    while (cyc - t_en < ncycles) @(posedge clk);
    @(negedge clk);
    rall();
    $display("status %0d cause %0d c3 %0d c7 %0d id %0d", rd[2], rd[3], {rd[13][1:0], rd[11]},
             {rd[13][3:2], rd[12]}, rd[14]);
    for (i = 0; i < 5; i++) begin
      wreg(4'h7, 8'(i));
      rall();
      $display("entry %0d valid %0d band %0d trim %0d sat %0d tap %0d", i, rd[8][7], rd[8][4:0],
               rd[9][4:0], rd[9][5], rd[10][2:0]);
    end
    $display("END");
    $finish;
  end
endmodule
