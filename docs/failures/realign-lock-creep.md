# Phase-transfer curve run: the ring's lock point creeps for tens of nanoseconds after its start

- What failed: the first version of the model bench's curve run (benches/model.py kappa_run:
  pulse generator, injector and ring at band 4 fine 79 at tt, the first reference edge starting
  the ring, the lock judged as two phase moves in a row of at most 0.003 UI a period, at most 16
  edges) was on its way to stop with "not settled": a development driver calling kappa_run on
  signoff's tt header (2026-12-20, schematic) read the ring's phase against the reference edges
  1 to 9 as -0.2499 -0.2428 -0.2555 -0.2788 -0.3083 -0.3424 -0.3793 -0.4154 -0.4448 UI: moves of
  0.007 to 0.037 UI a period, largest 25 to 35 ns after the start and slowing after 40 ns. The run
  was stopped at 46 ns (edge 10) and not finished.
- Cause: the ring's free-running frequency rises after its start as its bias and the HBTs'
  self-heating settle (about 0.5 % over the first 25 ns at tt; the ib node's slow settling and the
  5 ns thermal time constant, docs/failures/lockrange-free-running-drift.md). A locked ring sits
  where the pull balances its free-running gain, so as that gain grows by up to 0.08 UI a period
  the lock point moves by that over the slope of the curve (about 0.03 UI a period at the lock's
  slope here). The free-running code table reads the frequency 1.2 to 4.7 ns after the start,
  before most of this rise.
- Seen again in the bench run that followed the fix below (`signoff sim signoff/emilc.toml model
  --corner tt --out build/model-tt`, 2026-12-20, the run of docs/failures/model-curve-pwl-level.md):
  the phases at edges 1 to 15 read -0.2499 -0.2428 -0.2555 -0.2788 -0.3083 -0.3424 -0.3793 -0.4154
  -0.4448 -0.4650 -0.4779 -0.4863 -0.4915 -0.4951 -0.4974 UI (schematic, tt, band 4 fine 79): the
  creep fell by about 0.65 a period from 25 ns on, and the lock (two moves within 0.004 UI) was
  met at edge 15, 75 ns after the start; the lock point had moved by 0.25 UI by then.
- Fix: the lock is judged at each pause over up to 30 edges, as two moves in a row of at most
  0.004 UI a period; the decays' settled phase is a straight line through the 2 phases before a
  step and the 2 last ones, which takes up what is left of the creep. The curve is placed on the
  model's scale by the code table's own free-running drift (f0 T_ref - N), so that the model's
  lock sits on the curve where the transistors' does.
