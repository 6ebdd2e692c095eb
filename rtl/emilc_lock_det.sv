// emilc_lock_det: lock and loss-of-lock detection of the main ring from its running count
// (clk domain). The rule and its numbers are in docs/registers.md.
//
// The main counter runs 256-cycle windows back to back, so the sum of the window errors (count
// minus target) since a reference window end telescopes: it is the count since that sample less
// the target for that time, E. A ring at exactly N x 200 MHz (locked) gives E within -1..+1 for
// ever (the two samples each fall between two ring/32 edges; the phase of a locked ring moves by
// well under one ring/32 cycle). A ring off by a fraction d gives E = k T d + (0..1) after k
// windows of T counts, which leaves -1..+1 once |k T d| >= 2.
// The rule's numbers are settings (registers LOCKK, LOCKTRY, LOCKTHR; reset values in brackets):
// K = lock_k_i windows in a row [8], lock_tries_i windows of detection [32], the band b =
// lock_band_i [1] and the loss threshold l = loss_thr_i [1], each up to 15 (E is held in 5 bits).
//   detecting (StLockDet): E from the first window end after arm_i; whenever |E| > b the
//     reference moves to that window end (E = 0 again). Lock when K windows in a row keep
//     |E| <= b: a ring that is not locked passes only when |d| < (b + 1) / (K T), at the reset
//     values (b = 1, K = 8 windows, 2048 cycles) 1 / (64 N), 0.098 % at N = 16 and 0.13 % at
//     N = 12, whatever the sample phase. fail_o after lock_tries_i windows without a lock.
//     K and lock_tries_i of 0 act as 1.
//   watching (StLocked): E goes on from the lock's reference, never reset; |E| > l is a loss of
//     lock (l = 1 at reset; the numbers below are for it). So a ring that slips out of lock is flagged once its mean frequency error since
//     the lock reference has moved the count by 2: within ceil(2 / (T |d|)) windows of the
//     slip (plus the one in which it leaves), however small d is, and a ring that passed
//     detection without being locked (|d| under the bound above) is flagged the same way.
// The decisions lock_o, loss_o and fail_o are combinational, valid in the cycle of done_i.
module emilc_lock_det #(
  parameter int unsigned DiffW     = 14   // width of the signed window error
) (
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic [4:0]              lock_k_i,     // windows in a row with |E| <= b for lock
  input  logic [6:0]              lock_tries_i, // windows of detection before fail_o
  input  logic [3:0]              lock_band_i,  // b
  input  logic [3:0]              loss_thr_i,   // l
  input  logic                    arm_i,     // injection just went on: start detecting
  input  logic                    detect_i,  // in StLockDet
  input  logic                    watch_i,   // in StLocked
  input  logic                    done_i,    // a main window's end
  input  logic signed [DiffW-1:0] err_i,     // that window's count - target
  output logic                    lock_o,    // detecting: the lock rule is met at this window
  output logic                    loss_o,    // watching: the running count left -1..+1
  output logic                    fail_o,    // detecting: LockTries windows without lock
  output logic signed [4:0]       run_err_o  // E, for the benches
);

  localparam int unsigned EW    = 5;    // width of E, -15..+15

  localparam int unsigned SumW  = DiffW + 1;

  logic signed [EW-1:0] e_q, e_d;        // E, -15..+15 (it is restarted or judged beyond)
  logic [4:0]         good_q, good_d;    // windows since the reference, each with |E| <= b
  logic [6:0]         tries_q, tries_d;  // windows of detection so far

  logic signed [SumW-1:0] e_new, band, thr;
  logic                   in_band, in_lock;
  logic [4:0]             k_last;        // K - 1
  logic [6:0]             tries_last;    // lock_tries_i - 1

  always_comb begin
    e_new   = $signed({{(SumW-EW){e_q[EW-1]}}, e_q}) + $signed({err_i[DiffW-1], err_i});
    band    = $signed({(SumW-4)'(0), lock_band_i});
    thr     = $signed({(SumW-4)'(0), loss_thr_i});
    // detecting: the band b; watching: the threshold l
    in_band = detect_i ? (e_new <= band && e_new >= -band) : (e_new <= thr && e_new >= -thr);
    k_last     = (lock_k_i == '0) ? '0 : lock_k_i - 5'd1;
    tries_last = (lock_tries_i == '0) ? '0 : lock_tries_i - 7'd1;
    in_lock    = in_band && good_q >= k_last;
  end

  // the decisions, from the window's end alone (not from arm_i)
  always_comb begin
    lock_o = detect_i && done_i && in_lock;
    fail_o = detect_i && done_i && !lock_o && tries_q >= tries_last;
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
      tries_d = (tries_q == 7'd127) ? tries_q : tries_q + 7'd1;
      if (in_band) begin
        e_d    = e_new[EW-1:0];
        good_d = (good_q == 5'd31) ? good_q : good_q + 5'd1;
      end else begin
        e_d    = '0;  // the reference moves to this window's end
        good_d = '0;
      end
    end else if (watch_i && done_i && in_band) begin
      e_d = e_new[EW-1:0];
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
