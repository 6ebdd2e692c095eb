// lock_det_tb: unit bench of emilc_lock_det. The window errors come from a ring's phase in
// ring/32 counts, p(t) = p0 + (1 + d) T t (t in windows, T = 16 N counts a window), sampled at
// each window end as the counter does (the count is the difference of floor(p) at the two
// ends), with a phase wobble of up to 1/40 count for a locked ring (a locked ring's phase moves
// by well under one ring/32 cycle). Checks, at N = 12 and 16 and eight start phases each:
// - d = 0 (locked): lock_o at the 8th window after arm_i, never loss_o over 2000 windows;
// - |d| at 1.02 x 2 / (8 T) (0.100 % at N = 16, 0.133 % at N = 12) and beyond, either sign:
//   never lock_o, fail_o at the 32nd window;
// - locked, then d moves to +-0.02 %: loss_o within ceil(2 / (T |d|)) + 1 windows.
// Every wait is a fixed count of clk cycles. Self-checking: prints each failure, exits non-zero
// on any. emilc_lock_det is new with the running-count rule, so this bench has no run on the RTL
// of commit 3f4bd4c; the rule it checks failed there in lock_cases_tb.sv. It passes on the
// repaired RTL (make rtl-test, 2026-12-20).
`timescale 1ns / 1ps
module lock_det_tb;

`define TB_NAME "lock_det"
`include "tb_check.svh"

  localparam int DiffW = 14;

  logic clk = 1'b0, rst_n = 1'b0;
  logic arm = 1'b0, detect = 1'b0, watch = 1'b0, done = 1'b0;
  logic signed [DiffW-1:0] err = '0;
  logic lock, loss, lock_fail;
  logic signed [4:0] run_err;

  emilc_lock_det #(.DiffW(DiffW)) dut (
    .clk_i(clk), .rst_ni(rst_n), .lock_k_i(5'd8), .lock_tries_i(7'd32), .lock_band_i(4'd1),
    .loss_thr_i(4'd1), .arm_i(arm), .detect_i(detect), .watch_i(watch),
    .done_i(done), .err_i(err), .lock_o(lock), .loss_o(loss), .fail_o(lock_fail),
    .run_err_o(run_err)
  );

  always #5 clk = ~clk;

  real p;   // the ring's phase, counts
  real dd[6] = '{1.02, -1.02, 1.5, -1.5, 3.0, -8.0};   // offsets, in units of 2 / (8 T)

  // One window: the phase moves by (1 + d) T plus a wobble; done with the count's error, and the
  // decisions of that cycle returned. Three idle cycles after it.
  task automatic window(input int t, input real d, input real wobble, output bit l, output bit s,
                        output bit f);
    real p1;
    p1 = p + (1.0 + d) * t + wobble;
    @(negedge clk);
    err = DiffW'(int'($floor(p1)) - int'($floor(p)) - t);
    done = 1'b1;
    #1;
    l = lock; s = loss; f = lock_fail;
    @(negedge clk);
    done = 1'b0;
    p = p1 - wobble;
    repeat (3) @(negedge clk);
  endtask

  task automatic arm_it();
    @(negedge clk); arm = 1'b1;
    @(negedge clk); arm = 1'b0;
    detect = 1'b1; watch = 1'b0;
  endtask

  initial begin
    bit l, s, f;
    int t, k, got, bound;
    real d, w;
    #23 rst_n = 1'b1;
    for (int n = 12; n <= 16; n += 4) begin
      t = 16 * n;
      for (int ph = 0; ph < 8; ph++) begin
        // locked: lock at the 8th window, then no loss
        p = 1000.0 + ph / 8.0 + 0.03;
        arm_it();
        got = -1;
        for (k = 1; k <= 32 && got < 0; k++) begin
          w = 0.025 * $sin(k * 1.7 + ph);
          window(t, 0.0, w, l, s, f);
          if (l) got = k;
        end
        expect_true(got == 8, $sformatf("N = %0d phase %0d: locked ring, lock at window %0d", n, ph, got));
        detect = 1'b0; watch = 1'b1;
        got = 0;
        for (k = 0; k < 2000; k++) begin
          w = 0.025 * $sin(k * 0.37 + ph);
          window(t, 0.0, w, l, s, f);
          if (s) got++;
        end
        expect_true(got == 0, $sformatf("N = %0d phase %0d: locked ring, %0d losses in 2000 windows", n, ph, got));
        // then the ring leaves lock at +-0.02 %
        d = (ph % 2 == 0) ? 0.0002 : -0.0002;
        bound = $ceil(2.0 / (t * 0.0002)) + 1;
        got = -1;
        for (k = 1; k <= 2 * bound && got < 0; k++) begin
          window(t, d, 0.0, l, s, f);
          if (s) got = k;
        end
        expect_true(got > 0 && got <= bound,
                    $sformatf("N = %0d phase %0d: d = %0.3f %%: loss at window %0d, bound %0d", n, ph,
                              100 * d, got, bound));
        watch = 1'b0;
        // unlocked rings at and beyond the bound: never lock, fail at the 32nd window
        foreach (dd[i]) begin
          d = dd[i] * 2.0 / (8.0 * t);
          p = 500.0 + ph / 8.0 + 0.01;
          arm_it();
          got = -1;
          bound = -1;
          for (k = 1; k <= 40 && bound < 0; k++) begin
            window(t, d, 0.0, l, s, f);
            if (l && got < 0) got = k;
            if (f) bound = k;
          end
          expect_true(got < 0, $sformatf("N = %0d phase %0d: d = %0.4f %% locked at window %0d", n, ph,
                                         100 * d, got));
          expect_true(bound == 32, $sformatf("N = %0d phase %0d: d = %0.4f %%: fail at window %0d", n, ph,
                                             100 * d, bound));
        end
        detect = 1'b0;
      end
    end
    tb_done();
  end

endmodule
