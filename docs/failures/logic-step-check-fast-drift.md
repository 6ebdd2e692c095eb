# Logic: the first step check froze the tracking in a fast drift

- What failed: the first form of the step check (keep a step when the next window's count moved
  by c1 / 2, else undo it; the second undo in a row freezes), tried on the working copy on
  2026-12-21: `tests/rtl/seq_tb.sv` (-3 % in 600 us, a step each two windows) lost lock at a
  drift of 1.3 % (fm 69, frozen) and its slow drift after that ran 27 % off; `tests/rtl/
  track_tb.sv`: the fast drifts (a step each 2.5 windows) froze at fr 50, residuals 4.75 to
  29 steps.
- Cause: in such a drift the next window's count moves by c1 less the drift, about c1 / 2 (2 of
  4.1 counts), so the counts' noise (+-2) undid working steps twice in a row. Taking the drift out
  from the two windows before the step doubles the noise, and in a run of steps a window apart
  there is no such pair; there a working ring in a drift of a step a window and a dead code at a
  constant offset give the same counts.
- Fix: a step is undone only when both forms fail (with r = 0, and with r from the two windows
  before it when they were at one code); after an undo the next step waits for two windows at
  its code; a step within 3 windows of a kept step in the same direction (a fast run, which only
  the one-window rule gives) is not checked after the run's first. seq_tb then passed (main
  -0.145 .. +0.093 % off in the slow drift, TRKCNT 0 -> 18 in the -3 % drift) and track_tb too
  (the fast-then-slow drift within 0.50 step) (`make rtl-test`, 2026-12-21). A dead code that
  starts with a jump of the replica's own frequency the right way can still pass a run's first
  check (documented in the controller description, Step check).
