# Fault run: the band-switch fault's model bench at slow gave no value

- What failed: the landing CI of f4bb9a9 (2026-12-20) ended SIGNOFF FAIL on its faults check
  alone: on the copy with tests/faults/ring_band_switch_length.patch the model bench at slow
  stopped, so the row ramp_lock had no value there and signoff could not judge the fault ("no
  item of spec:ramp_lock went from pass to fail", 1 of 3 runs gave no value). Rerun alone on a
  patched clone (`signoff sim signoff/emilc.toml model --corner slow`, schematic, 2026-12-20),
  two causes in turn:
  1. The curve run's deck (pulse generator, injector and ring, `.options klu`) found no
     operating point at that copy's code, band 2 fine 67: "Transient op failed, timestep too
     small ... trouble with xbgr.xq1_0" after gmin and source stepping both failed. The same deck
     without KLU converged (op alone, 2026-12-20); so did KLU at the unpatched slow preset, band 5
     fine 86, where a 15 ns transient took 45 s on KLU against 56 s without. With the landed ring
     in place of the patched one, KLU failed at band 2 fine 67 too: the code, not the fault, sets it.
  2. With the deck rerun on ngspice's sparse solver, the curve's slope at the lock point came out
     1.2481 (the fault's ring at band 2 is pulled past its lock point by each injection: the
     decays alternate in sign, +0.42, +0.03, -0.007 UI), and the loop model refused the
     parameter file: "kappa must lie in (0, 1]".
- Cause: (1) KLU's operating point in this circuit fails at some codes, as it did in the
  lockrange bench (docs/failures/lockrange-klu-operating-point.md); (2) the model's bound on
  kappa was the no-over-pull case, while the realignment e <- (1 - kappa) e converges for any
  kappa under 2.
- Fix: (1) benches/model.py InjectedRing runs the deck once more from its start without KLU
  where KLU finds no operating point, and prints a comment line that names KLU's log (a first
  version quoted ngspice's lines in it, and signoff took them for the bench's own failure); the
  other benches took the same fallback (benchlib.klu_session, run_ngspice_klu). (2) The model
  takes kappa in (0, 2), and a curve point's |G| up to 2 |E| + 0.02 UI (an over-pull that leaves
  no larger error than it found); meas/loopfit.py refuses what the model refuses, and the
  hand-written refused case has kappa 2. The patched clone's model bench at slow then gave
  ramp_lost_lock 0, ramp_peak_phase_ui 0.274 UI, coldstart 76.8 us (the same command, 2026-12-20).
- Left: meas/realign.py still clamps a measured pull to |E| + 0.02 UI (realign-over-pull.md),
  tighter than the model's bound now; the clamped points are listed in the bench's output.
