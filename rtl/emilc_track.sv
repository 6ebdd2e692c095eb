// emilc_track: drift tracking through the replica ring (clk domain), in StLockDet and StLocked
// with CTRL.track_en. The rules and their numbers are in docs/registers.md.
//
// The replica runs 2048-cycle windows back to back. S, the sum of the last four counts (8192
// cycles), is the replica's frequency to one count (0.012 % at N = 16). The first S after
// clear_i (cref) is the frequency that the calibration left the replica at; the tracking holds
// the replica there, and the main with it at fr + offset: S - cref is the rings' common drift
// since then, less the steps taken. The comparisons are made on 4 (S - cref) ("dev"), in which
// half a fine step is H (hstep): H is the calibration's estimate d32 (the replica's count
// difference of 32 codes in 512-cycle windows) at clear_i, re-measured at a quiet reversal
// (below). fr moves one LSB
// - in the direction of the last step when |dev| > H max(1/4, 1 - 5 / n), n the larger of the
//   windows between the last two steps in that direction and the windows since the last step:
//   S is 2.5 windows late, and a drift of a step each n windows moves 2.5 / n steps in that time;
//   the share stops shrinking once a drift slows down (n grows with the windows since the last
//   step), and never falls under 1/4, so that no count's noise steps the code;
// - with no step since cref, when |dev| > H;
// - back (against the last step) when |dev| > H + 8 (two counts of S, more than the difference
//   of two sums);
// - each window, when one window alone is off by more than 1.5 steps (|4 count - cref| >
//   3 H / 4 + 8), for drifts faster than a step each four windows.
// Quiet reversal: when the first full S after a step that the sum rule took after at least
// quiet_win_i windows (TRKQUIET, 8 at reset) without a step calls for the step back, both codes
// have been measured within a few windows and no drift can explain the difference: the step's real size is the sum of the
// two deviations, H becomes half of it (within d32 / 2 .. 2 d32), and the code kept is the one of
// the two whose deviation is smaller (the step back is taken only when it is smaller by more than
// 8). A step back taken at the first full S after a step counts as quiet too, so that a second
// reversal right after it is judged again from two sums that each hold windows of one code only
// (the first step's sum may have held windows from before a sudden change). (The step is not
// measured at steps in one direction: there the drift between the two sums, 2.5 / n of a step
// and more, would bias it.) A real step larger than the estimate by 25 % or more would otherwise let both
// codes exceed the thresholds, and the codes would toggle with no drift.
// Refusal: a replica window further than target / 64 (1.56 %; target >> TRKFAST[7:4]) from its
// target is implausible: the replica is held within a step of its calibrated frequency, itself within 0.78 % of the
// target, and a real drift that large would have taken the main out of its lock range. Such a
// window freezes the tracking (no more steps, the codes stay) and raises frozen_o until clear_i;
// a stopped or dead replica is one.
// Short windows: a window during which the replica counter stalled (stall_i, no ring/32 edge
// for 4 clk cycles) is refused the same way, whatever its count; and a stall seen at stage B or C
// freezes the tracking and applies nothing. A replica that stops 4 or more cycles before a
// window's end is seen before that window's step (its count is short by at most the edges of
// the synchroniser's 3-cycle pipeline and one cycle, under 1.5 counts; the next window is
// refused), so no step is taken on the short count of a stopping replica.
// Step check: a step is kept only when the next window shows that it moved the count. With c1 =
// H / 8 the count of one 2048-cycle window that one code moves, the next window's count c_new
// against the deciding window's c_old is expected at c_old + r + s c1 (s = +1 up, -1 down, r the
// drift a window). The step is kept when s (c_new - c_old) >= c1 / 2 (r taken as 0), or, when
// the two windows before the step were at one code, when s (c_new - c_old - r) >= c1 / 2 with
// r = c_old - c_older (a fast drift's share taken out). Else it is undone (the code back, fm
// with it) and nomove_o is set; a second such step in a row (no kept step between) also
// freezes the tracking. A count's error telescopes (it is the difference of two sample
// phases), so c_new - c_old is off by less than 2 counts: at c1 = 4.1 (N = 16, a 0.2 % LSB) a
// code that moves nothing (0 +- 2, plus the drift against the step that called for it) and a
// working one (c1 +- 2, less a slow drift) fall on their own sides of c1 / 2. A code that moves
// nothing fails both forms (with r the drift comes out, leaving 0 +- 4). At smaller c1 (2.3 at
// N = 12 and a 0.15 % LSB) a working step can fail both now and then on the counts' noise: it
// is taken again at a later decision, once two windows at the code give the check its r, and it
// takes two in a row to freeze. A fast run (a step within 3 windows of a kept step in the same
// direction: only the one-window rule steps that often) is not checked after its first step:
// with a step every window or two, a working ring in a drift of that rate and a dead code at a
// constant offset give the same counts, and the drift would undo the run's working steps. The
// run's first step is checked, and a dead code fails it (its count does not move) unless the
// replica's own frequency jumps the right way in that very window.
// Each replica window moves fm one LSB towards clamp(fr + offset, 0, 127). Tracking never
// changes band. A window's end is handled over three clk cycles:
//   A (done_i): the plausibility check (and the stall); the last step's check; the count into
//     the history; S and 4 count - cref registered;
//   B: the comparisons with the thresholds (registered from H, n and the last step), the
//     quiet-reversal judgement;
//   C (apply_o): the step (or the undo) and fm's move; the sequencer takes fr_o and fm_o.
module emilc_track
  import emilc_pkg::*;
