# Loop model: the ramp's figures were the "harder" direction's, not each figure's worst

- What failed: the ramp scenario (`build/model/emilc_model --scenario ramp`, both supply
  directions) reported `ramp_peak_phase_ui` and `ramp_lost_lock` of one run only, the harder
  of the two: the direction with more lost locks, then the larger peak. When one direction
  loses lock more often and the other has the larger peak phase error, the larger peak was not
  reported: the figure that the ramp_phase row judges could come out smaller than the model's
  own worst. The committed parameter files (tests/cases/model_params_{tt,slow,fast}.txt) lose no
  lock in either direction, so there the harder direction was always the one with the larger
  peak and no recorded figure was wrong (both definitions give the same figures on them:
  `--params tests/cases/model_params_CORNER.txt --scenario ramp`, the model before and after the
  change, 2026-12-20).
- Cause: one choice of direction (meas.cpp's `harder`) served both figures.
- Fix: each figure is the larger of the two directions taken on its own (`pick_ramp`), with the
  direction that gave it printed (`ramp_peak_dir`, `ramp_lost_lock_dir`; 0 when both are alike)
  and the peak's split taken from the peak's run; the test `pick_ramp` in model/tests/test_model.cpp
  has the larger count in one direction and the larger peak in the other, in both orders.
