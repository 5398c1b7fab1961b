// -------------------------------------------------------------------------------------------------
// rtl/kilnpll_seq.sv: calibration and lock sequencer
// -------------------------------------------------------------------------------------------------
// Cycle counts as model/corner.py's: START_CYCLES 20, PRESET_CYCLES 20, SEARCH_WINDOWS 32/32/32/64/64
// with SEARCH_EXTRA 2 each, GATE_CYCLES 32, LOCK_WINDOW 32 x LOCK_WINDOWS 2, LOCKWIN_HOLD_LOCK 16,
// and model/discrete.py's GEAR_HOLD 8 and GEAR_MAX 256. Every output is a flop.
module kilnpll_seq (
  input  logic       clk,
  input  logic       rst_n,
  // from the register block
  input  logic       en_rise,
  input  logic       en_fall,
  input  logic       recal_wr,
  input  logic       calall_wr,
  input  logic       ratio_wr,
  input  logic       lol_clr,
  input  logic       cal_all,
  input  logic [2:0] ratio,
  input  logic       ovr_band,
  input  logic       ovr_trim,
  input  logic       ovr_tap,
  input  logic [4:0] band_ovr,
  input  logic [4:0] trim_ovr,
  input  logic [2:0] tap_ovr,
  input  logic [2:0] tsel,
  // from the plant, on REF
  input  logic [9:0] divb,       // DIV's falling-edge count, through the Gray flops, in binary
  input  logic       lockwin_s,  // LOCKWIN through two flops
  input  logic [9:0] gcnt,       // C[9:0], read only while GATE is low (frozen)
  // to the plant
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
  output logic       cal_fail,
  // to the register block
  output logic [5:0] status,
  output logic [5:0] cause,
  output logic [2:0] tap_use,
  output logic       tb_valid,
  output logic [4:0] tb_band,
  output logic [4:0] tb_trim,
  output logic       tb_sat,
  output logic [2:0] tb_tap,
  output logic [9:0] c3,
  output logic [9:0] c7
);
  // ---- cycle counts (model/corner.py, model/discrete.py) ----
  localparam logic [8:0] START_CYCLES = 9'd20;     // bias and ring start, PFDEN low
  localparam logic [8:0] PRESET       = 9'd20;     // PRESET_CYCLES: every VPRE preset
  localparam logic [8:0] GATE_CYCLES  = 9'd32;     // gain counter window (128 ns)
  localparam logic [8:0] TAP_CYCLES   = 9'd25;     // read c7 (1), checks and start (1), lock tap (22) and trim (13), write (1)
  localparam logic [8:0] NO_LOCK_AT   = 9'd200;    // rtl/README.md: a release not locked by then
  localparam logic [8:0] GEAR_MAX     = 9'd256;    // BOOST and GEAR end at 256 cycles at most
  localparam logic [4:0] GEAR_HOLD    = 5'd8;      // ... or when LOCKWIN has held 8 cycles
  localparam logic [4:0] LOCK_HOLD    = 5'd16;     // LOCKWIN_HOLD_LOCK
  localparam logic [9:0] LOCK_COUNT   = 10'd32;    // DIV edges in a 32-cycle window in lock
  localparam logic [3:0] LOL_LOW      = 4'd8;      // LOCKWIN low this long: loss of lock
  localparam logic [15:0] LOL_CLEAR   = 16'hFFFF;  // lock held this long clears the LOL streak

  // CAUSE bits
  localparam int C_BAND31_SLOW = 0;
  localparam int C_BAND0_FAST  = 1;
  localparam int C_ZERO_COUNT  = 2;
  localparam int C_DC_NONPOS   = 3;
  localparam int C_NO_LOCK     = 4;
  localparam int C_LOL_REPEAT  = 5;

  typedef enum logic [3:0] {
    S_IDLE  = 4'd0,
    S_START = 4'd1,    // EN, PRE at tap 3, 20 cycles
    S_SPRE  = 4'd2,    // preset to tap 3 before the search, 20 cycles
    S_SRCH  = 4'd3,    // five windows, W + 2 cycles each
    S_G3P   = 4'd4,    // preset tap 3, 20
    S_G3G   = 4'd5,    // GATE at tap 3, 32
    S_G7P   = 4'd6,    // preset tap 7 (c3 read in its first cycle), 20
    S_G7G   = 4'd7,    // GATE at tap 7, 32
    S_G0P   = 4'd8,    // band 0 still fast: preset tap 0 (c7 read in its first cycle), 20
    S_G0G   = 4'd9,    // GATE at tap 0, 32
    S_CALC  = 4'd10,   // read the last count, checks, lock tap and trim: TAP_CYCLES
    S_RPRE  = 4'd11,   // preset the lock tap, 20
    S_TRACK = 4'd12,   // loop closed, waiting for lock (<= 200)
    S_LOCK  = 4'd13,
    S_FAIL  = 4'd14    // cal_fail: loop open at tap 4
  } state_t;

  state_t     st, st_n;
  logic [8:0] cnt, cnt_n;            // cycle within the phase
  logic [2:0] win, win_n;            // search window 0..4 (bit 4 - win)
  logic [4:0] band_cal, band_cal_n;  // bits kept by the search
  logic [2:0] p_cal, p_cal_n;        // the ratio under calibration (latched)
  logic [2:0] p_use, p_use_n;        // the ratio locked or released
  logic       calall_act, calall_act_n;
  logic       path0, path0_n;        // band 0 still fast at tap 3: a count at tap 0 was taken
  logic [9:0] c3_q, c3_n, c7_q, c7_n, c0_q, c0_n;
  logic [9:0] base, base_n;          // the DIV count at a window's start
  logic [9:0] win_last, win_last_n, win_prev, win_prev_n;
  logic [1:0] nwin, nwin_n;          // windows counted since release (saturates at 2)
  logic [8:0] rc, rc_n;              // cycles since release (saturates)
  logic [4:0] wph, wph_n;            // rc mod 32
  logic [4:0] held, held_n;          // cycles LOCKWIN has held (saturates): ends BOOST and GEAR
  logic [4:0] held_l, held_l_n;      // the same, counted only once BOOST and GEAR have ended: lock
  logic [3:0] low, low_n;            // cycles LOCKWIN has been low (saturates)
  logic       boost_on, boost_on_n;
  logic       nolock1, nolock1_n;    // one release in a row did not lock
  logic [1:0] lol_streak, lol_streak_n;
  logic [15:0] lock_age, lock_age_n;
  logic [2:0] tap_u, tap_u_n;        // entry values taken at release
  logic [4:0] band_u, band_u_n;
  logic [4:0] trim_u, trim_u_n;
  logic       cal_fail_q, cal_fail_n;
  logic       lol_q, lol_n;
  logic [5:0] cause_q, cause_n;

  // the table, one entry per ratio P = 0..4
  logic [4:0]      valid_q, valid_n;
  logic [4:0][4:0] tband_q, tband_n;
  logic [4:0][4:0] ttrim_q, ttrim_n;
  logic [4:0]      tsat_q, tsat_n;
  logic [4:0][2:0] ttap_q, ttap_n;

  // engines
  logic       eng_start;
  logic       tap_busy, trim_busy;
  logic [2:0] tap_res;
  logic [4:0] trim_res;
  logic       sat_res;
  logic [3:0] n_cal;
  logic [9:0] target;                // 32 N of the ratio under calibration (T)
  logic [9:0] dc;
  assign n_cal  = 4'(p_cal) + 4'd8;
  assign target = {1'b0, n_cal, 5'b0};
  assign dc     = c7_q - c3_q;

  logic tap_start_a;
  assign tap_start_a = (st == S_G7P) && (cnt == 9'd1);      // c3 was read at the end of cycle 0
  kilnpll_tap u_tap (
    .clk, .rst_n, .start_a(tap_start_a), .start_b(eng_start), .a(c3_q), .b(c7_q), .n(n_cal),
    .busy(tap_busy), .tap(tap_res)
  );
  kilnpll_trim u_trim (
    .clk, .rst_n, .start(eng_start), .n(n_cal), .dc(dc), .busy(trim_busy), .trim(trim_res), .sat(sat_res)
  );

  // search window length: 32/32/32/64/64 (SEARCH_WINDOWS); the phase lasts W + 2 (SEARCH_EXTRA)
  logic [8:0] w_len;
  assign w_len = (win < 3'd3) ? 9'd32 : 9'd64;
  logic [9:0] count_now;             // DIV edges since base
  assign count_now = divb - base;

  // failing checks once c7 (or c0) is in: CALC's second cycle
  logic f_zero, f_dc, f_b31, f_b0, f_any;
  assign f_zero = (c3_q == 10'd0);                          // the ring stopped at tap 3
  assign f_dc   = (c7_q <= c3_q);                           // DC_NONPOS: c7 - c3 <= 0
  assign f_b31  = (band_cal == 5'd31) && (c7_q < target);   // target above tap 7 of band 31
  assign f_b0   = path0 && (c0_q > target);                 // target below tap 0 of band 0
  assign f_any  = f_zero || f_dc || f_b31 || f_b0;
  assign eng_start = (st == S_CALC) && (cnt == 9'd1) && !f_any;

  logic calc_done;
  assign calc_done = (st == S_CALC) && (cnt == TAP_CYCLES - 9'd1);

  // next state
  always_comb begin
    st_n = st; cnt_n = cnt + 9'd1; win_n = win; band_cal_n = band_cal; p_cal_n = p_cal;
    p_use_n = p_use; calall_act_n = calall_act; path0_n = path0;
    c3_n = c3_q; c7_n = c7_q; c0_n = c0_q; base_n = base;
    win_last_n = win_last; win_prev_n = win_prev; nwin_n = nwin;
    rc_n = rc; wph_n = wph; held_n = held; held_l_n = held_l; low_n = low; boost_on_n = boost_on;
    nolock1_n = nolock1; lol_streak_n = lol_streak; lock_age_n = lock_age;
    tap_u_n = tap_u; band_u_n = band_u; trim_u_n = trim_u;
    cal_fail_n = cal_fail_q; lol_n = lol_q && !lol_clr; cause_n = cause_q;
    valid_n = valid_q; tband_n = tband_q; ttrim_n = ttrim_q; tsat_n = tsat_q; ttap_n = ttap_q;

    if (en_fall) begin
      st_n = S_IDLE; cnt_n = '0; calall_act_n = 1'b0; cal_fail_n = 1'b0;
    end else if (en_rise) begin
      // cold start: bias, then the calibration of RATIO, or of all five (CAL_ALL)
      st_n = S_START; cnt_n = '0; cause_n = '0; cal_fail_n = 1'b0;
      nolock1_n = 1'b0; lol_streak_n = '0;
      calall_act_n = cal_all;
      p_cal_n = cal_all ? 3'd0 : ratio;
      p_use_n = ratio;
      band_cal_n = '0; win_n = '0; path0_n = 1'b0;
      valid_n[cal_all ? 3'd0 : ratio] = 1'b0;
    end else if (st != S_IDLE && (recal_wr || calall_wr)) begin
      cal_fail_n = 1'b0; nolock1_n = 1'b0; lol_streak_n = '0;
      if (recal_wr) cause_n = '0;
      calall_act_n = !recal_wr;
      p_cal_n = recal_wr ? ratio : 3'd0;
      p_use_n = ratio;
      st_n = S_SPRE; cnt_n = '0; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
      valid_n[recal_wr ? ratio : 3'd0] = 1'b0;
    end else if (ratio_wr && (st == S_RPRE || st == S_TRACK || st == S_LOCK || st == S_FAIL)) begin
      // relock from the table entry if valid, else calibrate that ratio in full
      cal_fail_n = 1'b0; nolock1_n = 1'b0; lol_streak_n = '0;
      p_use_n = ratio;
      cnt_n = '0;
      if (valid_q[ratio]) begin
        st_n = S_RPRE;
        tap_u_n = ttap_q[ratio]; band_u_n = tband_q[ratio]; trim_u_n = ttrim_q[ratio];
      end else begin
        st_n = S_SPRE; p_cal_n = ratio; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
        valid_n[ratio] = 1'b0;
      end
    end else begin
      case (st)
        S_IDLE: cnt_n = '0;
        S_START: if (cnt == START_CYCLES - 9'd1) begin st_n = S_SPRE; cnt_n = '0; end
        S_SPRE:  if (cnt == PRESET - 9'd1) begin st_n = S_SRCH; cnt_n = '0; end
        S_SRCH: begin
          // RSTB rose at the window's start (t0); the synchroniser shows the count of t0 at the
          // end of cycle 1 and that of t0 + W at the end of cycle W + 1
          if (cnt == 9'd1) base_n = divb;
          if (cnt == w_len + 9'd1) begin
            cnt_n = '0;
            if (count_now == 10'd0) begin                      // ZERO_COUNT: ring stopped
              st_n = S_FAIL; cause_n[C_ZERO_COUNT] = 1'b1;
            end else begin
              if (count_now < {1'b0, w_len}) band_cal_n = band_cal | (5'b10000 >> win);   // slower: keep
              if (win == 3'd4) st_n = S_G3P;
              else win_n = win + 3'd1;
            end
          end
        end
        S_G3P: if (cnt == PRESET - 9'd1) begin st_n = S_G3G; cnt_n = '0; end
        S_G3G: if (cnt == GATE_CYCLES - 9'd1) begin st_n = S_G7P; cnt_n = '0; end
        S_G7P: begin
          if (cnt == 9'd0) c3_n = gcnt;                          // frozen since GATE fell
          if (cnt == PRESET - 9'd1) begin st_n = S_G7G; cnt_n = '0; end
        end
        S_G7G: if (cnt == GATE_CYCLES - 9'd1) begin
          cnt_n = '0;
          // band 0 with the target below tap 3's count: one more count at tap 0 (BAND0_FAST)
          if (band_cal == 5'd0 && c3_q > target) begin st_n = S_G0P; path0_n = 1'b1; end
          else st_n = S_CALC;
        end
        S_G0P: begin
          if (cnt == 9'd0) c7_n = gcnt;
          if (cnt == PRESET - 9'd1) begin st_n = S_G0G; cnt_n = '0; end
        end
        S_G0G: if (cnt == GATE_CYCLES - 9'd1) begin st_n = S_CALC; cnt_n = '0; end
        S_CALC: begin
          if (cnt == 9'd0) begin
            if (path0) c0_n = gcnt;
            else c7_n = gcnt;
          end
          if (cnt == 9'd1 && f_any) begin
            st_n = S_FAIL; cnt_n = '0;
            if (f_zero) cause_n[C_ZERO_COUNT] = 1'b1;
            if (f_dc)   cause_n[C_DC_NONPOS]  = 1'b1;
            if (f_b31)  cause_n[C_BAND31_SLOW] = 1'b1;
            if (f_b0)   cause_n[C_BAND0_FAST] = 1'b1;
          end
          if (calc_done) begin
            // the entry, then the next ratio of CAL_ALL, or the ratio in RATIO
            valid_n[p_cal] = 1'b1;
            tband_n[p_cal] = band_cal; ttrim_n[p_cal] = trim_res; tsat_n[p_cal] = sat_res;
            ttap_n[p_cal] = tap_res;
            cnt_n = '0;
            if (calall_act && p_cal != 3'd4) begin
              st_n = S_SPRE; p_cal_n = p_cal + 3'd1; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
              valid_n[p_cal + 3'd1] = 1'b0;
            end else begin
              calall_act_n = 1'b0;
              p_use_n = ratio;
              if (ratio == p_cal) begin
                st_n = S_RPRE; tap_u_n = tap_res; band_u_n = band_cal; trim_u_n = trim_res;
              end else if (valid_q[ratio]) begin
                st_n = S_RPRE; tap_u_n = ttap_q[ratio]; band_u_n = tband_q[ratio]; trim_u_n = ttrim_q[ratio];
              end else begin
                st_n = S_SPRE; p_cal_n = ratio; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
                valid_n[ratio] = 1'b0;
              end
            end
          end
        end
        S_RPRE: if (cnt == PRESET - 9'd1) begin
          // release: PRE falls, PFDEN, BOOST and GEAR rise, RSTB rises (divider from phase 0)
          st_n = S_TRACK; cnt_n = '0; rc_n = '0; wph_n = '0; nwin_n = '0;
          held_n = '0; held_l_n = '0; low_n = '0; boost_on_n = 1'b1;
        end
        S_TRACK, S_LOCK: begin
          // At the end of cycle rc the synchroniser shows DIV's count of REF edge rc - 1 and
          // LOCKWIN of the PFD event rc - 2 (model/corner.py's lockwin[rc - 2]); the first two
          // samples predate the release and are not counted.
          rc_n  = (rc == 9'd511) ? rc : rc + 9'd1;
          wph_n = wph + 5'd1;
          if (rc < 9'd2) begin
            held_n = '0; held_l_n = '0; low_n = '0;
          end else begin
            held_n   = lockwin_s ? ((held == 5'd31) ? held : held + 5'd1) : 5'd0;
            // the lock's 16 restart when GEAR falls: the gear kick (signoff/pending gear-kick)
            // drops LOCKWIN for up to ~20 cycles after it, and a lock declared before that would
            // be lost at once (doc/notes/rtl-03)
            held_l_n = (lockwin_s && !boost_on) ? ((held_l == 5'd31) ? held_l : held_l + 5'd1) : 5'd0;
            low_n    = lockwin_s ? 4'd0 : ((low == 4'd15) ? low : low + 4'd1);
          end
          if (held_n >= GEAR_HOLD || rc == GEAR_MAX) boost_on_n = 1'b0;
          if (wph == 5'd1) begin                      // a 32-cycle window ends (count of t_32m)
            base_n = divb;
            if (rc != 9'd1) begin
              win_prev_n = win_last; win_last_n = count_now;
              nwin_n = (nwin == 2'd2) ? nwin : nwin + 2'd1;
            end
          end
          if (st == S_TRACK) begin
            // lock: the last two windows counted 32 and LOCKWIN has held 16 since GEAR fell
            // (model k = rc - 2)
            if (wph == 5'd2 && nwin == 2'd2 && win_last == LOCK_COUNT && win_prev == LOCK_COUNT
                && held_l_n >= LOCK_HOLD) begin
              st_n = S_LOCK; nolock1_n = 1'b0; lock_age_n = '0;
            end else if (rc == NO_LOCK_AT - 9'd1) begin
              // not locked 200 cycles after release: invalidate, calibrate in full; twice: NO_LOCK
              valid_n[p_use] = 1'b0;
              cnt_n = '0;
              if (nolock1) begin
                st_n = S_FAIL; cause_n[C_NO_LOCK] = 1'b1;
              end else begin
                nolock1_n = 1'b1;
                st_n = S_SPRE; p_cal_n = p_use; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
              end
            end
          end else begin
            lock_age_n = (lock_age == LOL_CLEAR) ? lock_age : lock_age + 16'd1;
            if (lock_age == LOL_CLEAR - 16'd1) lol_streak_n = '0;
            // loss of lock: two windows in a row off 32 by 2 or more, or LOCKWIN low 8 cycles
            if ((wph == 5'd2 && off2(win_last) && off2(win_prev)) || low_n >= LOL_LOW) begin
              lol_n = 1'b1;
              valid_n[p_use] = 1'b0;
              cnt_n = '0;
              if (lol_streak == 2'd2) begin
                st_n = S_FAIL; cause_n[C_LOL_REPEAT] = 1'b1;
              end else begin
                lol_streak_n = lol_streak + 2'd1;
                st_n = S_SPRE; p_cal_n = p_use; band_cal_n = '0; win_n = '0; path0_n = 1'b0;
              end
            end
          end
        end
        S_FAIL: cnt_n = '0;
        default: begin st_n = S_IDLE; cnt_n = '0; end
      endcase
      if (st_n == S_FAIL && st != S_FAIL) begin
        cal_fail_n = 1'b1; calall_act_n = 1'b0;
        valid_n[p_cal] = (st == S_TRACK || st == S_LOCK) ? valid_n[p_cal] : 1'b0;
      end
    end
  end

  function automatic logic off2(input logic [9:0] c);
    off2 = (c >= LOCK_COUNT + 10'd2) || (c <= LOCK_COUNT - 10'd2);
  endfunction

  // outputs of the next state, registered (glitch-free RSTB, GATE, PRE, PFDEN)
  logic       rstb_q, rel_early;     // RSTB's two flops (see rstb below)
  logic       en_d, pfden_d, pre_d, boost_d, gear_d, rstb_d, gate_d, locked_d;
  logic [2:0] sel_d, p_d;
  logic [4:0] band_d, trim_d;
  logic [2:0] tap_eff;
  logic [4:0] band_eff, trim_eff;
  assign tap_eff  = ovr_tap  ? tap_ovr  : tap_u_n;
  assign band_eff = ovr_band ? band_ovr : band_u_n;
  assign trim_eff = ovr_trim ? trim_ovr : trim_u_n;
  always_comb begin
    en_d = 1'b1; pfden_d = 1'b0; pre_d = 1'b1; boost_d = 1'b0; gear_d = 1'b0;
    rstb_d = 1'b0; gate_d = 1'b0; locked_d = 1'b0;
    sel_d = 3'd3; p_d = p_cal_n; band_d = band_cal_n; trim_d = trim_u_n;
    case (st_n)
      S_IDLE: begin
        en_d = 1'b0; pre_d = 1'b0; sel_d = 3'd0; p_d = 3'd0; band_d = 5'd0; trim_d = 5'd0;
      end
      S_START, S_SPRE: band_d = band_cal_n | 5'b10000;        // the first trial, band 16
      S_SRCH: begin
        band_d = band_cal_n | (5'b10000 >> win_n);
        rstb_d = (cnt_n != ((win_n < 3'd3) ? 9'd33 : 9'd65));  // low in the window's last cycle
      end
      S_G3P: ;
      S_G3G: begin gate_d = 1'b1; rstb_d = 1'b1; end
      S_G7P: begin sel_d = 3'd7; rstb_d = (cnt_n == 9'd0); end
      S_G7G: begin sel_d = 3'd7; gate_d = 1'b1; rstb_d = 1'b1; end
      S_G0P: begin sel_d = 3'd0; rstb_d = (cnt_n == 9'd0); end
      S_G0G: begin sel_d = 3'd0; gate_d = 1'b1; rstb_d = 1'b1; end
      S_CALC: begin sel_d = path0_n ? 3'd0 : 3'd7; rstb_d = (cnt_n == 9'd0); end
      S_RPRE: begin sel_d = tap_eff; p_d = p_use_n; band_d = band_eff; trim_d = trim_eff; end
      S_TRACK, S_LOCK: begin
        pre_d = 1'b0; pfden_d = 1'b1; rstb_d = 1'b1; sel_d = tap_eff; p_d = p_use_n;
        band_d = band_eff; trim_d = trim_eff; boost_d = boost_on_n; gear_d = boost_on_n;
        locked_d = (st_n == S_LOCK);
      end
      S_FAIL: sel_d = 3'd4;                                    // loop left open at tap 4
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; cnt <= '0; win <= '0; band_cal <= '0; p_cal <= '0; p_use <= '0;
      calall_act <= 1'b0; path0 <= 1'b0; c3_q <= '0; c7_q <= '0; c0_q <= '0; base <= '0;
      win_last <= '0; win_prev <= '0; nwin <= '0; rc <= '0; wph <= '0; held <= '0; held_l <= '0;
      low <= '0;
      boost_on <= 1'b0; nolock1 <= 1'b0; lol_streak <= '0; lock_age <= '0;
      tap_u <= '0; band_u <= '0; trim_u <= '0; cal_fail_q <= 1'b0; lol_q <= 1'b0; cause_q <= '0;
      valid_q <= '0; tband_q <= '0; ttrim_q <= '0; tsat_q <= '0; ttap_q <= '0;
      en <= 1'b0; pfden <= 1'b0; pre <= 1'b0; sel <= '0; boost <= 1'b0; gear <= 1'b0;
      band <= '0; trim <= '0; p <= '0; rstb_q <= 1'b0; gate <= 1'b0; locked <= 1'b0;
    end else begin
      st <= st_n; cnt <= cnt_n; win <= win_n; band_cal <= band_cal_n; p_cal <= p_cal_n;
      p_use <= p_use_n; calall_act <= calall_act_n; path0 <= path0_n;
      c3_q <= c3_n; c7_q <= c7_n; c0_q <= c0_n; base <= base_n;
      win_last <= win_last_n; win_prev <= win_prev_n; nwin <= nwin_n; rc <= rc_n; wph <= wph_n;
      held <= held_n; held_l <= held_l_n; low <= low_n; boost_on <= boost_on_n; nolock1 <= nolock1_n;
      lol_streak <= lol_streak_n; lock_age <= lock_age_n;
      tap_u <= tap_u_n; band_u <= band_u_n; trim_u <= trim_u_n;
      cal_fail_q <= cal_fail_n; lol_q <= lol_n; cause_q <= cause_n;
      valid_q <= valid_n; tband_q <= tband_n; ttrim_q <= ttrim_n; tsat_q <= tsat_n; ttap_q <= ttap_n;
      en <= en_d; pfden <= pfden_d; pre <= pre_d; sel <= sel_d; boost <= boost_d; gear <= gear_d;
      band <= band_d; trim <= trim_d; p <= p_d; rstb_q <= rstb_d; gate <= gate_d; locked <= locked_d;
    end
  end

  // RSTB at release rises on REF's falling edge half a cycle before the release edge (the one flop
  // on REF's falling edge): the divider's first fall then comes N ring cycles later, at REF's first
  // falling edge after the release, within the model's start phases (+-1/2 ring period,
  // model.corner.START_PHASES_VCO). Rising with the release edge, it came half a REF period late
  // (+1.9 ns; doc/notes/rtl-05). The OR of the two flops cannot
  // glitch: rel_early rises half a cycle before rstb_q and falls half a cycle after it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rel_early <= 1'b0;
    else        rel_early <= (st == S_RPRE) && (cnt == PRESET - 9'd1);
  end
  assign rstb = rstb_q | rel_early;

  assign cal_fail = cal_fail_q;
  assign cause    = cause_q;
  assign c3       = c3_q;
  assign c7       = c7_q;
  assign tap_use  = ovr_tap ? tap_ovr : tap_u;
  logic busy_s;
  assign busy_s = (st != S_IDLE) && (st != S_LOCK) && (st != S_FAIL);
  assign status = {busy_s, valid_q[p_use] && tsat_q[p_use], lol_q, cal_fail_q, valid_q[p_use], locked};
  always_comb begin
    if (tsel <= 3'd4) begin
      tb_valid = valid_q[tsel]; tb_band = tband_q[tsel]; tb_trim = ttrim_q[tsel];
      tb_sat = tsat_q[tsel]; tb_tap = ttap_q[tsel];
    end else begin
      tb_valid = 1'b0; tb_band = '0; tb_trim = '0; tb_sat = 1'b0; tb_tap = '0;
    end
  end

  logic unused_busy;
  assign unused_busy = tap_busy | trim_busy;
endmodule
