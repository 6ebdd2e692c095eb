# Model: lock lost in the 1 ms temperature sweep

- What failed: `make model-sweep` (2026-12-19, figures from the model on the hand-written
  placeholder parameter files; records in model/results/sweep_1ms_*.txt) lost lock at all three
  corners: ramp_lost_lock 1396 (tt), 2305 (slow), 1185 (fast). The 10 ms ramp of the same files
  keeps lock at tt and slow (ramp_lost_lock = 0).
- Cause: the drift tracking moves the main fine code one step each 2048-cycle replica window
  (20.48 us), at most about 0.2 % of the frequency each, so it follows at most about 10 % a
  millisecond; 105 K in 1 ms with tc1 near -1e-3/K asks for that much, and the deadband and the
  first window's delay leave it behind until the ring leaves the lock range.
- Fix: none in the model: the sweep's results are recorded as they are. The specification's ramp
  is 10 ms; a faster sweep would need shorter tracking windows or steps of more than one code.
