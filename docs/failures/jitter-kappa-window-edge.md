# jitter: kappa moved by a sixth when the curve run kept its small steps alone

**What failed.** The jitter bench's curve run was cut to what its kappa reads: the lock, then the
+0.1 and -0.08 UI steps (each 4 reference edges and on until the last move is within 0.025 UI),
without the +-0.42 and -0.2 UI steps, whose errors start beyond the 0.1 UI window about the lock
point over which kappa is the map's slope (meas/realign.py map_lock_slope, the kappa of
map_curve). At tt, at the same codes (band 4 fine 66, free-running 3.1970 GHz), on the same
header and cells (extracted ring and injector, schematic otherwise, 2026-12-22):
- the cut run (`signoff sim signoff/emilc.toml jitter --corner tt`, 0abf6d4): 13 reference edges
  after the first, 137.8 ngspice CPU seconds, kappa 0.9952 over the knots at -0.080, -0.001,
  +0.026 and +0.100 UI from the lock point;
- the plan before the cut, the same curve run in a development script on the same folder's header
  and cells (d5d55e2 with the old plan put back): 28 edges, 325.4 CPU seconds, kappa 1.1959 over
  the knots at -0.079, +0.000, +0.032 and +0.061 UI, the same figure as the CI rehearsal of
  a1a2420 (1.196).

**Cause.** The +0.1 UI step's first error lies on the window's edge: 0.100 UI from the lock point
in the cut run, inside the window, and just outside it in the plan before, where the knots at
+0.032 and +0.061 UI come from the -0.42 UI step's pull past the lock point. The curve flattens
there (the pull at +0.1 UI is less than kappa times 0.1 UI), so the knot at the edge takes the
least-squares slope down. Which knots fall inside depends on where the lock point sits at that
edge, to a few mUI: in either plan kappa is the slope over whichever knots the window holds.

**What it does to the row.** Row jitter reads rms_ps, which reads kappa through the locked ring's
and the reference's transfer. On the cut run's own jitter.csv (the same parts, only kappa
changed): rms_ps 1.6648 ps at kappa 0.9952 (the bench's figure), 1.6673 ps at 1.196, 1.7054 ps at
0.8 and 1.6606 ps at 1.1. The cut moves rms_ps by -0.0025 ps, under a thousandth of its margin
to the 5 ps limit; the CI rehearsal of a1a2420 had 1.667 ps.

**Fix.** None to the circuit. The bench keeps the cut plan (kappa as the method defines it, at
the run's own lock point) and prints the knots that kappa used, so that a knot on the window's
edge is seen. The curve's outer steps, and the lock range that they predicted (1.64 / 2.83 %
above / below at tt in the old plan's run above), are no longer run: the lockrange bench
measures the lock range.