(
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            clear_i,    // injection just went on: new cref, H from d32_i
  input  logic            run_i,      // in StLockDet or StLocked
  input  logic            track_en_i,
  input  logic            done_i,     // a replica window's end
  input  logic            stall_i,    // the replica counter has stalled (now)
  input  logic [CntW-1:0] count_i,    // its count
  input  logic [CntW-1:0] target_i,   // its target (N x 128 for 2048 cycles)
  input  logic [7:0]      d32_i,      // the calibration's step estimate
  input  logic [6:0]      fr_i,
  input  logic [6:0]      fm_i,
  input  logic [7:0]      offset_i,   // fm - fr at calibration, two's complement
  // settings (TRKMGN, TRKFAST, TRKQUIET; reset values in brackets)
  input  logic [3:0]      back_mgn_i, // step-back margin over H, counts of S [2]
  input  logic [3:0]      judge_mgn_i,// quiet-reversal margin, counts of S [2]
  input  logic [3:0]      fast_mgn_i, // one-window rule margin over 1.5 steps, counts of S [8]
  input  logic [3:0]      ref_sh_i,   // refusal: a window further than target >> ref_sh_i [6]
  input  logic [4:0]      quiet_win_i,// windows without a step before a judged step [8]
  output logic            apply_o,    // stage C: take fr_o and fm_o
  output logic [6:0]      fr_o,
  output logic [6:0]      fm_o,
  output logic            fm_moved_o, // fm_o differs from fm_i (a step for TRKCNT)
  output logic            frozen_o,   // a window was refused; tracking frozen until clear_i
  output logic            nomove_o,   // a step did not move the count and was undone
  output logic            relearned_o,// H was re-measured since clear_i
  output logic [8:0]      hstep_o     // H, for the benches
);

  // The margins are settings (back_mgn_i, fast_mgn_i, judge_mgn_i, quiet_win_i, ref_sh_i); at
  // their reset values the rules are those given above.
  localparam int SumW      = CntW + 2;
  localparam int DevW      = SumW + 3;

  logic [2:0][CntW-1:0] hist_q, hist_d;      // the last three counts
  logic [1:0]       nwin_q, nwin_d;          // how many of them are at the present code (0..3)
  logic [SumW-1:0]  cref_q, cref_d;
  logic             cref_ok_q, cref_ok_d;
  logic             stepped_q, stepped_d, last_up_q, last_up_d;  // a step since cref; its direction
  logic [4:0]       nsince_q, nsince_d;      // windows since the last step (saturating at 31)
  logic [4:0]       nlast_q, nlast_d;        // windows between the last two steps in one direction
  logic             nlast_ok_q, nlast_ok_d;
  logic [SumW-1:0]  sum_q, sum_d;            // S
  logic signed [DevW-1:0] dev1_q, dev1_d;    // 4 x count - cref
  logic             sfull_q, sfull_d;        // S is four windows at the present code
  logic             trk_b_q, trk_b_d, trk_c_q, trk_c_d;
  logic             stepdn_q, stepdn_d, stepup_q, stepup_d;
  logic signed [DevW-1:0] thrdn_q, thrup_q, thr1_q;
  logic [8:0]       hstep_q, hstep_d;        // H
  logic signed [DevW-1:0] pdev_q, pdev_d;    // dev at the last step's decision
  logic             pquiet_q, pquiet_d;      // that step: by the sum rule, after quiet_win_i quiet windows
  logic             fresh_q, fresh_d;        // no full-S decision since the last step
  logic             frozen_q, frozen_d;
  logic             relearned_q, relearned_d;
  logic             stall_win_q, stall_win_d;  // stall_i seen since the last window's end
  logic             chk_q, chk_d;            // a step waits for its check at the next window
  logic             chk_up_q, chk_up_d;      // its direction
  logic             chk_trend_q, chk_trend_d;// its check takes the drift r from two windows
  logic             undo_b_q, undo_b_d, undo_c_q, undo_c_d;  // the step is being undone
  logic             unmoved_q, unmoved_d;    // the last checked step was undone
  logic             nomove_q, nomove_d;

  // ---- stage A ----
  logic [SumW-1:0]        s_now;
  logic signed [DevW-1:0] dev1_now;
  logic [CntW-1:0]        off_target;
  logic                   implausible;

  // the step check, in 16ths of a count (16 c1 = 2 H): moved = 16 s (c_new - c_old - r)
  localparam int ChkW = CntW + 7;   // (the difference of two counts, times 16, signed)
  logic signed [ChkW-1:0] chk_d1, chk_r, chk_moved0, chk_moved1, chk_half;
  logic                   chk_ok;

  always_comb begin
    chk_d1 = ($signed({7'd0, count_i}) - $signed({7'd0, hist_q[0]})) <<< 4;
    chk_r  = ($signed({7'd0, hist_q[0]}) - $signed({7'd0, hist_q[1]})) <<< 4;
    chk_moved0 = chk_up_q ? chk_d1 : -chk_d1;                  // r = 0
    chk_moved1 = chk_up_q ? chk_d1 - chk_r : chk_r - chk_d1;   // r from the two windows before
    chk_half   = $signed({(ChkW-9)'(0), hstep_q});             // 16 c1 / 2 = H
    chk_ok     = chk_moved0 >= chk_half || (chk_trend_q && chk_moved1 >= chk_half);
  end

  always_comb begin
    s_now    = SumW'(count_i) + SumW'(hist_q[0]) + SumW'(hist_q[1]) + SumW'(hist_q[2]);
    dev1_now = $signed({1'b0, (SumW+2)'(count_i) << 2}) - $signed({3'b000, cref_q});
    off_target  = (count_i > target_i) ? count_i - target_i : target_i - count_i;
    implausible = off_target > (target_i >> ref_sh_i);
  end

  // ---- thresholds (registered every cycle from registers that change only at a step) ----
  // 16 (1 - 5 / n), rounded, at least 4: the same-direction threshold's share of H
  function automatic logic [3:0] lag_share(input logic [4:0] n);
    unique case (n)
      5'd7: return 4'd5;
      5'd8: return 4'd6;
      5'd9: return 4'd7;
      5'd10: return 4'd8;
      5'd11: return 4'd9;
      5'd12: return 4'd9;
      5'd13: return 4'd10;
      5'd14: return 4'd10;
      5'd15: return 4'd11;
      5'd16: return 4'd11;
      5'd17: return 4'd11;
      5'd18: return 4'd12;
      5'd19: return 4'd12;
      5'd20: return 4'd12;
      5'd21: return 4'd12;
      5'd22: return 4'd12;
      5'd23: return 4'd13;
      5'd24: return 4'd13;
      5'd25: return 4'd13;
      5'd26: return 4'd13;
      5'd27: return 4'd13;
      5'd28: return 4'd13;
      5'd29: return 4'd13;
      5'd30: return 4'd13;
      5'd31: return 4'd13;
      default: return 4'd4;
    endcase
  endfunction

  logic [4:0]             n_eff;
  logic [12:0]            h_lag;       // H x lag_share, 4 fraction bits
  logic                   unused_lag;
  logic signed [DevW-1:0] thr_same, thr_back, thr_first, thr_dn, thr_up, thr_1;

  always_comb begin
    n_eff      = (nsince_q > nlast_q) ? nsince_q : nlast_q;
    h_lag      = 13'(hstep_q) * 13'(lag_share(n_eff));
    unused_lag = ^h_lag[3:0];
    thr_same   = $signed({(DevW-9)'(0), nlast_ok_q ? h_lag[12:4] : hstep_q});
    thr_back   = $signed({(DevW-9)'(0), hstep_q}) + $signed({(DevW-6)'(0), back_mgn_i, 2'b00});
    thr_first  = $signed({(DevW-9)'(0), hstep_q});
    thr_dn = !stepped_q ? thr_first : (last_up_q ? thr_back : thr_same);
    thr_up = !stepped_q ? thr_first : (last_up_q ? thr_same : thr_back);
    thr_1  = $signed({(DevW-8)'(0), hstep_q[8:1]}) + $signed({(DevW-7)'(0), hstep_q[8:2]}) +
             $signed({(DevW-4)'(0), fast_mgn_i});
  end

  // ---- stage B ----
  logic signed [DevW-1:0] dev_s4;
  logic                   fast_dn, fast_up, sum_dn, sum_up, want_dn, want_up, by_sum;
  logic                   reversal, judge, keep_back, trk_down, trk_up, hold_chk;
  logic [DevW-1:0]        mag_now, mag_prev;
  logic [DevW:0]          mag_sum;
  logic                   unused_half;
  logic [8:0]             h_meas, h_lo, h_hi, h_new;

  always_comb begin
    dev_s4  = ($signed({3'b000, sum_q}) - $signed({3'b000, cref_q})) <<< 2;
    fast_dn = dev1_q > thr1_q;
    fast_up = dev1_q < -thr1_q;
    sum_dn  = sfull_q && dev_s4 > thrdn_q;
    sum_up  = sfull_q && dev_s4 < -thrup_q;
    want_dn = fast_dn || (!fast_up && sum_dn);
    want_up = !want_dn && (fast_up || sum_up);
    by_sum  = !fast_dn && !fast_up;
    // a quiet reversal: the step back called for by the first full S after a quiet step
    reversal = stepped_q && ((want_dn && last_up_q) || (want_up && !last_up_q));
    // a quiet reversal: the step back called for by the first full S after a quiet step
    judge    = by_sum && sfull_q && fresh_q && pquiet_q && reversal;
    mag_now  = (dev_s4 < 0) ? DevW'(-dev_s4) : DevW'(dev_s4);
    mag_prev = (pdev_q < 0) ? DevW'(-pdev_q) : DevW'(pdev_q);
    mag_sum  = {1'b0, mag_now} + {1'b0, mag_prev};
    h_lo     = {2'b00, d32_i[7:1]};
    h_hi     = {d32_i, 1'b0};
    if (mag_sum[DevW:1] > (DevW)'(h_hi)) h_meas = h_hi;
    else h_meas = mag_sum[9:1];
    h_new     = (h_meas < h_lo) ? h_lo : h_meas;
    unused_half = mag_sum[0];
    keep_back = mag_now > mag_prev + DevW'({judge_mgn_i, 2'b00});
    // after an undone step, the next step waits for two windows at the code (its check then
    // has the drift r)
    hold_chk  = unmoved_q && nwin_q < 2'd2;
    trk_down  = want_dn && (!judge || keep_back) && !hold_chk;
    trk_up    = want_up && (!judge || keep_back) && !hold_chk;
  end

  // ---- stage C ----
  logic [6:0]        fr_trk;
  logic signed [8:0] goal_s;
  logic [6:0]        fm_goal;

  always_comb begin
    fr_trk = fr_i;
    if (stall_i) begin
      fr_trk = fr_i;   // the replica stalls: nothing is applied
    end else if (stepdn_q && fr_i != 7'd0) begin
      fr_trk = fr_i - 7'd1;
    end else if (stepup_q && fr_i != 7'd127) begin
      fr_trk = fr_i + 7'd1;
    end
    goal_s = $signed({2'b00, fr_trk}) + $signed({offset_i[7], offset_i});
    if (goal_s < 0) begin
      fm_goal = 7'd0;
    end else if (goal_s > 9'sd127) begin
      fm_goal = 7'd127;
    end else begin
      fm_goal = goal_s[6:0];
    end
    fm_o = fm_i;
    if (stall_i) begin
      fm_o = fm_i;
    end else if (fm_goal > fm_i) begin
      fm_o = fm_i + 7'd1;
    end else if (fm_goal < fm_i) begin
      fm_o = fm_i - 7'd1;
    end
    fr_o       = fr_trk;
    fm_moved_o = fm_goal != fm_i && !stall_i;
    apply_o    = run_i && trk_c_q && !stall_i;
  end

  // ---- the stages' registers ----
  always_comb begin
    hist_d      = hist_q;
    nwin_d      = nwin_q;
    cref_d      = cref_q;
    cref_ok_d   = cref_ok_q;
    stepped_d   = stepped_q;
    last_up_d   = last_up_q;
    nsince_d    = nsince_q;
    nlast_d     = nlast_q;
    nlast_ok_d  = nlast_ok_q;
    sum_d       = sum_q;
    dev1_d      = dev1_q;
    sfull_d     = sfull_q;
    trk_b_d     = trk_b_q;
    trk_c_d     = trk_c_q;
    stepdn_d    = stepdn_q;
    stepup_d    = stepup_q;
    hstep_d     = hstep_q;
    pdev_d      = pdev_q;
    pquiet_d    = pquiet_q;
    fresh_d     = fresh_q;
    frozen_d    = frozen_q;
    relearned_d = relearned_q;
    stall_win_d = stall_win_q || stall_i;
    chk_d       = chk_q;
    chk_up_d    = chk_up_q;
    chk_trend_d = chk_trend_q;
    undo_b_d    = undo_b_q;
    undo_c_d    = undo_c_q;
    unmoved_d   = unmoved_q;
    nomove_d    = nomove_q;
    if (clear_i) begin
      nwin_d      = 2'd0;
      cref_ok_d   = 1'b0;
      trk_b_d     = 1'b0;
      trk_c_d     = 1'b0;
      hstep_d     = {1'b0, d32_i};
      frozen_d    = 1'b0;
      relearned_d = 1'b0;
      pquiet_d    = 1'b0;
      fresh_d     = 1'b0;
      stall_win_d = 1'b0;
      chk_d       = 1'b0;
      undo_b_d    = 1'b0;
      undo_c_d    = 1'b0;
      unmoved_d   = 1'b0;
      nomove_d    = 1'b0;
    end else if (run_i) begin
      if (done_i) stall_win_d = stall_i;
      if (done_i && !track_en_i) begin
        // tracking off: a new cref is taken when it is turned on again
        nwin_d    = 2'd0;
        cref_ok_d = 1'b0;
        chk_d     = 1'b0;
      end
      // a stall while a window's end is handled: freeze, apply nothing
      if (stall_i && (trk_b_q || trk_c_q)) begin
        frozen_d = 1'b1;
        trk_b_d  = 1'b0;
        trk_c_d  = 1'b0;
      end
      // stage A
      if (done_i && track_en_i && !frozen_q) begin
        if (implausible || stall_win_q || stall_i) begin
          frozen_d = 1'b1;
          trk_b_d  = 1'b0;
        end else begin
          hist_d[0] = count_i;
          hist_d[1] = hist_q[0];
          hist_d[2] = hist_q[1];
          if (nwin_q != 2'd3) nwin_d = nwin_q + 2'd1;
          sum_d   = s_now;
          dev1_d  = dev1_now;
          sfull_d = nwin_q == 2'd3;
          trk_b_d = cref_ok_q;
          if (chk_q) begin
            chk_d = 1'b0;
            if (chk_ok) begin
              unmoved_d = 1'b0;
            end else begin
              // the step moved nothing: undo it; the second in a row freezes
              undo_b_d  = 1'b1;
              nomove_d  = 1'b1;
              unmoved_d = 1'b1;
              if (unmoved_q) frozen_d = 1'b1;
            end
          end
          if (!cref_ok_q && nwin_q == 2'd3) begin
            cref_d     = s_now;
            cref_ok_d  = 1'b1;
            stepped_d  = 1'b0;
            nlast_ok_d = 1'b0;
            nsince_d   = 5'd0;
            pquiet_d   = 1'b0;
            fresh_d    = 1'b0;
          end
        end
      end
      // stage B
      if (trk_b_q && !stall_i && undo_b_q) begin
        // the undo of the last step (also when this window froze the tracking)
        trk_b_d  = 1'b0;
        undo_b_d = 1'b0;
        undo_c_d = 1'b1;
        trk_c_d  = track_en_i;
        stepdn_d = chk_up_q;
        stepup_d = !chk_up_q;
      end else if (trk_b_q && !stall_i) begin
        trk_b_d  = 1'b0;
        trk_c_d  = track_en_i && !frozen_q;
        stepdn_d = trk_down;
        stepup_d = trk_up;
        if (sfull_q) fresh_d = 1'b0;
        if (judge) begin
          hstep_d     = h_new;
          relearned_d = 1'b1;
        end
        if (trk_down || trk_up) begin
          pdev_d   = dev_s4;
          pquiet_d = by_sum && (nsince_q >= quiet_win_i || (fresh_q && reversal));
        end
      end
      // stage C
      if (trk_c_q && !stall_i && undo_c_q) begin
        trk_c_d  = 1'b0;
        undo_c_d = 1'b0;
        if (nsince_q != 5'd31) nsince_d = nsince_q + 5'd1;
        if (fr_trk != fr_i) begin
          nwin_d   = 2'd0;   // back at the old code: S is taken afresh
          fresh_d  = 1'b0;   // no quiet-reversal judgement against an undone step
          pquiet_d = 1'b0;
        end
      end else if (trk_c_q && !stall_i) begin
        trk_c_d = 1'b0;
        if (nsince_q != 5'd31) nsince_d = nsince_q + 5'd1;
        if (fr_trk != fr_i) begin
          // the step waits for its check (unless it continues a fast run: within 3 windows of
          // a kept step in its direction); a drift r can be taken from the two windows before
          // it when they were at one code
          chk_d       = !(stepped_q && !unmoved_q && nsince_q <= 5'd2 &&
                          (last_up_q == (fr_trk > fr_i)));
          chk_up_d    = fr_trk > fr_i;
          chk_trend_d = nwin_q >= 2'd2;
          nwin_d     = 2'd0;   // a step: S is taken afresh at the new code
          stepped_d  = 1'b1;
          last_up_d  = fr_trk > fr_i;
          nsince_d   = 5'd0;
          nlast_d    = (nsince_q == 5'd31) ? 5'd31 : nsince_q + 5'd1;
          nlast_ok_d = stepped_q && (last_up_q == (fr_trk > fr_i));
          fresh_d    = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q      <= '0;
      nwin_q      <= '0;
      cref_q      <= '0;
      cref_ok_q   <= 1'b0;
      stepped_q   <= 1'b0;
      last_up_q   <= 1'b0;
      nsince_q    <= '0;
      nlast_q     <= '0;
      nlast_ok_q  <= 1'b0;
      sum_q       <= '0;
      dev1_q      <= '0;
      sfull_q     <= 1'b0;
      trk_b_q     <= 1'b0;
      trk_c_q     <= 1'b0;
      stepdn_q    <= 1'b0;
      stepup_q    <= 1'b0;
      thrdn_q     <= '0;
      thrup_q     <= '0;
      thr1_q      <= '0;
      hstep_q     <= '0;
      pdev_q      <= '0;
      pquiet_q    <= 1'b0;
      fresh_q     <= 1'b0;
      frozen_q    <= 1'b0;
      relearned_q <= 1'b0;
      stall_win_q <= 1'b0;
      chk_q       <= 1'b0;
      chk_up_q    <= 1'b0;
      chk_trend_q <= 1'b0;
      undo_b_q    <= 1'b0;
      undo_c_q    <= 1'b0;
      unmoved_q   <= 1'b0;
      nomove_q    <= 1'b0;
    end else begin
      hist_q      <= hist_d;
      nwin_q      <= nwin_d;
      cref_q      <= cref_d;
      cref_ok_q   <= cref_ok_d;
      stepped_q   <= stepped_d;
      last_up_q   <= last_up_d;
      nsince_q    <= nsince_d;
      nlast_q     <= nlast_d;
      nlast_ok_q  <= nlast_ok_d;
      sum_q       <= sum_d;
      dev1_q      <= dev1_d;
      sfull_q     <= sfull_d;
      trk_b_q     <= trk_b_d;
      trk_c_q     <= trk_c_d;
      stepdn_q    <= stepdn_d;
      stepup_q    <= stepup_d;
      thrdn_q     <= thr_dn;
      thrup_q     <= thr_up;
      thr1_q      <= thr_1;
      hstep_q     <= hstep_d;
      pdev_q      <= pdev_d;
      pquiet_q    <= pquiet_d;
      fresh_q     <= fresh_d;
      frozen_q    <= frozen_d;
      relearned_q <= relearned_d;
      stall_win_q <= stall_win_d;
      chk_q       <= chk_d;
      chk_up_q    <= chk_up_d;
      chk_trend_q <= chk_trend_d;
      undo_b_q    <= undo_b_d;
      undo_c_q    <= undo_c_d;
      unmoved_q   <= unmoved_d;
      nomove_q    <= nomove_d;
    end
  end

  assign frozen_o    = frozen_q;
  assign relearned_o = relearned_q;
  assign nomove_o    = nomove_q;
  assign hstep_o     = hstep_q;

endmodule
