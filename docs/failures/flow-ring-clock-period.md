# Flow: the ring clocks timed at the period of a ring that was no longer there

**What failed.** flow/constraint.sdc timed `ckm` and `ckr` (main and replica ring/32) at 7.0 ns,
from the top of the fastest band at the fast corner of the ring before its tails were cascoded
(4.451 GHz, tune bench, extracted: ring/32 = 7.19 ns). The cascoded ring reaches 4.8258 GHz at
fast (`signoff sim signoff/emilc.toml tune --corner fast` on 8eb280a, 2026-12-21, extracted ring
and injector) and 4.8253 GHz in the CI rehearsal of a1a2420: ring/32 = 6.63 ns, so both clocks
and the Gray buses' bound (0.9 of the period) were under-constrained by 0.37 ns, and every
sign-off since the cascodes passed the flow's rows on the looser period.

**Cause.** The period was a number typed into the SDC from one run's figure. Benches share no
results, so nothing tied the constraint to the ring that the tune bench measures, and a faster
ring left it standing.

**Fix.** The period is taken from the tune bench's highest frequency at fast with a stated 5 %
margin (flow/constraint.sdc says what the margin is for and what of it is measured): 32 / (1.05 x
4.8258 GHz) = 6.315 ns, so 6.3 ns. The flow bench prints the period as the timer held it
(`ring_period_ns`, read back from write_sdc at both corners, meas/flow_reports.py
clock_periods), and the goal `ring_clock_period_margin_ns` of signoff/emilc.toml relates two rows
of the same run, `flow_ring_period` and the stretch row `ring_fmax_greatest` (the tune bench's
greatest fmax over the corners): 32 / (1.05 x fmax) - period must be at least 0, so a faster ring
fails the sign-off until the constraint follows. At 6.3 ns the flow met every row
(`signoff sim signoff/emilc.toml flow` on e4efde3, 2026-12-22, routed layout): worst setup slack
0.3934 / 0.7024 ns and hold 0.1615 / 0.0414 ns at slow / fast, the same as at 7.0 ns on 0ad20d1
(the synchroniser pairs' 1.0 ns bound the worst group at both); the groups that the period moves
at slow: ckm 3.2158, ckr 3.2437, gray_bus 5.1048 ns (setup), ckm 0.3690, ckr 0.3807 ns (hold).
