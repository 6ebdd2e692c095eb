# Model bench: one kappa from a fixed 0.1 UI step did not describe the realignment

- What failed: the model bench's kappa (0.42 to 0.49, a geometric fit to the decay of a 0.1 UI
  step 80 to 140 ns after the start) and the jitter bench's (0.66 to 0.74, a 0.02 UI step once
  locked) differed by more than their fits' errors (schematic, 2026-12-20), and the whole loop
  with the fine code stepped down two codes moved 0.20 UI where the model with kappa 0.42 moved
  0.15 UI.
- Cause: the pull of one injection is not linear in the phase error. The curve session at tt
  (benches/model.py kappa_run by a development driver on signoff's tt header, band 4 fine 79,
  2026-12-20, schematic; docs/img/realign_tt.png) gives G(x)/x, the share of the error removed
  in one period: 0.47 at 0.1 UI rising to 0.5 to 0.66 under 0.03 UI on the leading side; 0.41 at
  0.1 UI, 0.30 at 0.15 to 0.2 UI and 0.25 at 0.24 UI on the lagging side, 0.43 at 0.42 UI lag; and
  1.36 at a lead of 0.42 UI (the ring pulled 0.15 UI past its lock point). So a 0.1 UI step sees
  about 0.45, a 0.02 UI step about 0.6, and a ring that lags by 0.15 to 0.25 UI (a slower code)
  sits on the weak side, where 0.7 to 0.75 of the error stays each period.
- Fix: the bench measures the whole curve (meas/realign.py) from +-0.42 UI and +0.1 UI steps once
  locked and writes it as `realign` lines; kappa is its slope at the lock point (points within
  0.1 UI: 0.448 at tt). The jitter bench takes its kappa from the same code, as the slope at its
  own lock point.
