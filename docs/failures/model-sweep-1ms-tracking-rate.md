# Model: lock lost in the 1 ms temperature sweep

- What failed: `make model-sweep` (2026-12-19, figures from the model on the hand-written
  placeholder parameter files of that day) lost lock at all three corners: ramp_lost_lock 1396
  (tt), 2305 (slow), 1185 (fast). The 10 ms ramp of the same files kept lock at tt and slow
  (ramp_lost_lock = 0).
- Cause: the drift tracking moved the main fine code one step each 2048-cycle replica window
  (20.48 us), at most about 0.2 % of the frequency each, so it followed at most about 10 % a
  millisecond; 105 K in 1 ms with the placeholders' tc1 near -1e-3/K asks for that much, and the
  dead band and the first window's delay left it behind until the ring left the lock range.
- Fix: none for the rate: the sweep's results are recorded as they are; the specification's ramp
  is 10 ms. The tracking of 298defb still takes at most one step a window, single-window steps
  once a window is more than 1.5 steps off its calibrated frequency (averaged steps, one each
  four windows, otherwise). Re-recorded on the model bench's parameter files (schematic, tc1
  3.1e-4 to 7.6e-4 per K) with that logic (`make model-sweep` at 298defb, 2026-12-19, records in
  model/results/sweep_1ms_*.txt): ramp_lost_lock 0 at tt, slow and fast, peak phase error 0.287,
  0.313 and 0.269 UI (the single-window steps hold the main up to 1.5 steps off; not a row).
- Later record: `make sweep` on the drawn ring's and injector's parameter files (the model bench
  of the CI rehearsal of f4af145, extracted; tc1 6.9e-5 to 7.0e-4 per K) with the controller of
  2026-12-20, both directions and both supply-step directions (docs/sweeps/temp_sweep.md,
  2026-12-20): lock held in every run, peak phase error 0.067 to 0.258 UI. The figures above
  (0.287 / 0.313 / 0.269 UI) belong to the earlier files and controller, and the model no longer
  gives them.
