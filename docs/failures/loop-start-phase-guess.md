# loop bench: the settled phase guessed half a ring cycle off

- What failed: the first loop run without the probe (`signoff sim signoff/emilc.toml loop
  --corner tt`, 2026-12-20, schematic) aimed at a start error of -0.4 UI and got +0.079 UI:
  the ring was pulled in from the lagging side and the run printed locked = 0 (start error
  under 0.25 UI), with model_error_pct 14.72 (the slow lagging pull still moving the phase
  around the step). The free-running phase at the first injected edge was read to within
  0.024 UI at the pause; the settled phase, predicted +0.001 UI, was +0.498 UI.
- Cause: the settled phase was predicted from the injection delay with the constant that the
  jitter bench uses (its LOCK_BASE), which places its reference against ring edges taken in a
  convention half a ring cycle from this bench's.
- Fix: the constant is this bench's own (LOCK_OFFSET_UI, from that run's delay and settled
  phase), with a test at that run's figures. The start-error gate keeps any remaining miss from
  passing: a start error under 0.25 UI prints locked = 0.

# ... and a start of 0.42 UI leading thrown past the lock

- What failed: the second run (same command, 2026-12-20), with the settled phase predicted
  right (+0.498 UI), started at -0.423 UI (aimed at -0.4). The first injection threw the ring
  past the lock to 0.23 UI lagging, from where it crawled in at 0.02 to 0.035 UI a period; at
  the step it still moved 0.035 UI a period, so the step comparison raised and, since that
  failure then ended the bench, no figure was printed.
- Cause: the realignment of a leading ring is about half its error a period only up to some
  0.4 UI at tt; beyond it the first pulse pushes the ring over to the slow, lagging side.
- Fix: the start is aimed at -0.35 UI: a development run of the whole deck cut to 9 periods at
  tt (2026-12-20, schematic) started at -0.373 UI and settled within 0.01 UI a period by the
  5th period. A comparison that cannot be made now leaves model_error_pct out (its row fails
  with no value) and still prints the lock, power, spur and safe-area figures.
