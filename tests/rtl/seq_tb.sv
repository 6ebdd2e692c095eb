// seq_tb: the whole emilc_ctrl around a behavioural model of the two rings, in Icarus.
// Ring model (the project's loop model is the C++ one): the free-running frequency f(band,
// fine) = Base * Ratio^band * (1 + Lsb * (fine - 64) + Bow * (fine - 64)^2) times a common drift
// factor (temperature) and, for the replica, (1 + RepMis), of tb_rings.svh (shared with
// lock_cases_tb.sv and faults_tb.sv; the fine step unscaled here). Base 1.95 GHz, Ratio 1.13 and
// Lsb 0.2 % give bands 1.70..5.2 GHz that overlap by about half a fine range, near the drawn
// ring's tuning. The main ring is injection-locked (exactly N x 200 MHz) while
// inj_en is 1 and its free-running frequency is within +-1 % of N x 200 MHz, unless the bench
// pushes it out (kick). ckm and ckr are ring/32 of these frequencies; clk is 100 MHz.
// Cases: cold start at N = 16 (time to locked under 100 us, codes each its ring's nearest or the
// one under it, offset, band choice), drift tracking down and up (back to the calibrated
// frequencies), a slow drift (the main held within 0.15 % of its calibrated frequency), tracking
// off, loss of lock and recovery, CTRL.start, N = 12, N out of range, targets above and below
// every band, a dead replica, an injection that never locks, manual mode and leaving it.
// Self-checking: prints each failure, exits non-zero on any.
`timescale 1ns / 1fs
module seq_tb;
  import emilc_pkg::*;

`define TB_NAME "seq"
`define TB_FAIL_AT
`include "tb_rings.svh"
`include "tb_check.svh"

  localparam real LockRange = 0.01;

  bit  kick = 1'b0;       // push the main ring out of lock
  bit  replica_dead = 1'b0;
  bit  no_lock = 1'b0;    // the injection never locks the main ring ...
  real no_lock_pull = 0.0; // ... and moves its frequency by this factor while inj_en
  bit  watch_lol = 1'b0;  // count lol rising edges into lol_events
  int  lol_events = 0;
  bit  watch_cr = 1'b1;   // check cr == cm outside manual mode

  function automatic bit main_injected();
    real ff;
    ff = f_free(cm, fm, 0.0);
    return inj_en && !kick && !no_lock && (ff / (n_ring * Fref) - 1.0 < LockRange) &&
           (1.0 - ff / (n_ring * Fref) < LockRange);
  endfunction

  function automatic real f_main();
    if (main_injected()) return n_ring * Fref;
    return f_free(cm, fm, 0.0) * (kick ? 1.03 : 1.0) * ((no_lock && inj_en) ? 1.0 + no_lock_pull : 1.0);
  endfunction

  always #(16.0e9 / f_main()) ckm = ~ckm;
  always begin
    if (replica_dead) begin
      #100;
    end else begin
      #(16.0e9 / f_free(cr, fr, RepMis)) ckr = ~ckr;
    end
  end

  always @(posedge lol) if (watch_lol) lol_events++;
  always @(posedge clk) begin
    // (StIdle holds the previous codes for its one cycle, manual ones when manual mode is left)
    if (watch_cr && rst_n && dut.u_seq.state_q != StManual && dut.u_seq.state_q != StIdle &&
        cr !== cm) begin
      errors++;
      if (errors < 20) $display("FAIL seq: cr %0d differs from cm %0d at %0t", cr, cm, $time);
    end
  end

  // The fine code of a band whose free-running frequency is nearest a target.
  function automatic int nearest_fine(int band, real mis, real target);
    real dm, dbest;
    int best;
    best = 0;
    dbest = 1.0e30;
    for (int f = 0; f < 128; f++) begin
      dm = f_free(band, f, mis) - target;
      if (dm < 0) dm = -dm;
      if (dm < dbest) begin dbest = dm; best = f; end
    end
    return best;
  endfunction

  // After a lock: the codes, offset and flags are those of a good calibration.
  task automatic check_calibrated(input real n, input string tag);
    logic [7:0] d;
    real em, er, dm, dbest;
    int nearest, nm, nr;
    em = f_free(cm, fm, 0.0) / (n * Fref) - 1.0;
    er = f_free(cr, fr, RepMis) / (n * Fref) - 1.0;
    // each fine search ends at the ring's nearest code or at the one under it
    nm = nearest_fine(cm, 0.0, n * Fref);
    nr = nearest_fine(cr, RepMis, n * Fref);
    expect_true(fm == nm || fm == nm - 1,
                $sformatf("%s: main fine %0d, the nearest code is %0d", tag, fm, nm));
    expect_true(fr == nr || fr == nr - 1,
                $sformatf("%s: replica fine %0d, the nearest code is %0d", tag, fr, nr));
    expect_true(em < 0.005 && em > -0.005,
                $sformatf("%s: main free-running %0.3f %% off target at band %0d fine %0d", tag,
                          100 * em, cm, fm));
    expect_true(er < 0.005 && er > -0.005,
                $sformatf("%s: replica free-running %0.3f %% off target at band %0d fine %0d",
                          tag, 100 * er, cr, fr));
    expect_true(ready === 1'b1 && inj_en === 1'b1 && cal_fail === 1'b0 && lol === 1'b0,
                $sformatf("%s: flags ready %b inj_en %b cal_fail %b lol %b", tag, ready, inj_en,
                          cal_fail, lol));
    rd(AddrOffset, d);
    expect_true($signed(d) == $signed({1'b0, fm}) - $signed({1'b0, fr}),
                $sformatf("%s: OFFSET reads %0d, fm - fr = %0d", tag, $signed(d),
                          int'(fm) - int'(fr)));
    rd(AddrStatus, d);
    expect_true(d[0] === 1'b1 && d[1] === 1'b1 && d[3] === 1'b0,
                $sformatf("%s: STATUS 0x%h (ready, locked, no cal_fail expected)", tag, d));
    expect_true(d[7:4] == StLocked, $sformatf("%s: state %0d, expected %0d", tag, d[7:4],
                                              StLocked));
    // The band chosen is the one whose mid-scale frequency is nearest the target, unless two
    // are nearly equally near (within one 256-cycle count, 0.4 %).
    nearest = 0;
    dbest = 1.0e30;
    for (int b = 0; b < 8; b++) begin
      dm = f_free(b, 64, 0.0) - n * Fref;
      if (dm < 0) dm = -dm;
      if (dm < dbest) begin dbest = dm; nearest = b; end
    end
    dm = f_free(cm, 64, 0.0) - n * Fref;
    if (dm < 0) dm = -dm;
    expect_true(cm == nearest || (dm - dbest) < 0.004 * n * Fref,
                $sformatf("%s: band %0d chosen, band %0d is nearer at mid-scale", tag, cm,
                          nearest));
  endtask

  real pulls[2] = '{0.015, 0.0035};

  initial begin
    int cyc, trk0, fm0, fr0;
    logic [7:0] d, lolcnt0;
    realtime t0;
    real f_main_cal, f_repl_cal, dev, dev_max, dev_min;

    // ---------- 1. cold start at N = 16 ----------
    #33 rst_n = 1'b1;
    t0 = $realtime;
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0, "cold start N = 16: no lock within 200 us");
    if (cyc > 0) begin
      $display("seq_tb: cold start N = 16: locked %0d clk cycles (%0.2f us) after reset release",
               cyc, ($realtime - t0) / 1000.0);
      expect_true(($realtime - t0) < 100000.0, "cold start N = 16 over 100 us");
      check_calibrated(16.0, "cold start N = 16");
      $display("seq_tb: N = 16: band %0d, fine main %0d, replica %0d", cm, fm, fr);
    end
    // the frequencies that the calibration left the rings at (drift 1.0): the tracking holds them,
    // against the replica's first four windows after injection went on (82 us after it)
    f_main_cal = f_free(cm, fm, 0.0);
    f_repl_cal = f_free(cr, fr, RepMis);
    #100000;

    // ---------- 2. drift tracking: -3 % over 600 us, then back ----------
    watch_lol = 1'b1;
    rd(AddrTrkCnt, d); trk0 = d;
    fm0 = fm; fr0 = fr;
    for (int i = 0; i < 600; i++) begin
      drift = 1.0 - 0.03 * (i + 1) / 600.0;
      #1000;
      if (!main_injected()) begin
        fail($sformatf("tracking down: main out of lock range at drift %0.4f (fm %0d)", drift, fm));
        break;
      end
    end
    // after a drift of a step each two windows (faster than the averaged steps follow, so
    // the single-window steps take it), the averaged steps bring the replica back to within
    // half a step (0.1 %) and its margin of its calibrated frequency
    #300000;
    rd(AddrTrkCnt, d);
    expect_true(lol_events == 0 && locked === 1'b1, "tracking down: lock lost");
    expect_true(fm > fm0 + 8 && fr > fr0 + 8,
                $sformatf("tracking down: fine codes %0d/%0d -> %0d/%0d, expected up by 9 or more",
                          fm0, fr0, fm, fr));
    expect_true(d >= trk0 + 9, $sformatf("tracking down: TRKCNT %0d -> %0d", trk0, d));
    dev = f_free(cr, fr, RepMis) / f_repl_cal - 1.0;
    expect_true(dev < 0.0015 && dev > -0.0015,
                $sformatf("tracking down: replica %0.3f %% off its calibrated frequency after settling",
                          100 * dev));
    expect_true(int'(fm) - int'(fr) == int'(fm0) - int'(fr0),
                "tracking down: fm - fr differs from the stored offset");
    $display("seq_tb: tracking -3 %%: fine main %0d -> %0d, replica %0d -> %0d, TRKCNT %0d -> %0d",
             fm0, fm, fr0, fr, trk0, d);
    fm0 = fm;
    for (int i = 0; i < 600; i++) begin
      drift = 0.97 + 0.03 * (i + 1) / 600.0;
      #1000;
      if (!main_injected()) begin
        fail($sformatf("tracking up: main out of lock range at drift %0.4f (fm %0d)", drift, fm));
        break;
      end
    end
    #300000;
    expect_true(lol_events == 0 && locked === 1'b1, "tracking up: lock lost");
    expect_true(fm + 8 < fm0, $sformatf("tracking up: fine main %0d -> %0d", fm0, fm));
    dev = f_free(cm, fm, 0.0) / f_main_cal - 1.0;
    expect_true(dev < 0.0015 && dev > -0.0015,
                $sformatf("tracking up: main %0.3f %% off its calibrated frequency after settling",
                          100 * dev));

    // ---------- 2b. a slow drift, as in the 0 to 105 C ramp in 10 ms: -0.8 % in 1.6 ms ----------
    // The main's free-running frequency stays within half a fine step (0.1 %) of its
    // calibrated one, with the margin of a step back (2 counts of 8192, 0.024 %; the first step
    // here reverses the last one of case 2) and the lag of the four-window sum (2.5 windows of
    // 0.01 %): at most 0.15 % either way (a dead band of +-0.2 % around the target would leave
    // up to 0.4 %).
    dev_max = -1.0;
    dev_min = 1.0;
    for (int i = 0; i < 1600; i++) begin
      drift = 1.0 - 0.008 * (i + 1) / 1600.0;
      #1000;
      dev = f_free(cm, fm, 0.0) / f_main_cal - 1.0;   // f_free includes the drift
      if (dev > dev_max) dev_max = dev;
      if (dev < dev_min) dev_min = dev;
    end
    expect_true(lol_events == 0 && locked === 1'b1, "slow drift: lock lost");
    expect_true(dev_max < 0.0015 && dev_min > -0.0015,
                $sformatf("slow drift: main %0.3f .. %0.3f %% off its calibrated frequency, more than 0.15 %%",
                          100 * dev_min, 100 * dev_max));
    $display("seq_tb: slow drift -0.8 %% in 1.6 ms: main %0.3f .. %0.3f %% off its calibrated frequency",
             100 * dev_min, 100 * dev_max);
    drift = 1.0;
    #300000;

    // ---------- 3. tracking off ----------
    wr(AddrCtrl, 8'h00);  // track_en 0, no start, automatic
    fm0 = fm; fr0 = fr;
    rd(AddrTrkCnt, d); trk0 = d;
    drift = 1.004;
    #120000;
    rd(AddrTrkCnt, d);
    expect_true(fm == fm0 && fr == fr0 && d == trk0,
                "tracking off: codes or TRKCNT moved");
    drift = 1.0;
    wr(AddrCtrl, 8'h08);  // tracking on again
    #50000;

    // ---------- 4. loss of lock and recovery ----------
    rd(AddrLolCnt, lolcnt0);
    kick = 1'b1;
    begin
      int i;
      for (i = 0; i < 2000 && lol !== 1'b1; i++) @(posedge clk);
      expect_true(lol === 1'b1 && locked === 1'b0,
                  $sformatf("loss of lock: lol %b locked %b after %0d cycles", lol, locked, i));
      $display("seq_tb: loss of lock flagged %0d clk cycles after the ring left lock", i);
    end
    kick = 1'b0;
    rd(AddrLolCnt, d);
    expect_true(d == lolcnt0 + 1, $sformatf("loss of lock: LOLCNT %0d -> %0d", lolcnt0, d));
    rd(AddrStatus, d);
    expect_true(d[2] === 1'b1, "loss of lock: STATUS.lol_seen not set");
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0 && cyc < 10000, $sformatf("loss of lock: relock after %0d cycles", cyc));
    expect_true(lol === 1'b0, "loss of lock: lol still high after relock");
    rd(AddrStatus, d);
    expect_true(d[2] === 1'b1, "loss of lock: lol_seen cleared by the relock");
    check_calibrated(16.0, "after recovery");
    watch_lol = 1'b0;

    // ---------- 5. CTRL.start clears lol_seen and restarts ----------
    wr(AddrCtrl, 8'h09);
    #100;
    expect_true(locked === 1'b0 && inj_en === 1'b0, "start: still locked or injecting");
    rd(AddrStatus, d);
    expect_true(d[2] === 1'b0, "start: lol_seen not cleared");
    rd(AddrLolCnt, d);
    expect_true(d == lolcnt0 + 1, "start: LOLCNT changed");
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0 && cyc < 10000, $sformatf("start: relock after %0d cycles", cyc));

    // ---------- 6. N = 12 ----------
    wr(AddrNdiv, 8'd12);
    n_ring = 12.0;
    wr(AddrCtrl, 8'h09);
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0 && cyc < 10000, $sformatf("N = 12: lock after %0d cycles", cyc));
    if (cyc > 0) begin
      check_calibrated(12.0, "N = 12");
      $display("seq_tb: N = 12: locked %0d clk cycles after start; band %0d, fine %0d, %0d",
               cyc, cm, fm, fr);
    end

    // ---------- 7. N out of range ----------
    wr(AddrNdiv, 8'd20);
    n_ring = 20.0;
    wr(AddrCtrl, 8'h09);
    wait_for(1, 1000, cyc);
    expect_true(cyc > 0, "N = 20: no cal_fail");
    #20000;
    expect_true(cal_fail === 1'b1 && inj_en === 1'b0 && locked === 1'b0 && ready === 1'b0,
                "N = 20: flags after cal_fail");
    wr(AddrNdiv, 8'd11);
    n_ring = 11.0;
    wr(AddrCtrl, 8'h09);
    wait_for(1, 1000, cyc);
    expect_true(cyc > 0, "N = 11: no cal_fail");

    // ---------- 8. target above every band ----------
    wr(AddrNdiv, 8'd16);
    n_ring = 16.0;
    drift = 0.6;   // highest band tops out near 3.1 GHz
    wr(AddrCtrl, 8'h09);
    wait_for(1, 20000, cyc);
    expect_true(cyc > 0, "above every band: no cal_fail");
    if (cyc > 0) $display("seq_tb: above every band: cal_fail %0d clk cycles after start (band %0d, fine %0d)", cyc, cm, fm);
    #200000;
    expect_true(cal_fail === 1'b1 && inj_en === 1'b0 && locked === 1'b0 && ready === 1'b0,
                "above every band: flags 200 us after cal_fail");
    rd(AddrStatus, d);
    expect_true(d == {StFail, 4'b1000}, $sformatf("above every band: STATUS 0x%h", d));

    // ---------- 9. target below every band ----------
    wr(AddrNdiv, 8'd12);
    n_ring = 12.0;
    drift = 1.5;   // lowest band starts near 2.55 GHz
    wr(AddrCtrl, 8'h09);
    wait_for(1, 20000, cyc);
    expect_true(cyc > 0, "below every band: no cal_fail");
    #10000;
    expect_true(cal_fail === 1'b1 && inj_en === 1'b0 && locked === 1'b0,
                "below every band: flags after cal_fail");

    // ---------- 10. dead replica ----------
    drift = 1.0;
    replica_dead = 1'b1;
    wr(AddrCtrl, 8'h09);
    wait_for(1, 20000, cyc);
    expect_true(cyc > 0, "dead replica: no cal_fail");
    replica_dead = 1'b0;

    // ---------- 10b. injection that never locks: cal_fail after the lock windows ----------
    // N = 12 here. (a) Pulled 1.5 % off: every window misses. (b) Pulled +0.35 % from a ring
    // calibrated 0.05 % under the target: single 256-cycle windows pass (0.6 count off), the
    // running count leaves -1..+1 within four windows (2.3 counts off in 1024 cycles). The
    // rings held 0.12 to 0.17 % off are in lock_cases_tb.sv (false_lock_offset).
    foreach (pulls[k]) begin
      no_lock = 1'b1;
      no_lock_pull = pulls[k];
      wr(AddrCtrl, 8'h09);
      wait_for(1, 30000, cyc);
      // The lock windows start about 6640 cycles after CTRL.start.
      expect_true(cyc > 6500 + 32 * 256 && cyc < 6800 + 32 * 256,
                  $sformatf("no lock, pulled %0.2f %%: cal_fail after %0d cycles, expected after 32 lock windows",
                            100 * pulls[k], cyc));
      expect_true(inj_en === 1'b0 && locked === 1'b0 && ready === 1'b0, "no lock: flags");
      rd(AddrStatus, d);
      expect_true(d == {StFail, 4'b1000}, $sformatf("no lock: STATUS 0x%h", d));
    end
    no_lock = 1'b0;
    no_lock_pull = 0.0;

    // ---------- 11. start after a failure recovers ----------
    wr(AddrCtrl, 8'h09);
    #100;
    expect_true(cal_fail === 1'b0, "start after cal_fail: cal_fail not cleared");
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0 && cyc < 10000, $sformatf("start after cal_fail: lock after %0d", cyc));

    // ---------- 12. manual mode ----------
    watch_cr = 1'b0;
    wr(AddrManCm, 8'd3);
    wr(AddrManFm, 8'd100);
    wr(AddrManCr, 8'd5);
    wr(AddrManFr, 8'd7);
    wr(AddrCtrl, 8'h06);   // manual, injection on
    #100;
    expect_true(cm == 3 && fm == 100 && cr == 5 && fr == 7 && inj_en === 1'b1,
                $sformatf("manual: codes %0d %0d %0d %0d inj %b", cm, fm, cr, fr, inj_en));
    expect_true(locked === 1'b0 && ready === 1'b0 && cal_fail === 1'b0, "manual: flags");
    rd(AddrStatus, d);
    expect_true(d[7:4] == StManual, $sformatf("manual: state %0d", d[7:4]));
    rd(AddrCm, d);
    expect_true(d == 8'd3, "manual: CM read-back");
    rd(AddrFr, d);
    expect_true(d == 8'd7, "manual: FR read-back");
    wr(AddrCtrl, 8'h02);   // manual, injection off
    #100;
    expect_true(inj_en === 1'b0, "manual: inj_en does not follow CTRL[2]");
    #100000;
    expect_true(cm == 3 && fm == 100 && fr == 7, "manual: codes moved (tracking in manual)");
    wr(AddrCtrl, 8'h08);   // back to automatic: the sequence runs again
    watch_cr = 1'b1;
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0 && cyc < 10000, $sformatf("leaving manual: lock after %0d", cyc));
    check_calibrated(12.0, "leaving manual");

    tb_done();
  end
endmodule
