# Kick bench: the injected ring was not settled ten periods after its start

- What failed: the first kick bench (benches/kick.py with 10 reference periods from the ring's
  start to the first step) stopped at tt on the landed ring: "not settled before the step at
  period 10: the phase moved 0.0276 UI from one period to the next (at most 0.01 UI)"
  (`signoff sim signoff/emilc.toml kick --corner tt --out build/kick-tt-before`, schematic,
  2026-12-20). The run at fine 79 drifted from -0.18 to -0.49 UI over its first ten periods, by
  0.03 to 0.045 UI a period, slowing only near the end; the run at fine 63 had settled.
- Cause: the ring starts on the first injected edge at an arbitrary phase and pulls in slowly
  from a start error near half a UI (the loop bench's start errors are 0.32 to 0.38 UI);
  ten periods are too few for that.
- Fix: 16 periods before the first step, as the model bench's kappa run has.
