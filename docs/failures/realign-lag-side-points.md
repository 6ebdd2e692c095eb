# Curve run: no lag-side point near the lock point at slow

- What failed: in the sign-off run of 781524b (CI rehearsal, 2026-12-20, schematic), the loop and
  model benches stopped at slow in the phase-transfer curve run (benches/model.py kappa_run):
  "fewer than two points within 0.1 UI on each side of the lock point".
- Cause: with the present injector (2 mA tail, about 206 fC a pulse at slow) the first injection
  after the -0.42 UI step pulled the ring past its lock point, from -0.427 to +0.074 UI (this
  module's sign), so the lag step's later errors, like those of the +0.42 and +0.1 UI steps, all
  lay on the leading side; the lagging side had one point, at -0.427 UI. The phases of that run
  (the run folder's curve.txt, read again with meas/loopfit.cycle_phases)
  were the same to every printed digit in a rerun, so the cause is the circuit, not the run.
- Fix: where the three decays leave fewer than two lag-side errors within 0.1 UI of the lock
  point (benches/model.py lag_points, with tests), the curve run ends with a small step the other
  way (the reference 0.08 UI early, the ring lagging, SMALL_AFTER edges). In the sign-off run of
  781524b that is slow alone: tt and fast left five such errors, so their runs are unchanged. Rerun of kappa_run alone at slow on the sign-off run's header and
  cells (band 5 fine 81, 2026-12-20, schematic): the lagging side's small errors -0.080, -0.028,
  -0.010 UI; kappa 0.663; the curve's predicted lock range 1.84 % above and 2.86 % below at N = 16;
  one over-pull point clamped (-0.437 UI pulled by 0.507).
