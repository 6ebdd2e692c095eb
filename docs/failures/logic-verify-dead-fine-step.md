# Logic: a fine code that moves nothing passed the verification and ran the tracking away

- What failed: with the RTL of commit 7cc673d, a replica whose fine code does not move its
  frequency (a dead fine DAC) and that sits within 0.78 % of its target anyway passed Verify: its
  step estimate d32 (the count difference of codes 64 and 32 or 96) was 0, which the
  verification did not look at. The tracking then took half a step H = d32 = 0, so every count's
  noise was a step: `tests/rtl/faults_tb.sv` (case dead_fine_step, replica 0.3 % over its target,
  Icarus 13, 2026-12-21): the controller locked and fr went to 0 within 100 replica windows.
- Cause: `step32` in `rtl/emilc_search.sv` returns 0 for a non-positive difference, and nothing
  bounded the estimate from below.
- Fix: Verify fails (cal_fail, FLAGS[5]) when either ring's d32 is under N: the smallest real LSB
  (0.15 %) gives d32 >= 1.536 N - 2 (16.4 at N = 12, 22.6 at N = 16), a dead code 0 +- 2; the
  floor is a step of 1/1024 (0.098 %) a code. The same case now gives cal_fail 6641 cycles after
  CTRL.start with FLAGS 0x20; `tests/rtl/search_tb.sv` checks the floor at LSBs of 0, 0.05, 0.06
  % (refused) and 0.15, 0.2, 0.3 % (kept) at N = 12 and 16; the logic bench's dead_fine_step
  case gives cal_fail at 66.4 us with FLAGS 0x20 (`make rtl-test`, `make logic-bench`,
  2026-12-21).
