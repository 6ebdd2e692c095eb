# Logic: tracking steps that did not move the replica were kept

- What failed: with the RTL of commit 7cc673d, a replica whose fine code sticks after lock (and
  that then runs 0.4 %, two steps, fast) was stepped again and again: `tests/rtl/faults_tb.sv`
  (case stuck_after_lock, Icarus 13, 2026-12-21): fr 61 -> 0 in 60 replica windows and the main
  lost lock, FLAGS 0x00.
- Cause: the tracking takes every step as done; a step that does not move the count leaves the
  deviation as it was, and the next decision steps again.
- Fix: `rtl/emilc_track.sv` checks each step at the next window: kept when that window's count
  moved by at least half a code's count (c1 / 2) in the step's direction, directly or after the
  drift of the two windows before it is taken out; otherwise the step is undone (FLAGS[4]), the
  next step waits for two windows at the code, and a second undone step in a row freezes the
  tracking (FLAGS[0]). The same case: fr and fm stay at 61 and 67, the main locked, FLAGS 0x11;
  logic bench (case stuck_after_lock, three parameter files): fm and fr unchanged, FLAGS 0x11
  (`make rtl-test`, `make logic-bench`, 2026-12-21). The first form of the check failed fast
  drifts: see logic-step-check-fast-drift.md.
