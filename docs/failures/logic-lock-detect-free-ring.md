# Logic: a ring that never locked was declared locked

- What failed: in `tests/rtl/seq_tb.sv` (Icarus 13, behavioural ring model, 2026-12-19) an
  injection that never locks the main ring and pulls it +0.35 % (at N = 12, from a calibrated
  point 0.05 % under the target) reached `locked` with the first lock criterion: four
  consecutive 256-cycle windows, each within +-1 count of the target.
- Cause: one count of a 256-cycle window is 1/(16 N) = 0.39..0.52 %; a free-running ring within
  about that of the target gives windows within +-1 as a locked one does. Counting measures
  frequency, not phase.
- Fix: lock also needs the four windows together (1024 cycles) within +-1 of four targets. A
  locked ring still always passes (its window errors telescope to -1..+1), and a ring that is not
  locked now passes only within 1/(64 N) = 0.10..0.13 %; the case above now ends in cal_fail after
  the 32 lock windows, and the bench keeps it. The limit that remains is written in
  docs/registers.md: no count can tell lock from a free-running ring closer than that.
