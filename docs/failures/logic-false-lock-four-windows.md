# Logic: a ring that never locked reached `locked` 0.12 to 0.17 % off the target

- What failed: in behavioural runs of the RTL of commit 3f4bd4c at N = 16, main rings held
  +0.12, +0.15 and -0.17 % off the target with an injection that never locks reached
  `locked = 1`; `tests/rtl/lock_cases_tb.sv` (case false_lock_offset, Icarus 13, 2026-12-20)
  reproduces it at those three offsets and at +0.15 % at N = 12, and the logic bench (case
  false_lock_offset, `make logic-bench`, the three committed parameter files) at +-0.15 %.
- Cause: the lock rule (four 256-cycle windows, each within +-1 count of the target and together
  within +-1 of four targets) judges 1024 cycles: the four windows' errors telescope to the count
  over 1024 cycles, known to +-1 of the truth, so a ring passes whenever |1024 d N / 16| < 2,
  |d| < 1 / (32 N): 0.20 % at N = 16 and 0.26 % at N = 12, twice the 1 / (64 N) that
  docs/registers.md and docs/failures/logic-lock-detect-free-ring.md stated. With 32 tries, one
  of them finds a favourable sample phase.
- Fix: `rtl/emilc_lock_det.sv` judges the running count E (the sum of the window errors since a
  reference window end): lock after 8 windows in a row (2048 cycles) with |E| <= 1, the reference
  moved to the window end whenever |E| > 1. A locked ring always passes; a ring that is not
  locked passes only when |d| < 2 / (8 T) = 1 / (64 N), 0.098 % at N = 16 and 0.130 % at N = 12,
  whatever its sample phase, and after lock the same running count goes on, so a ring that passed
  under that bound is flagged by lol later (docs/registers.md). The cost: four more lock windows,
  10.24 us of cold start (87.03 us by the budget, 87.02 us in the logic bench at N = 16). The case
  passes now in both benches.
