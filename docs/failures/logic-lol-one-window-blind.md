# Logic: a ring that slipped out of lock stayed `locked` with `lol` = 0

- What failed: in behavioural runs of the RTL of commit 3f4bd4c, a main ring that slipped out of
  lock at +0.6 % (N = 16) or -0.9 % (N = 12) stayed `locked = 1`, `lol = 0` for 1 ms.
  `tests/rtl/lock_cases_tb.sv` (case lol_beat, Icarus 13, 2026-12-20) reproduces it with a
  beating ring (+0.6 % with a lock range of 0.5 %, -0.9 % with 0.8 %: mean errors 0.33 and
  0.41 %), and the logic bench (case lol_beat) with the loop model's own beat, 1.002 times its
  lock range off (mean error 0.48 %): no lol within the stated bound at any of the three files.
- Cause: loss of lock was one 256-cycle window off by more than +-2 counts, an error of 0.78 to
  1.04 %: a beating ring's mean error is under its free-running offset (near the edge of the
  lock range, much under it), and each window alone never strayed by 3 counts.
- Fix: `rtl/emilc_lock_det.sv` goes on summing the window errors from the lock's reference and
  flags lol when the running count leaves -1..+1, which a locked ring never does. A ring with a
  mean error d is flagged within ceil(2 / (T |d|)) windows of the slip plus the window it happens
  in (T = 16 N counts): in the Icarus case lol came 632 clk cycles after the move, under the
  bound of 1280; in the logic bench 2.8 to 5.4 us, under 10.39 us.
