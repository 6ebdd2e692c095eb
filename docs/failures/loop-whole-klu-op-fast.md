# Loop bench: the whole run at fast found no operating point on KLU (extracted ring)

- What failed: in the CI rehearsal of 987fb89 (2026-12-20, clean clone, the first with the drawn
  ring and injector simulated extracted), bench loop at fast stopped in its whole run:
  ngspice on KLU found no operating point of the whole-loop deck (the bandgap HBT's thermal node
  went to NaN in the first Newton iterations, after which gmin and source stepping and the
  transient operating point all failed). Rows lock_corners, model_agreement, hbt_vce and hbt_ic
  had no value at fast; the bench's search and delay runs before it had run.
- Cause: the whole run was the one deck of the loop bench that ran on KLU without the sparse
  fallback that every other ring deck has (benchlib.klu_session): the same deck on ngspice's
  sparse solver finds its operating point (ngspice -b on that run's deck.sp with `.options klu`
  taken out and a 10 ps transient: the initial transient solution printed, vbg 1.198 V; with KLU
  the same failure as in the bench).
- Fix: the whole run is a klu_session (benches/loop.py whole_loop): where KLU's operating point
  fails, the whole run again from its start on the sparse solver in whole/sparse, noted by the
  bench. The ring's start grows from the bench's kick on either solver.
