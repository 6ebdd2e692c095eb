// faults_tb: emilc_ctrl around a behavioural model of the two rings, in Icarus: the faults of a
// replica or a main ring that the calibration and the tracking must catch rather than follow.
// Ring model: the free-running f(band, fine) = Base * Ratio^band * (1 + Lsb (fine - 64) + Bow
// (fine - 64)^2) times a common drift factor and, for the replica, (1 + RepMis), of tb_rings.svh
// (shared with seq_tb.sv and lock_cases_tb.sv; the fine step unscaled here). With inj_en the
// main is locked (exactly N x 200 MHz) when its free-running frequency is within 1 % of N x 200
// MHz; in a case that holds it (hold_on) it runs at N x 200 MHz
// x (1 + hold_off) and never locks. A replica whose fine code is dead (rep_dead) runs at N x 200
// MHz x (1 + rep_dead_off) whatever its codes; one whose fine code sticks (rep_stuck) keeps the
// frequency of its code at the moment it stuck, times (1 + rep_stuck_off) and the drift. ckm, ckr
// are ring/32, clk 100 MHz. Every wait is a fixed count of clk cycles.
// Cases (each prints `faults_tb: case NAME: pass` or FAIL):
//   dead_fine_step      the replica's fine code moves nothing (its step estimate d32 is 0) and
//                       the replica sits 0.3 % over its target: the verification must fail
//                       (cal_fail at the end of Verify, about 6640 cycles after start, never
//                       locked, FLAGS[5] set)
//   stuck_after_lock    10 windows after lock the replica's fine code sticks and the replica
//                       moves 0.4 % (two steps) fast: over 60 replica windows fr and fm stay
//                       within one code of where they were, the main stays locked, FLAGS[4]
//                       (a step that moved nothing) and FLAGS[0] (tracking frozen) are set
//   code_end            the target near the top of band 7 (fm about 118), then a drift of -2 %
//                       over 40 windows: when fm or fr reaches 127, FLAGS[2] is set while the
//                       main is still locked
//   stop_near_window_end  the replica's clock stops 10, 20 and 30 clk cycles before the end of a
//                       replica window: fr and fm do not move, FLAGS[0] set
//   repeated_lol        a main ring held 0.03 % off (it passes lock detection, then slips):
//                       with LOLCFG at reset (0x74) cal_fail within 2 ms, LOLCNT 4, FLAGS[3];
//                       with LOLCFG max 0 no cal_fail in 1.5 ms and FLAGS[3]; with LOLCFG win 0
//                       (10.24 us, under the 87 us of a recovery) no repeat: no cal_fail in 1.5
//                       ms and FLAGS[3] clear
// Self-checking: prints each failure, exits non-zero on any.
// Run on the RTL of commit 7cc673d (this bench compiled with that commit's rtl/emilc_ctrl.f,
// Icarus 13, 2026-12-21): 12 of 25 checks failed, every case: dead_fine_step (locked; fr went to
// 0 within 100 replica windows), stuck_after_lock (fr 61 -> 0, the main lost lock, FLAGS 0x00),
// code_end (fm 127 with FLAGS 0x00), stop_near_window_end (the 20 and 30 cycle stops let fr
// 61 -> 62 and fm 67 -> 68 through; the 10-cycle one passed), repeated_lol (19 losses in 2 ms,
// no cal_fail, FLAGS 0x00; LOLCFG read 0). On the repaired RTL every case passes (make rtl-test,
// 2026-12-21).
`timescale 1ns / 1fs
module faults_tb;
  import emilc_pkg::*;

`define TB_NAME "faults"
`define TB_FAIL_AT
`include "tb_rings.svh"
`include "tb_check.svh"

  localparam logic [3:0] AddrFlagsTb  = 4'hE;   // (addresses written out: older RTL lacks some)
  localparam logic [3:0] AddrLolCfgTb = 4'hF;
  localparam logic [3:0] AddrLolCntTb = 4'hC;

  bit  hold_on = 1'b0;
  real hold_off = 0.0;
  bit  rep_dead = 1'b0;
  real rep_dead_off = 0.0;
  bit  rep_stuck = 1'b0;
  real rep_stuck_f = 0.0, rep_stuck_off = 0.0;
  bit  replica_stop = 1'b0;
  int  locked_rises = 0, lol_rises = 0;

  function automatic real f_main();
    real target, off;
    target = n_ring * Fref;
    off = f_free(cm, fm, 0.0) / target - 1.0;
    if (inj_en && hold_on) return target * (1.0 + hold_off);
    if (inj_en && off < 0.01 && off > -0.01) return target;
    return f_free(cm, fm, 0.0);
  endfunction

  function automatic real f_rep();
    if (rep_dead) return n_ring * Fref * (1.0 + rep_dead_off) * drift;
    if (rep_stuck) return rep_stuck_f * (1.0 + rep_stuck_off) * drift;
    return f_free(cr, fr, RepMis);
  endfunction

  always #(16.0e9 / f_main()) ckm = ~ckm;
  always begin
    if (replica_stop) #1;
    else #(16.0e9 / f_rep()) ckr = ~ckr;
  end
  always @(posedge locked) locked_rises++;
  always @(posedge lol) lol_rises++;

  // every condition of the ring model back to normal, LOLCFG at its reset value, a start at N
  task automatic normal(input int n);
    hold_on = 1'b0; hold_off = 0.0; drift = 1.0; rep_dead = 1'b0; rep_stuck = 1'b0;
    replica_stop = 1'b0; rep_stuck_off = 0.0;
    n_ring = n;
    wr(AddrNdiv, 8'(n));
    wr(AddrLolCfgTb, 8'h74);
  endtask

  task automatic start_at(input int n, output int cyc);
    normal(n);
    wr(AddrCtrl, 8'h09);
    wait_for(0, 20000, cyc);
  endtask

  int stops[3] = '{10, 20, 30};

  initial begin
    int cyc, fm0, fr0, rises0, n;
    logic [7:0] d, cnt;
    bit end_seen, end_locked;

    #33 rst_n = 1'b1;
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0, "cold start N = 16: no lock within 200 us");

    // ---------- dead_fine_step ----------
    normal(16);
    rep_dead = 1'b1;
    rep_dead_off = 0.003;
    rises0 = locked_rises;
    wr(AddrCtrl, 8'h09);
    wait_for(1, 12000, cyc);
    expect_true(cyc > 6500 && cyc < 6800,
                $sformatf("dead_fine_step: cal_fail after %0d cycles, expected at the end of Verify (6500..6800)", cyc));
    expect_true(locked_rises == rises0, "dead_fine_step: locked rose");
    rd(AddrFlagsTb, d);
    expect_true(d[5] === 1'b1, $sformatf("dead_fine_step: FLAGS 0x%h, bit 5 not set", d));
    $display("faults_tb: dead_fine_step: cal_fail %0d cycles after start, FLAGS 0x%h", cyc, d);
    if (cyc < 0) begin
      // (the landed RTL locks: show what its tracking does with the estimate)
      cycles_of(100 * 2048);
      $display("faults_tb: dead_fine_step: after 100 replica windows fm %0d, fr %0d, locked %0b", fm, fr,
               locked);
    end
    case_end("dead_fine_step");

    // ---------- stuck_after_lock ----------
    start_at(16, cyc);
    expect_true(cyc > 0, "stuck_after_lock: no lock");
    cycles_of(10 * 2048);
    fm0 = fm; fr0 = fr;
    rises0 = lol_rises;
    rep_stuck_f = f_free(cr, fr, RepMis);
    rep_stuck_off = 0.004;
    rep_stuck = 1'b1;
    cycles_of(60 * 2048);
    expect_true(absdiff(fm, fm0) <= 1 && absdiff(fr, fr0) <= 1,
                $sformatf("stuck_after_lock: fm %0d -> %0d, fr %0d -> %0d in 60 windows", fm0, fm, fr0, fr));
    expect_true(locked === 1'b1 && lol_rises == rises0, "stuck_after_lock: the main lost lock");
    rd(AddrFlagsTb, d);
    expect_true(d[4] === 1'b1 && d[0] === 1'b1,
                $sformatf("stuck_after_lock: FLAGS 0x%h, bits 4 and 0 not both set", d));
    $display("faults_tb: stuck_after_lock: fm %0d -> %0d, fr %0d -> %0d, FLAGS 0x%h", fm0, fm, fr0, fr, d);
    case_end("stuck_after_lock");

    // ---------- code_end ----------
    normal(16);
    drift = 0.6328;   // band 7 meets the target near fine 118
    wr(AddrCtrl, 8'h09);
    wait_for(0, 20000, cyc);
    expect_true(cyc > 0, "code_end: no lock");
    $display("faults_tb: code_end: locked at band %0d, fm %0d, fr %0d", cm, fm, fr);
    cycles_of(8 * 2048);
    end_seen = 1'b0;
    end_locked = 1'b0;
    for (int i = 0; i < 60 * 2048; i++) begin
      if (i < 40 * 2048 && i % 256 == 0) drift = 0.6328 * (1.0 - 0.02 * (i + 256) / (40.0 * 2048));
      @(posedge clk);
      if (!end_seen && (fm == 7'd127 || fr == 7'd127)) begin
        end_seen = 1'b1;
        cycles_of(4);
        rd(AddrFlagsTb, d);
        end_locked = locked;
        expect_true(d[2] === 1'b1, $sformatf("code_end: fm %0d fr %0d, FLAGS 0x%h, bit 2 not set", fm,
                                             fr, d));
        $display("faults_tb: code_end: fm %0d, fr %0d at %0.1f us, locked %0b, FLAGS 0x%h", fm, fr,
                 $realtime / 1000.0, locked, d);
      end
    end
    expect_true(end_seen, $sformatf("code_end: no code reached 127 (fm %0d, fr %0d)", fm, fr));
    expect_true(end_locked, "code_end: the main was not locked when the code reached its end");
    case_end("code_end");

    // ---------- stop_near_window_end ----------
    foreach (stops[k]) begin
      start_at(16, cyc);
      expect_true(cyc > 0, "stop_near_window_end: no lock");
      cycles_of(10 * 2048);
      @(posedge dut.r_done);
      fm0 = fm; fr0 = fr;
      cycles_of(2048 - stops[k]);
      replica_stop = 1'b1;
      cycles_of(5 * 2048);
      rd(AddrFlagsTb, d);
      expect_true(fm == fm0 && fr == fr0,
                  $sformatf("stop_near_window_end %0d cycles: fm %0d -> %0d, fr %0d -> %0d", stops[k], fm0, fm,
                            fr0, fr));
      expect_true(d[0] === 1'b1, $sformatf("stop_near_window_end %0d cycles: FLAGS 0x%h", stops[k], d));
      $display("faults_tb: stop_near_window_end %0d cycles: fm %0d -> %0d, fr %0d -> %0d, FLAGS 0x%h",
               stops[k], fm0, fm, fr0, fr, d);
      replica_stop = 1'b0;
    end
    case_end("stop_near_window_end");

    // ---------- repeated_lol ----------
    for (int k = 0; k < 3; k++) begin
      // LOLCNT is cleared by reset only: each run from reset
      normal(16);
      rst_n = 1'b0;
      cycles_of(4);
      rst_n = 1'b1;
      wait_for(0, 20000, cyc);
      if (k == 1) wr(AddrLolCfgTb, 8'h70);
      if (k == 2) wr(AddrLolCfgTb, 8'h04);
      hold_on = 1'b1;
      hold_off = 0.0003;
      rises0 = lol_rises;
      wr(AddrCtrl, 8'h09);
      wait_for(1, (k == 0) ? 200000 : 150000, cyc);
      rd(AddrFlagsTb, d);
      rd(AddrLolCntTb, cnt);
      if (k == 0) begin
        expect_true(cyc > 0 && cnt == 8'd4 && d[3] === 1'b1,
                    $sformatf("repeated_lol LOLCFG 0x74: cal_fail after %0d cycles, LOLCNT %0d, FLAGS 0x%h", cyc,
                              cnt, d));
      end else begin
        expect_true(cyc < 0 && lol_rises - rises0 >= 4 && d[3] === (k == 1),
                    $sformatf("repeated_lol LOLCFG %s: cal_fail after %0d cycles, %0d losses, FLAGS 0x%h",
                              k == 1 ? "0x70" : "0x04", cyc, lol_rises - rises0, d));
      end
      $display("faults_tb: repeated_lol %0d: cal_fail after %0d cycles, losses %0d, LOLCNT %0d, FLAGS 0x%h", k,
               cyc, lol_rises - rises0, cnt, d);
    end
    normal(16);
    rst_n = 1'b0;
    cycles_of(4);
    rst_n = 1'b1;
    cycles_of(4);
    rd(AddrLolCfgTb, d);
    expect_true(d == 8'h74, $sformatf("LOLCFG reads 0x%h after reset, expected 0x74", d));
    case_end("repeated_lol");

    tb_done();
  end
endmodule
