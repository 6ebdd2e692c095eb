# Logic: the tracking's codes toggled with no drift, and a fast drift's threshold stayed armed

- What failed: in behavioural runs of the RTL of commit 3f4bd4c, with a real fine step 25 to 33 %
  over the estimate the codes toggled between two neighbours with no drift, and after a fast
  drift ended the same-direction threshold stayed at 0 (`thr_same = 0`). `tests/rtl/
  lock_cases_tb.sv` (case fine_step_mismatch, Icarus 13, 2026-12-20): with the step 1.33 and 1.5
  times the estimate and the replica half a real step from two codes, fr changed 8 and 10 times
  in 41 windows.
- Cause: the step was measured once, from codes 64 and 32 or 96 at mid-scale. Both neighbours'
  deviations add up to the real step L; with the thresholds H and H + 2 counts (H half the
  estimated step), both neighbours are beyond them once L > 2 H + 2, and each code calls for the
  other. The same-direction threshold's share 1 - 5 / n used n, the windows between the last two
  steps, which only a new step changes: after a drift of a step every 5 windows or faster it was
  0 until the next such pair, so any count noise stepped the code on.
- Fix: `rtl/emilc_track.sv` measures the step again at a quiet reversal (the first full sum after
  a step taken after 8 windows without a step calls for the step back): the two deviations give
  the real step, H becomes half of it (within 0.5 .. 2 times the estimate), FLAGS[1] is set, and
  the nearer code of the two is kept; a step back taken that way is judged again at the next
  reversal, so that a first step whose sum held windows from before a sudden change cannot
  leave a step estimate too small. The share uses the larger of n and the windows since the
  last step, and never falls under 1/4. The case now changes fr once and then holds (at most
  three changes allowed in the first 21 windows and none in the 20 after); in
  `tests/rtl/track_tb.sv` a fast drift that goes on slowly leaves the replica within 0.50 step
  of its calibrated frequency (0.85 step with the old share, tried on a copy of the module); the
  slow drift of seq_tb stays within -0.145 .. +0.104 % of the calibrated frequency.
