# Pulse generator: a wider pulse meets the width window at fast but narrows the lock range

- What failed: the pulse is to be 30 to 50 % of a ring period (93.75 to 156.25 ps at 3.2 GHz) at
  every corner and at the cross combinations of pulsegen_tb.sp. With the width resistor 7.75 um
  long, pn at fast is 92.8 ps, 1.2 ps under (`scripts/devsim benches/blocks/pulsegen_tb.sp fast`,
  schematic, 2026-12-20). With it 8.0 um long every corner and combination was inside (pn at fast
  95.0 ps, pp at slow 147.5 ps; the same deck and date), but the CI rehearsal of f78a8ef, which
  had the 8.0 um resistor, measured the lock range at slow 1.4 % above and 1.6 % below (lockrange
  bench, schematic, 2026-12-20: +1.5 % unlocked, its last periods holding 16 and 15 ring cycles in
  turn), where the 7.75 um pulse gives 1.5 % above (the CI rehearsal of 781524b and the bench on
  KLU, same date).
- Cause: the side above the free-running frequency is bounded by the shortest half-cycle of
  stage 1 that stage 2 passes (docs/failures/injector-lock-range.md): the kick ends a high
  half-cycle of xp early, and a longer pulse keeps pulling on it longer, so the half-cycle is cut
  shorter at the same phase error and the limit comes at a smaller detuning. The width also
  spreads over 64 ps across the corners' models and 0 to 105 C, more than the window's 62.5 ps,
  so no resistor length holds the window everywhere.
- Fix: none yet. The resistor stays 7.75 um: the lock range's 1.5 % above at slow is worth more
  than 1.2 ps of width at fast, and pn at fast stays on signoff/pending (pulse-width-window).
  A pulse whose width tracks the ring period (from a ring delay copy rather than an RC), or a
  kick that does not cut one half-cycle alone, would take both.
