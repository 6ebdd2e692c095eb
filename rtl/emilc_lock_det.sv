// emilc_lock_det: lock and loss-of-lock detection of the main ring from its running count
// (clk domain). The rule and its numbers are in docs/registers.md.
//
// The main counter runs 256-cycle windows back to back, so the sum of the window errors (count
// minus target) since a reference window end telescopes: it is the count since that sample less
// the target for that time, E. A ring at exactly N x 200 MHz (locked) gives E within -1..+1 for
// ever (the two samples each fall between two ring/32 edges; the phase of a locked ring moves by
// well under one ring/32 cycle). A ring off by a fraction d gives E = k T d + (0..1) after k
// windows of T counts, which leaves -1..+1 once |k T d| >= 2.
//   detecting (StLockDet): E from the first window end after arm_i; whenever |E| > 1 the
//     reference moves to that window end (E = 0 again). Lock when LockK windows in a row keep
//     |E| <= 1: a ring that is not locked passes only when |d| < 2 / (LockK T), with LockK = 8
//     windows (2048 cycles) 1 / (64 N), 0.098 % at N = 16 and 0.13 % at N = 12, whatever the
//     sample phase. fail_o after LockTries windows without a lock.
//   watching (StLocked): E goes on from the lock's reference, never reset; |E| > 1 is a loss of
//     lock. So a ring that slips out of lock is flagged once its mean frequency error since
//     the lock reference has moved the count by 2: within ceil(2 / (T |d|)) windows of the
//     slip (plus the one in which it leaves), however small d is, and a ring that passed
//     detection without being locked (|d| under the bound above) is flagged the same way.
// The decisions lock_o, loss_o and fail_o are combinational, valid in the cycle of done_i.
module emilc_lock_det #(
  parameter int unsigned DiffW     = 14,  // width of the signed window error
  parameter int unsigned LockK     = 8,   // windows in a row with |E| <= 1 for lock
  parameter int unsigned LockTries = 32   // windows of detection before fail_o
) (
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    arm_i,     // injection just went on: start detecting
  input  logic                    detect_i,  // in StLockDet
  input  logic                    watch_i,   // in StLocked
  input  logic                    done_i,    // a main window's end
  input  logic signed [DiffW-1:0] err_i,     // that window's count - target
  output logic                    lock_o,    // detecting: the lock rule is met at this window
  output logic                    loss_o,    // watching: the running count left -1..+1
  output logic                    fail_o,    // detecting: LockTries windows without lock
  output logic signed [1:0]       run_err_o  // E, for the benches
);

  localparam int unsigned GoodW = $clog2(LockK + 1);
  localparam int unsigned TryW  = $clog2(LockTries + 1);
  localparam int unsigned SumW  = DiffW + 1;

  logic signed [1:0]  e_q, e_d;          // E, -1..+1 (it is restarted or judged beyond)
  logic [GoodW-1:0]   good_q, good_d;    // windows since the reference, each with |E| <= 1
  logic [TryW-1:0]    tries_q, tries_d;  // windows of detection so far

  logic signed [SumW-1:0] e_new;
  logic                   in_band;

  always_comb begin
    e_new   = $signed({{(SumW-2){e_q[1]}}, e_q}) + $signed({err_i[DiffW-1], err_i});
    in_band = (e_new <= SumW'(1)) && (e_new >= -SumW'(1));
  end

  // the decisions, from the window's end alone (not from arm_i)
  always_comb begin
    lock_o = detect_i && done_i && in_band && good_q == GoodW'(LockK - 1);
    fail_o = detect_i && done_i && !lock_o && tries_q == TryW'(LockTries - 1);
    loss_o = watch_i && done_i && !in_band;
  end

  always_comb begin
    e_d     = e_q;
    good_d  = good_q;
    tries_d = tries_q;
    if (arm_i) begin
      e_d     = '0;
      good_d  = '0;
      tries_d = '0;
    end else if (detect_i && done_i) begin
      tries_d = tries_q + 1'b1;
      if (in_band) begin
        e_d    = e_new[1:0];
        good_d = good_q + 1'b1;
      end else begin
        e_d    = '0;  // the reference moves to this window's end
        good_d = '0;
      end
    end else if (watch_i && done_i && in_band) begin
      e_d = e_new[1:0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      e_q     <= '0;
      good_q  <= '0;
      tries_q <= '0;
    end else begin
      e_q     <= e_d;
      good_q  <= good_d;
      tries_q <= tries_d;
    end
  end

  assign run_err_o = e_q;

endmodule
