# Model against transistors on a frequency step: 22.6 % at fast

- What failed: the model bench with its frequency steps (`make freqstep`, a make target until the steps joined the sign-off, then the same bench on
  a copy of the configuration with the row model_freq, at most 20 %; schematic, 2026-12-20)
  gave model_freq_error_pct 10.74 % at tt, 19.82 % at slow and 22.59 % at fast. At fast the +0.3 %
  step (the reference faster: the ring lags) settled at -0.0825 UI on the transistors, while the
  C++ model on the bench's own curve went on to -0.0994 UI and was still moving 11 periods on.
- Cause: the curve's lagging side at fast was sampled only by the -0.42 UI step's decay, whose
  points lay at -0.16, -0.12, -0.07 and -0.03 UI; the curve run's small lag-side step ran only
  where fewer than two such points lay within 0.1 UI of the lock point (slow). Between -0.12 and
  -0.07 UI the interpolated curve pulled some 10 % less than the transistors do there: the model
  needs the pull of -0.05 UI a period that the +0.3 % step asks for further out. A Python
  stand-in of the model (meas/realign.py freqstep_standin) on the fast curve with one more point
  at -0.08 UI settles at -0.071 UI with a pull of -0.055 UI there and at -0.084 with -0.050.
- Fix: the small lag-side step (-0.08 UI) runs at every corner, so every curve has measured
  points between -0.08 UI and the lock point; the bench prints how many the earlier decays left.
  The frequency steps are in the sign-off (row model_freq). slow's 19.82 % comes from the +0.3 %
  step, where the transistors' phase creeps back by about 0.0005 UI a period after settling
  (the lock's own drift before the step was -0.0034 UI a period: the ring's frequency is still
  settling, realign-lock-creep.md), which the model does not have.
