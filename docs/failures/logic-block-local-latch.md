# Logic: Verilator reported latches for variables declared inside case branches

- What failed: the first `verilator --lint-only -Wall` of `emilc_seq` (2026-12-19) reported
  LATCH for the band and fine search temporaries (`band`, `fm_n`, `fr_n`, `below`, `above`, ...)
  and a width truncation of the target shift.
- Cause: the temporaries were declared inside `begin ... end` blocks of case branches in the big
  `always_comb`; Verilator hoists such variables to the whole process, where they are assigned
  only in one branch, so it sees a latch. The shift amount `m_len_q + 2'd4` was a 2-bit sum that
  wraps (4 does not fit in 2 bits).
- Fix: the band and fine search steps are separate `always_comb` blocks at module level
  (`band_next`, `fm_next`, `fr_next`, each assigned on every path), and the shift amount is
  `{1'b0, m_len_q} + 3'd4`. Lint is clean since.
