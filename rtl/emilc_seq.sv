// emilc_seq: the controller's start-up sequencer (clk domain): the states, the counters' windows,
// the codes and the flags. Its datapaths are modules of their own: the searches and the
// verification's correction (emilc_search), lock and loss-of-lock detection (emilc_lock_det),
// drift tracking (emilc_track). The sequence and its window lengths are in docs/registers.md.
//
//   StIdle    one cycle after reset (autostart), or CTRL.start / leaving manual mode: N latched
//   StWait    WAIT clk cycles (128 at reset) for the rings and their ring/32 dividers to start; codes at the search
//             start (band 4, fine 64), injection off
//   StBand    binary band search (3 windows of 256 cycles), cr = cm, fine codes at 64: a trial
//             band stays set when the main count is at or under the target. The search leaves
//             band b (largest band at or under the target) and has measured b and b + 1 on the
//             way; the one whose mid-scale count is nearer the target is chosen, so the fine
//             search starts in the band that holds the target with the most fine range either
//             side (adjacent bands overlap by at least half a fine range)
//   StFine    binary fine search of fm on the main ring (injection off) and of fr on the replica
//             at once, each on its own count, every bit on a 512-cycle window. The counts of
//             the first two trials (fine 64, then 32 or 96) give each ring's fine step: their
//             difference over 32 codes
//   StVerify  one 2048-cycle window at the searched codes (one count is 0.05..0.07 %, under
//             half the smallest fine LSB); either ring off its target by more than target/128
//             (0.78 %; target >> WINCFG[7:4]) -> StFail (no band reaches the target, or a ring is dead). Else each
//             ring's code moves to the largest code whose frequency, predicted from this
//             count and the ring's own fine step, is not over the target (-3..+3 codes: a
//             512-cycle count is known to +-1, 0.2..0.26 %, so the binary search may end a
//             code or two off), offset = fm - fr is stored and injection goes on
//   StLockDet injection on, ready; 256-cycle main windows back to back, judged on their running
//             count (emilc_lock_det): LOCKK = 8 windows in a row with it within +-1 ->
//             StLocked; LOCKTRY = 32 windows without that -> StFail (reset values). A locked ring always passes;
//             a ring that is not locked passes only within 1/(64 N) = 0.098..0.13 % of the
//             target: a count measures frequency, not phase
//   StLocked  locked; the running count leaving -1..+1 (any mean frequency error, flagged
//             within ceil(2 / (16 N |d|)) windows) raises lol, counts the event and restarts
//             from StBand. A loss within T = 1024 x 2^LOLCFG.win clk cycles of the one before
//             is a repeat (FLAGS[3]); the LOLCFG.max-th loss of a row of repeats goes to StFail
//             instead (LOLCFG.max = 0: never): a ring that locks and slips again and again
//             (a few 0.01 % off, or a lock range at its edge) ends in cal_fail
//   StFail    cal_fail, injection off, until CTRL.start
//   StManual  CTRL.manual: codes and injection from the MAN registers; no calibration, no
//             tracking, no lock detection
// Drift tracking (StLockDet and StLocked, CTRL.track_en; emilc_track): the replica runs
// 2048-cycle windows back to back; the sum of the last four counts against its value at the start
// of tracking says how far the rings have drifted from the frequency that the calibration left
// them at, and fr steps one LSB to stay at the code nearest that frequency. Each replica window
// moves fm one LSB towards clamp(fr + offset, 0, 127). Tracking never changes band. A replica
// window off its target by more than 1.56 %, or a window in which the replica counter stalled,
// freezes it (trk_fault_o, FLAGS[0]); a re-measured fine step shows in trk_step_o (FLAGS[1]); a
// step that did not move the replica's count is undone (trk_nomove_o, FLAGS[4]; the second in a
// row freezes). FLAGS[2] (code_end_o): in StLockDet or StLocked a fine code at 0 or 127, the
// end of its range, from which a drift on that side can no longer be followed. FLAGS[5]
// (cal_step_o): the verification failed on a fine step estimate under N (emilc_search).
module emilc_seq
  import emilc_pkg::*;
