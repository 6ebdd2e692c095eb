# The loop's slow tail after a 0.1 UI step: the start not yet settled

- What failed: the whole loop's response to a 0.1 UI reference phase step keeps a slow tail
  that the loop model lacks: 8 periods after the step -0.0115 UI left at slow and -0.0071 UI at
  tt, against 0.0018 and 0.0022 UI in the model (loop bench, schematic, 2026-12-20); and the
  whole loop at tt with the main fine code stepped down two codes while locked was still moving
  17 periods later. Two causes were possible: the free-running frequency still settling under
  the judged window (the bench's to fix), or a second, slow mode of the realignment (the model's
  to hold).
- What was run: the pulse generator, injector and ring deck (benchlib.INJECTED_RING_CIRCUIT, as
  the model bench's curve run, benches/model.py kappa_run) at tt, band 4 fine 79, the first
  reference edge starting the ring, in one ngspice session paused after every reference edge:
  a development driver calling model.kappa_run on signoff's tt header (2026-12-20, schematic,
  stopped at 46 ns), and the model bench's own run (`signoff sim signoff/emilc.toml model
  --corner tt --out build/model-tt`, 2026-12-20, three sessions to their lock at edge 15).
- Found: with the reference's phase and frequency fixed, the locked ring's phase moved by
  0.007, 0.013, 0.023, 0.030, 0.034, 0.037, 0.036, 0.029, 0.020, 0.013, 0.008, 0.005, 0.004,
  0.002 UI a period over reference edges 2 to 15 (10 to 75 ns after the start): its lock point
  moved by 0.25 UI in all, and by 0.005 UI a period still 60 ns after the start. A locked ring
  sits where the pull balances its free-running gain, so this is the ring's free-running
  frequency rising after its start (the ib node's slow settling and the HBTs' self-heating,
  docs/failures/lockrange-free-running-drift.md; about 0.5 % over the first 25 ns at tt), seen
  through the curve's slope. The loop bench enables injection 8 ns after its start and steps
  the reference 8 periods later (about 48 ns), where the lock point here still moved by 0.03 UI
  a period and was slowing; a straight settled line through the 4 periods before the step and
  the judged window cannot follow a creep that slows, and what it leaves has the size of the
  tail (0.005 to 0.01 UI 8 periods after the step).
- So the tail is, at least for the most part, the start not yet settled: the bench's to fix,
  not the model's. The loop bench's step should come after the lock point has settled (the
  creep fell below 0.004 UI a period only 70 to 75 ns after the start at tt, later at slow where
  the lockrange bench records 0.3 % of drift over the first 85 ns), or its settled phase should
  be taken from a run without the step (the jitter bench's two sessions), not from a line.
  benches/loop.py is not changed here.
- The check for a second mode, after the creep had mostly settled: the curve session (a
  development driver calling benches/model.py kappa_run on signoff's tt header, 2026-12-20,
  schematic, band 4 fine 79) ended on a +0.1 UI step at reference edge 40 (200 ns after the
  start). Against a straight line through the 4 phases before that step (slope -0.0013 UI a
  period, the creep's moves there -0.0020, -0.0013, -0.0007: slowing) its errors read +0.0989
  +0.0523 +0.0276 +0.0131 +0.0044 -0.0013 -0.0049 -0.0077 -0.0097 UI: a tail of -0.0097 UI 8
  periods after the step, the size of the loop's. Against a line through the 2 phases before the
  step and the last 2 (meas/realign.py decay_errors) the same phases read +0.1003 +0.0547 +0.0310
  +0.0175 +0.0098 +0.0050 +0.0023 +0.0005 -0.0005 UI, and the curve's own one-dimensional map
  from +0.0989 gives +0.0539 +0.0305 +0.0172 +0.0096 +0.0050 +0.0023 +0.0005 -0.0005 UI: within
  0.002 UI of each other at every period, with no slow part left. So the tail is the
  extrapolated line of a creep that slows, not a second mode: nothing to add to the model.
- Fix (the model bench's curve run): settled lines through phases on both sides of each
  decay; the lock judged over up to 30 edges. For the loop bench (benches/loop.py, not changed
  here): judge its step against a settled phase from both sides of the response or from a run
  without the step, and step later than 75 ns after the start.
