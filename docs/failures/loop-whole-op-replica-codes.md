# Loop bench: the whole top level's operating point at fast, with both rings at the same codes

- What failed: in the CI rehearsal of a1a2420 (2026-12-21, the cascoded ring, extracted ring and
  injector) the loop bench at fast found its preset codes (band 2 fine 56, free-running 3.2021
  GHz) and ran its curve run there, but the whole run's operating point (both rings at band 2
  fine 56, as the bench sets the replica to the main's codes) failed on KLU and again on the
  sparse solver: dynamic and true gmin stepping, source stepping and the transient operating
  point all failed, ngspice naming the bandgap's HBT xq1_0 ("timestep too small"), with "the
  temperature limiting function received NaN" from a self-heating HBT on the way. So the rows
  lock_corners, hbt_vce, hbt_ic, tap_spur and model_agreement had no value at fast.
- Runs on that deck (`ngspice -b`, a 2 ps transient for its operating point alone, fast,
  2026-12-21): as run, failed (146 s); with gminsteps = 100, srcsteps = 100, itl1 = 500, failed;
  the same with rshunt = 1e12, failed; with gmin = 1e-10, failed; with `optran 1 1 1 1n 1u 100n`
  (supplies ramped in the transient operating point) and `optran 0 0 0 100p 200n 100n`, failed;
  both rings at band 4 fine 79 (the uncascoded ring's fast preset), failed; the main at band 2
  fine 56 and the replica at band 4 fine 64 (the controller's reset codes), found in 84 s.
- Cause: not found. Every other deck of the same blocks at fast finds its operating point (the
  tune, model, lockrange, jitter and curve decks, each with one ring); the whole top level holds
  both rings, both idle or live injectors, the dividers, converters, spine and TSPC chains, and
  with both rings at one code its Newton iterations diverge on every route tried.
- What the bench does now (benches/loop.py whole_loop): where the whole run's operating point is
  found on neither solver, the run goes again from its start with the replica at the controller's
  reset codes, in whole/replica_reset, and a comment line says so. The replica runs free in the
  whole run; only its load on the supplies and the bandgap reaches the main path, and in the chip
  the replica sits near, not at, the main's codes (its fine code is the main's less the stored
  offset). tt and slow found their operating points with the replica at the main's codes and are
  not rerun.
- Still open: an operating point at every code of both rings on the whole top level, as the
  ring's own decks have (signoff/pending, loop-whole-op).
