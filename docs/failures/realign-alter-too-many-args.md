# Curve run: the reference's phase steps did not land (ngspice's alter refused a long vector)

- What failed: the curve run with the two wider lag steps (benches/model.py kappa_run, a
  development driver on the tt header and cells of the CI rehearsal of 50d886f, band 6 fine 80,
  2026-12-21, extracted injector and ring) ended with "a decay starts at -0.0022 UI after a step
  of +0.4200 UI": no step had moved the ring. Its run.log shows "alter: too many args." after
  every `alter @vrefs[pwl] = [ ... ]`, and the session went on with the old waveform.
- Cause: the plan's 126 reference edges made a vector of 1010 numbers; ngspice-45's alter takes
  fewer than some 1000 words (a development session on a resistor deck, 2026-12-21: 996 numbers
  passed, 1000 failed). The rehearsal's plan of 114 edges (914 numbers) had fitted. The session
  did not treat the message as a failure.
- Fix: the session fails on "too many args" (benchlib.NgspiceSession.BAD); a moved reference
  lists its edges from the paused one on (the past of a paused transient needs none), at most
  ALTER_MOST_NUMBERS = 990 numbers, more raise (benches/model.py pwl_vector, with a test of the
  curve run's plan at its earliest lock).
