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
