# jitter: the output-path transient stopped where a noise sample met a drive edge

**What failed.** The jitter bench's output-path transient (dividers, converter, spine and TSPC
chain with the bandgap, the ring's output-stage stand-in driven at 3.2 GHz, seeded divider noise
from 5.5 ns) found its operating point and then stopped at 5.625 ns: "Timestep too small; time =
5.625e-09, timestep = 6.25e-24: trouble with xqb" (the stand-in's pair). Run: `signoff sim
signoff/emilc.toml jitter --corner tt`, 2026-12-19, the bench of b3136d8.

**Cause.** Two breakpoints a rounding error apart. The noise sources (ngspice trrandom) put a
breakpoint at every sample, 5 ps apart from their start at 5.5 ns; the drive's PWL has one at
every half ring cycle (156.25 ps) and 50 ps after it. 5.625 ns is both the 25th noise sample and
the 36th half cycle, computed once as 5.5 ns + 25 x 5 ps and once read as 5.625e-09, so ngspice
was left a step of 6e-24 s between them. The end of the noise window (30 ns, the 192nd half
cycle) was another such point.

**Fix.** Every breakpoint of the drive lies on a 1.25 ps grid (the half cycle and the 50 ps
edge are multiples of it). The noise sources now sample every 10 ps, a multiple of that grid,
from a start half a grid step (0.625 ps) off it; the supply steps sit 0.625 ps off it as well,
and the noise gate's ramp starts half a sample after the noise grid, so no two breakpoints come
closer than 0.625 ps. The transient then ran to its end at tt and slow.
