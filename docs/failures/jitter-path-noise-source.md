# jitter: the output path's noise transient took ten minutes, then stopped

**What failed.** (1) The output-path transient with two seeded PWL noise currents (a sample
every 5 ps, about 9000 points each) ran 10 minutes for 47 ns at tt. (2) With ngspice's trrandom
in their place it stopped at 50 ps with "Timestep too small" (the dividers' start-up push, the
drive's first edge and the noise's first steps together), and later its output held repeated
time points, which the measurements refuse. (3) The tap's edges, with no noise at all, scattered
by 0.53 ps rms. Runs: the jitter bench at tt, 2026-12-19.

**Cause.** (1) ngspice evaluates a PWL source by searching its point list at every time point.
(2) Steps of a held random source at the start-up's breakpoints; trrandom's breakpoints make
ngspice write some time points twice. (3) Not numerical noise: every other tap edge is about
0.4 ps late, because the first TSPC divider on the converter's output loads it differently in
its two states (a deterministic tone at half the tap frequency).

**Fix.** trrandom (held Gaussian values every 5 ps, the header's seed) starting at 5.5 ns, gated
off by a bench B-source at the end of the noise window; the transient is written through
`linearize` on a 1 ps grid; the edge jitter (noise.edge_jitter) is the residual after a slow
trend and a period-2 alternation are fitted out (0.09 ps with no noise at slow, 0.45 ps with
it at tt).
