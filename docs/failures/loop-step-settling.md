# Loop bench: not settled before the reference phase step at slow and fast

- What failed: the loop bench with 7 injected periods from the start error to the phase step and
  5 from the step to the judged 20 (benches/loop.py through a development driver on signoff's
  slow and fast headers and the blocks as they stood at 06:14, 2026-12-19) stopped before its
  comparison with "not locked and settled before the step": the phase still moved 0.045 UI a
  period at slow and 0.067 UI at fast over the 4 periods before the step. (The lock figure
  itself was 1 at both: the judged window was settled.)
- Cause: the realignment is much weaker at slow and fast than at tt. The block runs of the same
  bench gave kappa 0.36 at slow and 0.46 at fast (0.88 at tt), and at fast the pull is limited
  in rate: after the 0.2 UI step the error fell by 0.070, 0.059, 0.046 UI in the first three
  periods, about the same amount whatever the error, so a 0.4 UI start error took about nine
  periods to settle where seven were given.
- Fix: 11 injected periods from the start to the step and 7 from the step to the judged window
  (38 in all with the judged 20), and 16 edges after the step in the kappa block run (its last
  6 then lie where the response has died out at kappa 0.35: 0.2 x 0.65^10 = 0.003 UI).