(
  input  logic            clk_i,
  input  logic            rst_ni,
  // from the register block
  input  logic            start_i,
  input  logic            manual_i,
  input  logic            man_inj_en_i,
  input  logic            track_en_i,
  input  logic [4:0]      ndiv_i,
  input  logic [2:0]      man_cm_i,
  input  logic [6:0]      man_fm_i,
  input  logic [2:0]      man_cr_i,
  input  logic [6:0]      man_fr_i,
  input  logic [3:0]      lol_max_i,  // LOLCFG: losses in a row of repeats that end in StFail
  input  logic [3:0]      lol_win_i,  // LOLCFG: a repeat is a loss within 1024 << win cycles
  input  cfg_t            cfg_i,      // the sequence's settings (page 1, 0x1..0x8)
  // main ring counter
  output logic            m_start_o,
  output logic [1:0]      m_len_o,
  input  logic            m_done_i,
  input  logic [CntW-1:0] m_count_i,
  // replica ring counter
  output logic            r_start_o,
  output logic [1:0]      r_len_o,
  input  logic            r_done_i,
  input  logic [CntW-1:0] r_count_i,
  input  logic            r_stall_i,
  // codes and flags
  output logic [2:0]      cm_o,
  output logic [6:0]      fm_o,
  output logic [2:0]      cr_o,
  output logic [6:0]      fr_o,
  output logic            inj_en_o,
  output logic            locked_o,
  output logic            lol_o,
  output logic            cal_fail_o,
  output logic            ready_o,
  // status read-back
  output logic            lol_seen_o,
  output logic            trk_fault_o,
  output logic            trk_step_o,
  output logic            trk_nomove_o,
  output logic            code_end_o,
  output logic            lol_rep_o,
  output logic            cal_step_o,
  output logic [3:0]      state_o,
  output logic [7:0]      offset_o,
  output logic [7:0]      lol_cnt_o,
  output logic [7:0]      trk_cnt_o,
  output logic [7:0]      m_d32_o,    // the fine step estimates (read-back)
  output logic [7:0]      r_d32_o,
  output logic [8:0]      hstep_o     // the tracking's H (read-back)
);

  // The start-up wait (WAIT, 128 cycles, 1.28 us for the rings to start, at reset), the lock
  // rule's numbers (LOCKK 8 windows in a row within +-LOCKTHR[3:0] = 1, LOCKTRY 32 windows
  // before giving up, 81.9 us; loss beyond +-LOCKTHR[7:4] = 1) and the tracking's margins are
  // settings (cfg_i), with the constants the sequence was designed with as their reset values.
  localparam logic [4:0]  NMin       = 5'd12;
  localparam logic [4:0]  NMax       = 5'd16;
  localparam logic [2:0]  BandStart  = 3'd4;   // first band trial (MSB)
  localparam logic [6:0]  FineMid    = 7'd64;  // mid-scale fine code, first fine trial
  localparam int          DiffW      = CntW + 1;  // signed count differences
  localparam int unsigned LolTW      = 26;    // T = 1024 << 15 at most, 2^25 cycles (335 ms)

  // ---- state ----
  seq_state_e       state_q, state_d;
  logic [7:0]       wait_q, wait_d;
  logic [4:0]       n_q, n_d;
  logic [2:0]       cm_q, cm_d, cr_q, cr_d;
  logic [6:0]       fm_q, fm_d, fr_q, fr_d;
  logic             inj_q, inj_d;
  logic             locked_q, locked_d;
  logic             lol_q, lol_d;
  logic             cal_fail_q, cal_fail_d;
  logic             ready_q, ready_d;
  logic             lol_seen_q, lol_seen_d;
  logic             trk_fault_q, trk_fault_d;  // tracking refused a replica window
  logic             trk_step_q, trk_step_d;    // tracking re-measured the fine step
  logic             trk_nomove_q, trk_nomove_d;  // a tracking step did not move the count
  logic             code_end_q, code_end_d;    // a fine code at 0 or 127 while locking or locked
  logic             lol_rep_q, lol_rep_d;      // a loss of lock within T of the one before
  logic             cal_step_q, cal_step_d;    // Verify failed on a fine step estimate
  logic [3:0]       lol_run_q, lol_run_d;      // losses in the present row of repeats
  logic [LolTW-1:0] lol_t_q, lol_t_d;          // clk cycles since the last loss (saturating)
  logic [7:0]       offset_q, offset_d;
  logic [7:0]       lol_cnt_q, lol_cnt_d;
  logic [7:0]       trk_cnt_q, trk_cnt_d;
  logic             m_seen_q, m_seen_d, r_seen_q, r_seen_d;  // window ends seen (search)
  logic [1:0]       vstep_q, vstep_d;        // verification: its sub-steps
  logic [7:0]       r_d32;                   // the replica's fine step (emilc_search)
  logic             m_start_q, m_start_d, r_start_q, r_start_d;
  logic [1:0]       m_len_q, m_len_d, r_len_q, r_len_d;

  // the window's settling time is the counters' setting (emilc_ctrl wires it to them)
  logic unused_settle;
  assign unused_settle = ^cfg_i.settle;

  // ---- targets and differences ----
  // target(len) = N << (len + 4); tolerance for the verification = target / 128.
  logic [CntW-1:0]  tgt_m, tgt_r;            // targets for the windows running now
  logic signed [DiffW-1:0] err_m, err_r;     // count - target
  logic             n_valid;
  logic             both_done;

  always_comb begin
    tgt_m = CntW'({8'd0, n_q} << ({1'b0, m_len_q} + 3'd4));
    tgt_r = CntW'({8'd0, n_q} << ({1'b0, r_len_q} + 3'd4));
    err_m = $signed({1'b0, m_count_i}) - $signed({1'b0, tgt_m});
    err_r = $signed({1'b0, r_count_i}) - $signed({1'b0, tgt_r});
    n_valid   = (n_q >= NMin) && (n_q <= NMax);
    both_done = (m_seen_q || m_done_i) && (r_seen_q || r_done_i);
  end

  // ---- lock detection (emilc_lock_det) ----
  // Both it and the tracking act only in their states, and not in a cycle that manual mode or
  // CTRL.start overrides.
  logic in_lockdet, in_locked;
  logic lock_arm, lock_hit, lock_loss, lock_fail;

  always_comb begin
    in_lockdet = (state_q == StLockDet) && !manual_i && !start_i;
    in_locked  = (state_q == StLocked) && !manual_i && !start_i;
  end
  logic signed [4:0] unused_run_err;

  emilc_lock_det #(
    .DiffW     (DiffW)
  ) u_lock_det (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .lock_k_i     (cfg_i.lock_k),
    .lock_tries_i (cfg_i.lock_tries),
    .lock_band_i  (cfg_i.lock_band),
    .loss_thr_i   (cfg_i.loss_thr),
    .arm_i     (lock_arm),
    .detect_i  (in_lockdet),
    .watch_i   (in_locked),
    .done_i    (m_done_i),
    .err_i     (err_m),
    .lock_o    (lock_hit),
    .loss_o    (lock_loss),
    .fail_o    (lock_fail),
    .run_err_o (unused_run_err)
  );

  // ---- drift tracking (emilc_track) ----
  logic       trk_clear, trk_apply, trk_fm_moved, trk_frozen, trk_relearned, trk_nomove;
  logic [6:0] trk_fr, trk_fm;

  emilc_track u_track (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .clear_i     (trk_clear),
    .run_i       (in_lockdet || in_locked),
    .track_en_i  (track_en_i),
    .done_i      (r_done_i),
    .stall_i     (r_stall_i),
    .count_i     (r_count_i),
    .target_i    (tgt_r),
    .d32_i       (r_d32),
    .fr_i        (fr_q),
    .fm_i        (fm_q),
    .offset_i    (offset_q),
    .back_mgn_i  (cfg_i.trk_back),
    .judge_mgn_i (cfg_i.trk_judge),
    .fast_mgn_i  (cfg_i.trk_fast),
    .ref_sh_i    (cfg_i.trk_ref_sh),
    .quiet_win_i (cfg_i.trk_quiet),
    .apply_o     (trk_apply),
    .fr_o        (trk_fr),
    .fm_o        (trk_fm),
    .fm_moved_o  (trk_fm_moved),
    .frozen_o    (trk_frozen),
    .nomove_o    (trk_nomove),
    .relearned_o (trk_relearned),
    .hstep_o     (hstep_o)
  );

  // ---- searches and verification (emilc_search) ----
  logic       srch_band_init, srch_band_win, srch_fine_win, srch_ver_win, srch_ver_fix;
  logic       srch_last, srch_vbad, srch_d32_bad;
  logic [2:0] band_next;
  logic [6:0] fm_next, fr_next, fm_fix, fr_fix;

  emilc_search #(.DiffW(DiffW)) u_search (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .band_init_i (srch_band_init),
    .band_win_i  (srch_band_win),
    .fine_win_i  (srch_fine_win),
    .ver_win_i   (srch_ver_win),
    .ver_fix_i   (srch_ver_fix),
    .m_count_i   (m_count_i),
    .r_count_i   (r_count_i),
    .tgt_m_i     (tgt_m),
    .tgt_r_i     (tgt_r),
    .err_m_i     (err_m),
    .err_r_i     (err_r),
    .cm_i        (cm_q),
    .fm_i        (fm_q),
    .fr_i        (fr_q),
    .vtol_sh_i   (cfg_i.vtol_sh),
    .last_o      (srch_last),
    .band_next_o (band_next),
    .fm_next_o   (fm_next),
    .fr_next_o   (fr_next),
    .vbad_o      (srch_vbad),
    .d32_bad_o   (srch_d32_bad),
    .fm_fix_o    (fm_fix),
    .fr_fix_o    (fr_fix),
    .m_d32_o     (m_d32_o),
    .r_d32_o     (r_d32)
  );

  // ---- next state ----
  // Two actions are taken from more than one state; the states set their flags and the actions
  // are written once, after the state case (so they come last, over that cycle's other
  // assignments):
  // - start_codes: the codes at the search start (band BandStart, fine FineMid), injection off
  //   (StIdle, a loss of lock);
  // - start_band: the band search's first trial, both counters started on 256-cycle windows
  //   (StWait's end, a loss of lock).
  logic start_codes, start_band;
  logic [LolTW-1:0] lol_win_t;   // T in clk cycles

  always_comb begin
    start_codes = 1'b0;
    srch_band_win  = 1'b0;
    srch_fine_win  = 1'b0;
    srch_ver_win   = 1'b0;
    srch_ver_fix   = 1'b0;
    srch_band_init = 1'b0;
    lock_arm    = 1'b0;
    trk_clear   = 1'b0;
    start_band  = 1'b0;

    state_d    = state_q;
    wait_d     = wait_q;
    n_d        = n_q;
    cm_d       = cm_q;
    cr_d       = cr_q;
    fm_d       = fm_q;
    fr_d       = fr_q;
    inj_d      = inj_q;
    locked_d   = locked_q;
    lol_d      = lol_q;
    cal_fail_d = cal_fail_q;
    ready_d    = ready_q;
    lol_seen_d = lol_seen_q;
    trk_fault_d = trk_fault_q;
    trk_step_d = trk_step_q;
    trk_nomove_d = trk_nomove_q;
    code_end_d = code_end_q;
    lol_rep_d  = lol_rep_q;
    cal_step_d = cal_step_q;
    lol_run_d  = lol_run_q;
    lol_t_d    = (lol_t_q == {LolTW{1'b1}}) ? lol_t_q : lol_t_q + 1'b1;
    lol_win_t  = LolTW'(1024) << lol_win_i;
    offset_d   = offset_q;
    lol_cnt_d  = lol_cnt_q;
    trk_cnt_d  = trk_cnt_q;
    m_seen_d   = m_seen_q || m_done_i;
    r_seen_d   = r_seen_q || r_done_i;
    vstep_d    = vstep_q;
    m_start_d  = 1'b0;
    r_start_d  = 1'b0;
    m_len_d    = m_len_q;
    r_len_d    = r_len_q;

    if (manual_i) begin
      // Manual mode overrides everything: codes and injection from the MAN registers.
      state_d    = StManual;
      cm_d       = man_cm_i;
      fm_d       = man_fm_i;
      cr_d       = man_cr_i;
      fr_d       = man_fr_i;
      inj_d      = man_inj_en_i;
      locked_d   = 1'b0;
      lol_d      = 1'b0;
      cal_fail_d = 1'b0;
      ready_d    = 1'b0;
    end else if (start_i || state_q == StManual) begin
      // CTRL.start, or manual mode just left: the whole sequence again.
      state_d    = StIdle;
      lol_seen_d = 1'b0;
      trk_fault_d = 1'b0;
      trk_step_d = 1'b0;
      trk_nomove_d = 1'b0;
      code_end_d = 1'b0;
      lol_rep_d  = 1'b0;
      cal_step_d = 1'b0;
      lol_run_d  = '0;
      lol_d      = 1'b0;
      locked_d   = 1'b0;
      cal_fail_d = 1'b0;
      ready_d    = 1'b0;
      inj_d      = 1'b0;
    end else begin
      unique case (state_q)
        StIdle: begin
          n_d         = ndiv_i;
          wait_d      = (cfg_i.wait_cyc == '0) ? '0 : cfg_i.wait_cyc - 8'd1;
          start_codes = 1'b1;
          state_d     = StWait;
        end

        StWait: begin
          if (wait_q != '0) begin
            wait_d = wait_q - 8'd1;
          end else if (!n_valid) begin
            state_d    = StFail;
            cal_fail_d = 1'b1;
          end else begin
            start_band = 1'b1;  // the codes are already at band 4, fine 64 (StIdle)
          end
        end

        StBand: begin
          if (m_done_i) begin
            srch_band_win = 1'b1;
            m_start_d     = 1'b1;
            r_start_d     = 1'b1;
            if (srch_last) begin
              state_d = StFine;
              fm_d    = FineMid;
              fr_d    = FineMid;
              m_len_d = Win512;
              r_len_d = Win512;
            end
            cm_d     = band_next;
            cr_d     = band_next;
            m_seen_d = 1'b0;
            r_seen_d = 1'b0;
          end
        end

        StFine: begin
          if (both_done) begin
            srch_fine_win = 1'b1;
            if (srch_last) begin
              state_d = StVerify;
              vstep_d = 2'd0;
              m_len_d = Win2048;
              r_len_d = Win2048;
            end
            fm_d      = fm_next;
            fr_d      = fr_next;
            m_start_d = 1'b1;
            r_start_d = 1'b1;
            m_seen_d  = 1'b0;
            r_seen_d  = 1'b0;
          end
        end

        StVerify: begin
          unique case (vstep_q)
            2'd0: begin
              if (both_done) begin
                m_seen_d = 1'b0;
                r_seen_d = 1'b0;
                srch_ver_win = 1'b1;
                vstep_d  = 2'd1;
              end
            end
            2'd1: begin
              if (srch_vbad) begin
                state_d    = StFail;
                cal_fail_d = 1'b1;
                vstep_d    = 2'd0;
                if (srch_d32_bad) cal_step_d = 1'b1;
              end else begin
                srch_ver_fix = 1'b1;
                vstep_d = 2'd2;
              end
            end
            2'd2: begin
              fm_d    = fm_fix;
              fr_d    = fr_fix;
              vstep_d = 2'd3;
            end
            default: begin
              offset_d  = 8'($signed({1'b0, fm_q}) - $signed({1'b0, fr_q}));
              vstep_d   = 2'd0;
              lock_arm  = 1'b1;
              trk_clear = 1'b1;
              inj_d     = 1'b1;
              ready_d   = 1'b1;
              state_d   = StLockDet;
              m_start_d = 1'b1;
              r_start_d = 1'b1;
              m_len_d   = Win256;
              r_len_d   = Win2048;
            end
          endcase
        end

        StLockDet, StLocked: begin
          if (lock_hit) begin
            state_d  = StLocked;
            locked_d = 1'b1;
            lol_d    = 1'b0;
          end
          if (lock_fail) begin
            state_d    = StFail;
            cal_fail_d = 1'b1;
            inj_d      = 1'b0;
            ready_d    = 1'b0;
          end
          // tracking: the step, and fm one LSB towards fr + offset
          if (trk_apply) begin
            fr_d = trk_fr;
            fm_d = trk_fm;
            if (trk_fm_moved && trk_cnt_q != 8'hFF) begin
              trk_cnt_d = trk_cnt_q + 8'd1;
            end
          end
          if (trk_frozen) trk_fault_d = 1'b1;
          if (trk_relearned) trk_step_d = 1'b1;
          if (trk_nomove) trk_nomove_d = 1'b1;
          if (fm_q == 7'd0 || fm_q == 7'd127 || fr_q == 7'd0 || fr_q == 7'd127) begin
            code_end_d = 1'b1;
          end
          if (lock_loss) begin
            // Loss of lock: flag it, count it; a repeat within T of the last one continues the
            // row, else a row starts; the lol_max-th loss of a row ends in StFail, any other
            // recovers from the band search.
            locked_d    = 1'b0;
            lol_d       = 1'b1;
            lol_seen_d  = 1'b1;
            if (lol_cnt_q != 8'hFF) lol_cnt_d = lol_cnt_q + 8'd1;
            ready_d     = 1'b0;
            lol_t_d     = '0;
            if (lol_run_q != 4'd0 && lol_t_q < lol_win_t) begin
              lol_rep_d = 1'b1;
              lol_run_d = (lol_run_q == 4'hF) ? lol_run_q : lol_run_q + 4'd1;
            end else begin
              lol_run_d = 4'd1;
            end
            if (lol_max_i != 4'd0 && lol_run_d >= lol_max_i) begin
              state_d    = StFail;
              cal_fail_d = 1'b1;
              inj_d      = 1'b0;
            end else begin
              start_codes = 1'b1;
              start_band  = 1'b1;
            end
          end
        end

        StFail: begin
          // Hold: cal_fail, injection off, until CTRL.start.
          inj_d   = 1'b0;
          ready_d = 1'b0;
        end

        default: begin
          state_d = StIdle;
        end
      endcase
      if (start_codes) begin
        cm_d  = BandStart;
        cr_d  = BandStart;
        fm_d  = FineMid;
        fr_d  = FineMid;
        inj_d = 1'b0;
      end
      if (start_band) begin
        state_d   = StBand;
        srch_band_init = 1'b1;
        m_start_d = 1'b1;
        r_start_d = 1'b1;
        m_len_d   = Win256;
        r_len_d   = Win256;
        m_seen_d  = 1'b0;
        r_seen_d  = 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StIdle;
      wait_q     <= '0;
      n_q        <= 5'd16;
      cm_q       <= BandStart;
      cr_q       <= BandStart;
      fm_q       <= FineMid;
      fr_q       <= FineMid;
      inj_q      <= 1'b0;
      locked_q   <= 1'b0;
      lol_q      <= 1'b0;
      cal_fail_q <= 1'b0;
      ready_q    <= 1'b0;
      lol_seen_q <= 1'b0;
      trk_fault_q <= 1'b0;
      trk_step_q <= 1'b0;
      trk_nomove_q <= 1'b0;
      code_end_q <= 1'b0;
      lol_rep_q  <= 1'b0;
      cal_step_q <= 1'b0;
      lol_run_q  <= '0;
      lol_t_q    <= '0;
      offset_q   <= '0;
      lol_cnt_q  <= '0;
      trk_cnt_q  <= '0;
      m_seen_q   <= 1'b0;
      r_seen_q   <= 1'b0;
      vstep_q    <= '0;
      m_start_q  <= 1'b0;
      r_start_q  <= 1'b0;
      m_len_q    <= Win256;
      r_len_q    <= Win256;
    end else begin
      state_q    <= state_d;
      wait_q     <= wait_d;
      n_q        <= n_d;
      cm_q       <= cm_d;
      cr_q       <= cr_d;
      fm_q       <= fm_d;
      fr_q       <= fr_d;
      inj_q      <= inj_d;
      locked_q   <= locked_d;
      lol_q      <= lol_d;
      cal_fail_q <= cal_fail_d;
      ready_q    <= ready_d;
      lol_seen_q <= lol_seen_d;
      trk_fault_q <= trk_fault_d;
      trk_step_q <= trk_step_d;
      trk_nomove_q <= trk_nomove_d;
      code_end_q <= code_end_d;
      lol_rep_q  <= lol_rep_d;
      cal_step_q <= cal_step_d;
      lol_run_q  <= lol_run_d;
      lol_t_q    <= lol_t_d;
      offset_q   <= offset_d;
      lol_cnt_q  <= lol_cnt_d;
      trk_cnt_q  <= trk_cnt_d;
      m_seen_q   <= m_seen_d;
      r_seen_q   <= r_seen_d;
      vstep_q    <= vstep_d;
      m_start_q  <= m_start_d;
      r_start_q  <= r_start_d;
      m_len_q    <= m_len_d;
      r_len_q    <= r_len_d;
    end
  end

  assign m_start_o  = m_start_q;
  assign m_len_o    = m_len_q;
  assign r_start_o  = r_start_q;
  assign r_len_o    = r_len_q;
  assign cm_o       = cm_q;
  assign fm_o       = fm_q;
  assign cr_o       = cr_q;
  assign fr_o       = fr_q;
  assign inj_en_o   = inj_q;
  assign locked_o   = locked_q;
  assign lol_o      = lol_q;
  assign cal_fail_o = cal_fail_q;
  assign ready_o    = ready_q;
  assign lol_seen_o = lol_seen_q;
  assign trk_fault_o = trk_fault_q;
  assign trk_step_o = trk_step_q;
  assign trk_nomove_o = trk_nomove_q;
  assign code_end_o = code_end_q;
  assign lol_rep_o  = lol_rep_q;
  assign cal_step_o = cal_step_q;
  assign state_o    = state_q;
  assign offset_o   = offset_q;
  assign lol_cnt_o  = lol_cnt_q;
  assign trk_cnt_o  = trk_cnt_q;
  assign r_d32_o    = r_d32;

endmodule
