// gray_skew_tb: emilc_ctrl around the behavioural ring model of tb_rings.svh, in Icarus, with one
// bit of each Gray-code bus arriving late at its synchroniser: the word is sampled mid-change.
// The RTL's other benches run at zero delay, where a Gray word is never taken mid-change; on the
// chip only the SDC's bound on the buses (flow/constraint.sdc: each bit's data path under 0.9 x
// 6.3 ns = 5.67 ns from its ring/32 clock, under one ring/32 period) keeps the bits of one count
// together. Here the bench holds the first synchroniser stage's input (force) at the ring
// counter's Gray word with one bit delayed by LateNs = 6.3 ns, more than the SDC's bound (it
// was the bound when the ring clocks were timed at 7.0 ns): bit LateBitM = 1
// of the main's bus and bit LateBitR = 0 of the replica's. A ring/32 period is 10 ns at 3.2 GHz
// (7.0 ns at the top of band 7 in this model's band search), so that bit is still old in about a
// third (bit 0) or a sixth (bit 1) of the samples taken after it changed.
// Ring model (as in settings_tb.sv): with inj_en the main is locked (exactly N x 200 MHz) when its
// free-running frequency is within 1 % of N x 200 MHz; the replica runs free; N = 16.
// Two runs from reset, each a cold start and 40 replica windows (819 us) after lock: A with the
// buses at zero delay, B with the late bits. Cases (each prints `gray_skew_tb: case NAME: pass`
// or FAIL):
//   late_bit_main     run B, the main's bus: every sample that the first stage takes, in binary,
//                     is the ring counter's word at the sample or the word before it (the new or
//                     the old count, never a mix of two), over 100 are the one before (the late bit was caught:
//                     mostly in the searches, as a locked main keeps one phase to clk), and
//                     every main window from LockDet on counts 256 +-1 (locked: 256 edges)
//   late_bit_replica  run B, the replica's bus, the same sample check (over 1/20 of the samples
//                     late: the replica runs free against clk); every 2048-cycle replica
//                     window from LockDet on counts within 2 of f x 20.48 us / 32 (the true edge
//                     count +-1, itself within 1 of that)
//   zero_delay        run A: every sample is the ring counter's word at the sample (none late)
//   sequence          run B against run A: locked at the same time from reset, each code at lock
//                     within one of run A's, no cal_fail, no lol, fm and fr unchanged after lock
//                     (no drift, so no tracking step), TRKCNT 0 and FLAGS 0x00 in both runs
// Self-checking: prints each failure, exits non-zero on any.
`timescale 1ns / 1fs
module gray_skew_tb;
  import emilc_pkg::*;

`define TB_NAME "gray_skew"
`define TB_FAIL_AT
`include "tb_rings.svh"
`include "tb_check.svh"

  localparam real LateNs = 6.3;   // over the SDC's bound on a Gray bus bit's data path (5.67 ns)
  localparam int  LateBitM = 1;
  localparam int  LateBitR = 0;

  function automatic real f_main();
    real target, off;
    target = n_ring * Fref;
    off = f_free(cm, fm, 0.0) / target - 1.0;
    if (inj_en && off < 0.01 && off > -0.01) return target;
    return f_free(cm, fm, 0.0);
  endfunction

  always #(16.0e9 / f_main()) ckm = ~ckm;
  always #(16.0e9 / f_free(cr, fr, RepMis)) ckr = ~ckr;

  // ---- the late bits ----
  bit skew = 1'b0;   // run B
  logic [CntW-1:0] src_m, src_r, bus_m, bus_r;
  logic late_m = 1'b0, late_r = 1'b0;
  assign src_m = dut.u_main_cnt.u_gray_cnt.gray_q;
  assign src_r = dut.u_repl_cnt.u_gray_cnt.gray_q;
  always @(src_m[LateBitM]) late_m <= #(LateNs) src_m[LateBitM];
  always @(src_r[LateBitR]) late_r <= #(LateNs) src_r[LateBitR];
  always_comb begin
    bus_m = src_m;
    bus_r = src_r;
    if (skew) begin
      bus_m[LateBitM] = late_m;
      bus_r[LateBitR] = late_r;
    end
  end
  initial begin
    force dut.u_main_cnt.u_gray_sync.d_i = bus_m;
    force dut.u_repl_cnt.u_gray_sync.d_i = bus_r;
  end

  // ---- sample checks: the first stage's word against the ring counter's word at the clk edge
  // (new) and the word before its last change (old); compared as words, whatever the code ----
  logic [CntW-1:0] cur_m = '0, cur_r = '0, old_m = '0, old_r = '0;
  always @(src_m) begin old_m = cur_m; cur_m = src_m; end
  always @(src_r) begin old_r = cur_r; cur_r = src_r; end
  bit checking = 1'b0;
  int samples = 0, late_m_n = 0, late_r_n = 0, bad_m = 0, bad_r = 0;
  always @(posedge clk) begin
    logic [CntW-1:0] new_m, new_r, was_m, was_r, got_m, got_r;
    if (checking) begin
      new_m = src_m;
      new_r = src_r;
      was_m = old_m;
      was_r = old_r;
      #0.5;
      got_m = dut.u_main_cnt.u_gray_sync.sync_q1;
      got_r = dut.u_repl_cnt.u_gray_sync.sync_q1;
      samples++;
      if (got_m != new_m && got_m == was_m) late_m_n++;
      else if (got_m != new_m) begin
        bad_m++;
        if (bad_m < 5) $display("FAIL gray_skew: main sample 0x%h, ring counter's word 0x%h, before it 0x%h (at %0t)",
                                got_m, new_m, was_m, $time);
      end
      if (got_r != new_r && got_r == was_r) late_r_n++;
      else if (got_r != new_r) begin
        bad_r++;
        if (bad_r < 5) $display("FAIL gray_skew: replica sample 0x%h, ring counter's word 0x%h, before it 0x%h (at %0t)",
                                got_r, new_r, was_r, $time);
      end
    end
  end

  // ---- window checks from LockDet on ----
  int win_m = 0, win_r = 0, off_m = 0, off_r = 0;
  always @(posedge clk) begin
    real want;
    if (checking && (dut.u_seq.state_q == StLockDet || dut.u_seq.state_q == StLocked)) begin
      if (dut.u_main_cnt.done_q && dut.u_main_cnt.len_q == Win256) begin
        win_m++;
        if (absdiff(dut.u_main_cnt.count_q, 256) > 1) begin
          off_m++;
          if (off_m < 5) $display("FAIL gray_skew: main window count %0d, locked: 256 (at %0t)",
                                  dut.u_main_cnt.count_q, $time);
        end
      end
      if (dut.u_repl_cnt.done_q && dut.u_repl_cnt.len_q == Win2048) begin
        want = f_free(cr, fr, RepMis) / 32.0 * 20.48e-6;
        win_r++;
        if (dut.u_repl_cnt.count_q >= want + 2.0 || dut.u_repl_cnt.count_q <= want - 2.0) begin
          off_r++;
          if (off_r < 5) $display("FAIL gray_skew: replica window count %0d, f T / 32 = %0.2f (at %0t)",
                                  dut.u_repl_cnt.count_q, want, $time);
        end
      end
    end
  end

  // One run from reset: lock, then 40 replica windows.
  int t_lock [2];
  logic [2:0] cm_l [2], cr_l [2];
  logic [6:0] fm_l [2], fr_l [2];
  logic [7:0] flags [2], trkcnt [2];
  bit moved [2], lol_seen [2], failed [2];

  task automatic one_run(input int r);
    logic [7:0] d;
    int t;
    rst_n = 1'b0;
    cycles_of(4);
    #0.3 rst_n = 1'b1;
    checking = 1'b1;
    wait_for(0, 20000, t);
    t_lock[r] = t;
    cm_l[r] = cm; fm_l[r] = fm; cr_l[r] = cr; fr_l[r] = fr;
    moved[r] = 1'b0;
    lol_seen[r] = 1'b0;
    failed[r] = 1'b0;
    for (int i = 0; i < 40 * 2048; i++) begin
      @(posedge clk); #1;
      if (fm !== fm_l[r] || fr !== fr_l[r] || cm !== cm_l[r] || cr !== cr_l[r]) moved[r] = 1'b1;
      if (lol === 1'b1) lol_seen[r] = 1'b1;
      if (cal_fail === 1'b1) failed[r] = 1'b1;
    end
    checking = 1'b0;
    cycles_of(2);
    rd(AddrFlags, d);
    flags[r] = d;
    rd(AddrTrkCnt, d);
    trkcnt[r] = d;
    $display("gray_skew_tb: run %s: locked %0d cycles after reset, codes %0d/%0d %0d/%0d, FLAGS 0x%h, TRKCNT %0d, codes moved %0d, lol %0d",
             r ? "B (bit late)" : "A (no delay)", t_lock[r], cm_l[r], fm_l[r], cr_l[r],
             fr_l[r], flags[r], trkcnt[r], moved[r], lol_seen[r]);
  endtask

  initial begin
    #12;
    // run A
    skew = 1'b0;
    one_run(0);
    $display("gray_skew_tb: run A: %0d samples, %0d / %0d late (main / replica), %0d / %0d wrong; %0d / %0d windows, %0d / %0d off",
             samples, late_m_n, late_r_n, bad_m, bad_r, win_m, win_r, off_m, off_r);
    expect_true(samples > 80000 && late_m_n == 0 && late_r_n == 0 && bad_m == 0 && bad_r == 0,
                "run A: a sample not at the ring's count");
    expect_true(win_m > 300 && win_r >= 40 && off_m == 0 && off_r == 0, "run A: a window off");
    case_end("zero_delay");
    samples = 0; late_m_n = 0; late_r_n = 0; bad_m = 0; bad_r = 0;
    win_m = 0; win_r = 0; off_m = 0; off_r = 0;
    // run B
    skew = 1'b1;
    one_run(1);
    $display("gray_skew_tb: run B: %0d samples, %0d / %0d late (main / replica), %0d / %0d wrong; %0d / %0d windows, %0d / %0d off",
             samples, late_m_n, late_r_n, bad_m, bad_r, win_m, win_r, off_m, off_r);
    expect_true(bad_m == 0, $sformatf("run B: %0d main samples neither the old nor the new count", bad_m));
    expect_true(late_m_n > 100,
                $sformatf("run B: only %0d of %0d main samples caught the late bit", late_m_n, samples));
    expect_true(win_m > 300 && off_m == 0,
                $sformatf("run B: %0d of %0d main windows off 256 +-1", off_m, win_m));
    case_end("late_bit_main");
    expect_true(bad_r == 0, $sformatf("run B: %0d replica samples neither the old nor the new count", bad_r));
    expect_true(late_r_n > samples / 20,
                $sformatf("run B: only %0d of %0d replica samples caught the late bit", late_r_n, samples));
    expect_true(win_r >= 40 && off_r == 0,
                $sformatf("run B: %0d of %0d replica windows 2 or more off f T / 32", off_r, win_r));
    case_end("late_bit_replica");
    expect_true(t_lock[0] > 0 && t_lock[1] == t_lock[0],
                $sformatf("locked %0d (B) and %0d (A) cycles after reset", t_lock[1], t_lock[0]));
    expect_true(cm_l[1] == cm_l[0] && cr_l[1] == cr_l[0] && absdiff(fm_l[1], fm_l[0]) <= 1 &&
                absdiff(fr_l[1], fr_l[0]) <= 1,
                $sformatf("codes at lock B %0d/%0d %0d/%0d, A %0d/%0d %0d/%0d", cm_l[1], fm_l[1],
                          cr_l[1], fr_l[1], cm_l[0], fm_l[0], cr_l[0], fr_l[0]));
    for (int r = 0; r < 2; r++) begin
      expect_true(!moved[r] && !lol_seen[r] && !failed[r] && flags[r] == 8'h00 && trkcnt[r] == 8'd0,
                  $sformatf("run %0d: codes moved %0d, lol %0d, cal_fail %0d, FLAGS 0x%h, TRKCNT %0d",
                            r, moved[r], lol_seen[r], failed[r], flags[r], trkcnt[r]));
    end
    case_end("sequence");
    tb_done();
  end
endmodule
