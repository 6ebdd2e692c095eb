// track_tb: unit bench of emilc_track at N = 16. The replica's 2048-cycle window counts come
// from its phase in ring/32 counts, advancing each window by 2048 (1 + g (fr - 61) + x), with
// g the real fine step (0.2 % a code, times a case's scale) and x the drift; the count is the
// difference of floor(phase) at the window's ends. fm follows fr + offset (offset 6). The
// calibration's step estimate is d32 = 33 (32 codes of 0.2 % in 512-cycle windows). Checks:
// - no drift: no step in 60 windows;
// - a drift of +0.7 % over 40 windows, then held: fr ends at the code nearest the calibrated
//   frequency, or one off it within the step-back margin (residual within 0.6 step), and makes
//   no step over the 40 windows after the settling; then four fast drifts (+1.2 to +1.35 % in
//   15 windows) that stop: the same, once each has settled (20 windows);
// - the real step 1.5 times the estimate, the drift set half a real step from two codes: at most
//   four changes of fr in 20 windows (two reversals: a sum that holds windows of both the old and
//   the new step gives the first judgement a step too small), none in the 20 after them,
//   relearned_o set;
// - a fast drift that goes on slowly: the replica within 0.6 step from the 10th slow window on
//   (0.85 step with the same-direction threshold of commit 3f4bd4c, taken from n alone with a
//   share of 0 for n <= 5, tried on a copy of this module);
// - a window of count 0 (a stopped replica): frozen_o, no step after it; clear_i unfreezes;
// - a fine code that moves nothing with the replica two steps fast: step, undo, step, undo
//   (four changes of fr), frozen_o and nomove_o, fr where it was;
// - a stall_i of 6 cycles inside a window 20 counts short, and a stall_i in the cycle after a
//   window 20 counts short: no step, frozen_o.
// Every wait is a fixed count of clk cycles. Self-checking: prints each failure, exits non-zero
// on any. emilc_track is new (the tracking was inside emilc_seq in commit 3f4bd4c), so this bench
// has no run on that RTL; its stopped-replica and step cases failed there in lock_cases_tb.sv. It
// passes on the repaired RTL (make rtl-test, 2026-12-20; with the step check, the stall and
// their cases, 2026-12-21; the module's ports changed, so the new cases have no run on the RTL
// of commit 7cc673d: their faults failed there in faults_tb.sv).
`timescale 1ns / 1ps
module track_tb;
  import emilc_pkg::*;

`define TB_NAME "track"
`include "tb_check.svh"

  logic clk = 1'b0, rst_n = 1'b0;
  logic clear = 1'b0, run = 1'b0, track_en = 1'b1, done = 1'b0;
  logic [CntW-1:0] count = '0;
  logic [CntW-1:0] target = 13'd2048;
  logic [7:0] d32 = 8'd33, offset = 8'd6;
  logic [6:0] fr = 7'd61, fm = 7'd67, fr_new, fm_new;
  logic apply, fm_moved, frozen, relearned, nomove, stall = 1'b0;
  logic [8:0] hstep;
  int changes = 0;
  real phase = 0.0, x = 0.0, scale = 1.0;
  bit stopped = 1'b0;
  bit verbose = 1'b0;   // 1: print each step
  bit dead = 1'b0;      // the fine code moves nothing: the replica stays at dead_code's frequency
  int dead_code = 61;

  // the settings at their reset values (a variable: Icarus selects no member of a parameter)
  cfg_t cfg_rst = CfgReset;

  emilc_track dut (
    .clk_i(clk), .rst_ni(rst_n), .clear_i(clear), .run_i(run), .track_en_i(track_en),
    .done_i(done), .stall_i(stall), .count_i(count), .target_i(target), .d32_i(d32), .fr_i(fr), .fm_i(fm),
    .offset_i(offset), .back_mgn_i(cfg_rst.trk_back), .judge_mgn_i(cfg_rst.trk_judge),
    .fast_mgn_i(cfg_rst.trk_fast), .ref_sh_i(cfg_rst.trk_ref_sh),
    .quiet_win_i(cfg_rst.trk_quiet), .apply_o(apply), .fr_o(fr_new), .fm_o(fm_new), .fm_moved_o(fm_moved),
    .frozen_o(frozen), .nomove_o(nomove), .relearned_o(relearned), .hstep_o(hstep)
  );

  always #5 clk = ~clk;
  always @(posedge clk) if (apply) begin
    if (fr_new != fr) begin changes++; if (verbose) $display("track_tb: step %0d -> %0d at %0t, H %0d", fr, fr_new, $time, hstep); end
    fr <= fr_new;
    fm <= fm_new;
  end

  function automatic real rel(input int code);
    return 0.002 * scale * ((dead ? dead_code : code) - 61);
  endfunction

  // One window: its count, then 12 cycles (the three stages and the step).
  task automatic window();
    real p1;
    p1 = stopped ? phase : phase + 2048.0 * (1.0 + rel(fr) + x);
    @(negedge clk);
    count = CntW'(int'($floor(p1)) - int'($floor(phase)));
    done = 1'b1;
    @(negedge clk);
    done = 1'b0;
    phase = p1;
    repeat (12) @(negedge clk);
  endtask

  // After a drift has stopped: 20 windows to settle, then 40 whose steps count in changes;
  // resid is the replica's residual off its calibrated frequency, in steps of 0.2 %.
  task automatic settle(output real resid);
    repeat (20) window();
    changes = 0;
    repeat (40) window();
    resid = (rel(fr) + x) / 0.002;
  endtask

  task automatic restart();
    @(negedge clk); clear = 1'b1;
    @(negedge clk); clear = 1'b0;
    run = 1'b1;
  endtask

  initial begin
    real resid, x0, rmax;
    int fr0, fm0;
    #23 rst_n = 1'b1;
    // no drift
    phase = 0.37;
    restart();
    changes = 0;
    repeat (60) window();
    expect_true(changes == 0, $sformatf("no drift: %0d steps", changes));
    // a drift of +0.7 % over 40 windows, then held
    for (int k = 1; k <= 40; k++) begin
      x = 0.007 * k / 40.0;
      window();
    end
    settle(resid);
    expect_true(resid < 0.6 && resid > -0.6,
                $sformatf("drift +0.7 %%: fr %0d, residual %0.2f steps", fr, resid));
    expect_true(changes == 0, $sformatf("drift held: %0d steps in 40 windows", changes));
    expect_true(int'(fm) == int'(fr) + 6, $sformatf("fm %0d is not fr %0d + offset", fm, fr));
    expect_true(nomove === 1'b0, "drift +0.7 %: a working step was undone (nomove_o)");
    // fast drifts (+1.2 % in 15 windows, a step every 2.5 windows, and the same ending a quarter,
    // a half and three quarters of a step further) that stop: no step once each has settled,
    // and the code nearest (the same-direction threshold does not stay at its fast-drift value)
    for (int j = 0; j < 4; j++) begin
      x0 = x;
      for (int k = 1; k <= 15; k++) begin
        x = x0 + (0.012 + 0.0005 * j) * k / 15.0;
        window();
      end
      settle(resid);
      expect_true(resid < 0.6 && resid > -0.6,
                  $sformatf("fast drift %0d: fr %0d, residual %0.2f steps", j, fr, resid));
      expect_true(changes == 0, $sformatf("fast drift %0d ended: %0d steps in 40 windows", j, changes));
    end
    // a fast drift (+1.2 % in 15 windows) that goes on slowly (0.01 % a window, a step each 20
    // windows) for 100 windows: from the 10th slow window on, the replica within 0.6 step of
    // its calibrated frequency (the threshold follows the slower drift)
    x0 = x;
    for (int k = 1; k <= 15; k++) begin
      x = x0 + 0.012 * k / 15.0;
      window();
    end
    x0 = x;
    rmax = 0.0;
    for (int k = 1; k <= 100; k++) begin
      x = x0 + 0.0001 * k;
      window();
      resid = (rel(fr) + x) / 0.002;
      if (k >= 10 && resid > rmax) rmax = resid;
      if (k >= 10 && -resid > rmax) rmax = -resid;
    end
    expect_true(rmax < 0.6, $sformatf("fast then slow drift: the replica up to %0.2f steps off", rmax));
    $display("track_tb: fast then slow drift: the replica within %0.2f steps", rmax);
    // the real step 1.5 times the estimate, half a step from two codes
    fr = 7'd61; fm = 7'd67; x = 0.0; scale = 1.0;
    restart();
    repeat (14) window();
    scale = 1.5;
    x = -0.5 * (rel(61) + rel(60));   // 61 half a step fast, 60 half a step slow
    changes = 0;
    repeat (20) window();
    fr0 = changes;
    changes = 0;
    repeat (20) window();
    expect_true(fr0 <= 4 && changes == 0,
                $sformatf("step x1.5: fr changed %0d times in 20 windows, then %0d times in 20 more", fr0,
                          changes));
    expect_true(relearned === 1'b1, "step x1.5: relearned_o not set");
    $display("track_tb: step x1.5: fr %0d, %0d changes, H %0d (estimate %0d)", fr, changes, hstep, d32);
    // a stopped replica
    scale = 1.0; x = 0.0; fr = 7'd61; fm = 7'd67;
    restart();
    repeat (8) window();
    stopped = 1'b1;
    fr0 = fr;
    changes = 0;
    repeat (20) window();
    expect_true(frozen === 1'b1, "stopped replica: frozen_o not set");
    expect_true(changes == 0 && fr == fr0, $sformatf("stopped replica: %0d steps", changes));
    stopped = 1'b0;
    restart();
    expect_true(frozen === 1'b0, "clear_i does not unfreeze");
    // a fine code that moves nothing, the replica 0.4 % (two steps) fast: each step is undone,
    // the second freezes; fr ends where it was
    repeat (8) window();
    fr0 = fr;
    dead_code = fr;
    dead = 1'b1;
    x = 0.004;
    changes = 0;
    repeat (30) window();
    expect_true(fr == fr0 && int'(fm) == int'(fr) + 6 && frozen === 1'b1 && nomove === 1'b1 &&
                changes == 4,
                $sformatf("dead code: fr %0d -> %0d, %0d changes, frozen %0b, nomove %0b", fr0, fr, changes,
                          frozen, nomove));
    $display("track_tb: dead code: fr %0d -> %0d, %0d changes of fr", fr0, fr, changes);
    dead = 1'b0;
    x = 0.0;
    restart();
    expect_true(nomove === 1'b0, "clear_i does not clear nomove_o");
    // a stall of 6 cycles in a window whose count is 20 short (1.0 %, under the refusal's 1.56 %,
    // over the one-window rule's 1.5 steps): refused, nothing applied
    repeat (8) window();
    fr0 = fr;
    fm0 = fm;
    repeat (200) @(negedge clk);
    stall = 1'b1;
    repeat (6) @(negedge clk);
    stall = 1'b0;
    phase = phase - 20.0;
    window();
    repeat (4) window();
    expect_true(fr == fr0 && fm == fm0 && frozen === 1'b1,
                $sformatf("stall in a window: fr %0d -> %0d, fm %0d -> %0d, frozen %0b", fr0, fr, fm0, fm,
                          frozen));
    // a stall that starts in the cycle after a window's end (stage B): nothing applied
    restart();
    repeat (8) window();
    fr0 = fr;
    fm0 = fm;
    begin
      real p1;
      p1 = phase + 2048.0 * (1.0 + rel(fr) + x) - 20.0;   // a count 20 short
      @(negedge clk);
      count = CntW'(int'($floor(p1)) - int'($floor(phase)));
      done = 1'b1;
      @(negedge clk);
      done = 1'b0;
      stall = 1'b1;
      phase = p1;
      repeat (12) @(negedge clk);
      stall = 1'b0;
    end
    expect_true(fr == fr0 && fm == fm0 && frozen === 1'b1,
                $sformatf("stall at stage B: fr %0d -> %0d, fm %0d -> %0d, frozen %0b", fr0, fr, fm0, fm,
                          frozen));
    tb_done();
  end
endmodule
