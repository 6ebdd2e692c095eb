# jitter: the first charge kicks gave a distorted impulse sensitivity

**What failed.** The first kick transient (32 differential kicks of 3 fC into xp/xn, five cycles
apart, tt, 2026-12-19) gave "an edge is missing or doubled" when the shifts were read on the
kicked node itself, and, read on the ring's output, an ISF whose mean was 11 % of its rms (a
differential ring's should be near zero) and whose peaks were 1.5 times those of 0.5 fC kicks.
A single fitted period for the whole transient also left a systematic error: the free-running
period drifted from 312.9 to 312.1 ps over the 60 ns run.

**Cause.** (1) A kick near a crossing of xp - xn puts a bump on that crossing and doubles it.
(2) 3 fC is about 6 % of a node's swing charge: the phase shifts (up to 0.2 rad) are no longer
linear in the charge. (3) The ring's bias node (its ib pin, fed by the bandgap, whose loop has a
unity gain near 100 to 170 kHz) is still settling long after the operating point, so the ring's
frequency drifts by about +0.2 % over tens of ns.

**Fix.** The shifts are read on the ring's output op/on (not kicked) and the phases on xp/xn
(noise.kick_isf's phase_edges); the kicks are 0.5 fC, six cycles apart; each kick's shift comes
from a local fit with its own period over as many clean edges on each side. Two 0.5 fC runs gave
the same ISF: rms 2.70 and 2.71e13 rad/C, mean 1 % of the rms.
