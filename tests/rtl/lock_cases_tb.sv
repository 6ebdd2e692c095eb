// lock_cases_tb: emilc_ctrl around a behavioural model of the two rings, in Icarus: the cases of
// lock detection, loss of lock and tracking that a ring can fail in.
// Ring model: the free-running f(band, fine) = Base * Ratio^band * (1 + Lsb * s * (fine - 64) +
// Bow * (fine - 64)^2) times a common drift factor and, for the replica, (1 + RepMis), of
// tb_rings.svh (shared with seq_tb.sv and faults_tb.sv); s (lsb_scale) is the fine step's scale,
// 1 unless a case changes it, and the main alone can be shifted by main_shift (this bench
// only). With inj_en the main is locked (exactly N x 200 MHz) when its free-running frequency
// is within lock_range of N x 200 MHz; outside it beats, at the
// mean frequency N x 200 MHz x (1 + sgn(d) sqrt(d^2 - r^2)) (d its free-running offset, r the
// lock range; Adler's beat); in a case that holds it (hold_on), it runs at N x 200 MHz x
// (1 + hold_off) and never locks. ckm and ckr are ring/32; clk is 100 MHz.
// Cases (each names its pass or FAIL on a line `lock_cases_tb: case NAME: ...`):
//   false_lock_offset         a main ring held +0.12, +0.15 and -0.17 % off at N = 16, and
//                             +0.15 % at N = 12, that never locks: locked must never rise, and
//                             cal_fail must come after the 32 lock windows
//   lol_beat                  after lock, the main's free-running frequency moves just outside
//                             its lock range (+0.6 % with a range of 0.5 % at N = 16, -0.9 %
//                             with 0.8 % at N = 12): it beats at a mean error e = 0.33 % and
//                             0.41 %, and lol must rise within ceil(2 / (T e)) + 2 windows of
//                             256 cycles (T = 16 N counts a window) of the move, then the
//                             sequence must lock again
//   replica_stops_after_lock  the replica's clock stops 100 us after lock: over the next 300 us
//                             fm and fr move by at most one code, the main stays locked with no
//                             lol, and FLAGS[0] (tracking refused a replica window) is set
//   fine_step_mismatch        after lock the real fine step becomes 1.33 and then 1.5 times the
//                             calibration's estimate, with the drift set so that the replica sits
//                             half a real step from two codes: fr changes at most three times in
//                             the next 21 windows (430 us) and not at all in the 20 after them
//                             (no toggling), the main stays locked, and FLAGS[1] (the step
//                             re-measured) is set
// Every wait is bounded by a count of clk cycles. Self-checking: prints each failure, exits
// non-zero on any.
// Run on the RTL of commit 3f4bd4c (its four-window lock rule, one-window loss-of-lock rule, no
// FLAGS register; vvp of this bench compiled with that commit's rtl/emilc_ctrl.f), 2026-12-20:
// false_lock_offset FAIL (locked rose at each of the four offsets), lol_beat FAIL (no lol within
// the 5-window bound at either N), replica_stops_after_lock FAIL (fm 67 -> 64 and fr 61 -> 64,
// the main lost lock; FLAGS read 0), fine_step_mismatch FAIL (fr changed 4 + 4 times at x1.33
// and 5 + 5 times at x1.5). On the repaired RTL every case passes (make rtl-test, 2026-12-20).
`timescale 1ns / 1fs
module lock_cases_tb;
  import emilc_pkg::*;

`define TB_NAME "lock_cases"
`define TB_FAIL_AT
`include "tb_rings.svh"
`include "tb_check.svh"

  localparam logic [3:0] AddrFlagsTb = 4'hE;   // FLAGS (not in the package of older RTL)

  real lock_range = 0.01;
  real main_shift = 1.0;
  bit  hold_on = 1'b0;
  real hold_off = 0.0;
  bit  replica_stop = 1'b0;
  int  locked_rises = 0, lol_rises = 0, fr_changes = 0;

  function automatic real f_main();
    real target, off, beat;
    target = n_ring * Fref;
    off = f_free(cm, fm, 0.0) * main_shift / target - 1.0;
    if (inj_en && hold_on) return target * (1.0 + hold_off);
    if (inj_en && off < lock_range && off > -lock_range) return target;
    if (inj_en) begin
      beat = $sqrt(off * off - lock_range * lock_range);
      return target * (1.0 + (off > 0 ? beat : -beat));
    end
    return f_free(cm, fm, 0.0) * main_shift;
  endfunction

  always #(16.0e9 / f_main()) ckm = ~ckm;
  always begin
    if (replica_stop) #100;
    else #(16.0e9 / f_free(cr, fr, RepMis)) ckr = ~ckr;
  end
  always @(posedge locked) locked_rises++;
  always @(posedge lol) lol_rises++;
  always @(fr) fr_changes++;

  // A start at N with every condition of the ring model back to normal; returns the cycles to
  // locked (-1: none within 20000).
  task automatic start_at(input int n, output int cyc);
    hold_on = 1'b0; hold_off = 0.0; main_shift = 1.0; lsb_scale = 1.0; drift = 1.0;
    replica_stop = 1'b0;
    n_ring = n;
    wr(AddrNdiv, 8'(n));
    wr(AddrCtrl, 8'h09);
    wait_for(0, 20000, cyc);
  endtask

  real offs[4] = '{0.0012, 0.0015, -0.0017, 0.0015};
  int  offn[4] = '{16, 16, 16, 12};

  initial begin
    int cyc, fm0, fr0, bound, n, rises0;
    logic [7:0] d;
    real e, target, fa, fb, f_cal, scales[2];

    #33 rst_n = 1'b1;
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0, "cold start N = 16: no lock within 200 us");

    // ---------- false_lock_offset ----------
    for (int k = 0; k < 4; k++) begin
      n_ring = offn[k];
      wr(AddrNdiv, 8'(offn[k]));
      hold_on = 1'b1;
      hold_off = offs[k];
      rises0 = locked_rises;
      wr(AddrCtrl, 8'h09);
      wait_for(1, 30000, cyc);
      // the lock windows start about 6640 cycles after CTRL.start; 32 of them
      expect_true(cyc > 6500 + 32 * 256 && cyc < 6800 + 32 * 256,
                  $sformatf("false_lock_offset %+0.2f %% at N = %0d: cal_fail after %0d cycles, expected after 32 lock windows",
                            100 * offs[k], offn[k], cyc));
      expect_true(locked_rises == rises0,
                  $sformatf("false_lock_offset %+0.2f %% at N = %0d: locked rose %0d times",
                            100 * offs[k], offn[k], locked_rises - rises0));
      expect_true(inj_en === 1'b0 && ready === 1'b0 && locked === 1'b0,
                  "false_lock_offset: flags after cal_fail");
    end
    hold_on = 1'b0;
    case_end("false_lock_offset");

    // ---------- lol_beat ----------
    for (int k = 0; k < 2; k++) begin
      n = (k == 0) ? 16 : 12;
      lock_range = (k == 0) ? 0.005 : 0.008;
      start_at(n, cyc);
      expect_true(cyc > 0, $sformatf("lol_beat N = %0d: no lock", n));
      cycles_of(5000);
      target = n * Fref;
      e = (k == 0) ? 0.006 : -0.009;
      // the main's free-running frequency moves to target (1 + e): outside the lock range
      main_shift = target * (1.0 + e) / f_free(cm, fm, 0.0);
      e = $sqrt(e * e - lock_range * lock_range);   // the beat's mean frequency error
      bound = $ceil(2.0 / (16.0 * n * e)) + 2;
      rises0 = lol_rises;
      wait_for(2, bound * 256, cyc);
      expect_true(cyc > 0, $sformatf("lol_beat N = %0d: no lol within %0d windows of the move (mean error %0.3f %%)",
                                     n, bound, 100 * e));
      if (cyc > 0) $display("lock_cases_tb: lol_beat N = %0d: lol %0d clk cycles after the move (bound %0d)",
                            n, cyc, bound * 256);
      else wait_for(2, 30000 - bound * 256, cyc);  // (the old rule's blindness: up to 300 us)
      expect_true(locked === 1'b0 || cyc < 0, "lol_beat: locked still set with lol");
      // the recalibration finds codes for the moved ring, and it locks again
      wait_for(0, 20000, cyc);
      expect_true(cyc > 0, $sformatf("lol_beat N = %0d: no lock again after lol", n));
      lock_range = 0.01;
    end
    case_end("lol_beat");

    // ---------- replica_stops_after_lock ----------
    start_at(16, cyc);
    expect_true(cyc > 0, "replica_stops_after_lock: no lock");
    cycles_of(10000);
    fm0 = fm;
    fr0 = fr;
    rises0 = lol_rises;
    replica_stop = 1'b1;
    for (int i = 0; i < 30000; i++) begin
      @(posedge clk);
      if (locked !== 1'b1) break;
    end
    expect_true(locked === 1'b1 && lol_rises == rises0,
                "replica_stops_after_lock: the main lost lock");
    expect_true(absdiff(fm, fm0) <= 1 && absdiff(fr, fr0) <= 1,
                $sformatf("replica_stops_after_lock: fm %0d -> %0d, fr %0d -> %0d in 300 us", fm0, fm, fr0,
                          fr));
    rd(AddrFlagsTb, d);
    expect_true(d[0] === 1'b1, $sformatf("replica_stops_after_lock: FLAGS 0x%h, bit 0 not set", d));
    $display("lock_cases_tb: replica_stops_after_lock: fm %0d -> %0d, fr %0d -> %0d, FLAGS 0x%h", fm0,
             fm, fr0, fr, d);
    replica_stop = 1'b0;
    case_end("replica_stops_after_lock");

    // ---------- fine_step_mismatch ----------
    scales[0] = 1.33;
    scales[1] = 1.5;
    foreach (scales[k]) begin
      start_at(16, cyc);
      expect_true(cyc > 0, "fine_step_mismatch: no lock");
      // cref is taken 4 windows after injection goes on; then 10 quiet windows
      cycles_of(14 * 2048 + 1000);
      f_cal = f_free(cr, fr, RepMis);
      fr0 = fr;
      lsb_scale = scales[k];
      fa = f_free(cr, fr0, RepMis);
      fb = f_free(cr, fr0 - 1, RepMis);
      drift = 2.0 * f_cal / (fa + fb);   // the replica half a real step above fr0 - 1 and under fr0
      fr_changes = 0;
      rises0 = lol_rises;
      cycles_of(21 * 2048);
      n = fr_changes;
      fr_changes = 0;
      cycles_of(20 * 2048);
      expect_true(n <= 3 && fr_changes == 0,
                  $sformatf("fine_step_mismatch x%0.2f: fr changed %0d times in 21 windows with no drift, then %0d times in 20 more (from %0d, now %0d)",
                            scales[k], n, fr_changes, fr0, fr));
      expect_true(locked === 1'b1 && lol_rises == rises0, "fine_step_mismatch: the main lost lock");
      rd(AddrFlagsTb, d);
      expect_true(d[1] === 1'b1, $sformatf("fine_step_mismatch x%0.2f: FLAGS 0x%h, bit 1 not set",
                                           scales[k], d));
      $display("lock_cases_tb: fine_step_mismatch x%0.2f: fr %0d -> %0d, %0d + %0d changes, FLAGS 0x%h",
               scales[k], fr0, fr, n, fr_changes, d);
    end
    case_end("fine_step_mismatch");

    tb_done();
  end
endmodule
