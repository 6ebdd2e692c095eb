# Model bench: the curve run stopped at its first phase step

- What failed: `signoff sim signoff/emilc.toml model --corner tt --out build/model-tt`
  (2026-12-20, bench code of c3ee7bf) ran the code table, the code near 3.2 GHz (band 4 fine 79,
  3.19831 GHz) and the three sessions of the pulse generator, injector and ring deck (the curve
  run and the two frequency steps); each locked at reference edge 15 and then stopped with
  "ValueError: Unknown format code 'g' for object of type 'str'", so the bench gave no figure.
- Cause: InjectedRing.move passed the reference's level to pwl_vector as a formatted string,
  which formats it again as a number. No test ran a session's step: the sessions only reach
  it after the lock, some 15 reference edges into an ngspice run.
- Fix: the level is passed as the number corner.vdd. The run's own data stayed useful: the
  three sessions' phases up to the lock are in docs/failures/realign-lock-creep.md.
