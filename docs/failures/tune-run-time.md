# Tune bench: too slow for CI at first

- What failed: the first tune bench ran one ngspice process for each of the 256 codes, 10 ns at a
  4 ps step, and took 27 CPU-minutes at one corner; CI runs it at three.
- Cause: each run paid its own set-up (about 1.4 s for the models and the operating point), and
  the run was longer and finer than a frequency needs.
- Fix: one ngspice run for each band alters the fine code between transients; 6 ns at a 5 ps step
  (50 steps a cycle up to 4 GHz), frequency from 1.5 ns on over at least six cycles.

Later (2026-12-19), to bring the whole CI run nearer 30 minutes, the same decks were run by hand
at a 10 ps step (the tt tune deck of band 6, and the tt whole-loop deck): both stopped with
"Timestep too small", in the whole loop at 1.49 ns on a bandgap HBT (the kit's self-heating
node, as in docs/failures/cmldiv2-tran-timestep-selfheat.md). The step stays 5 ps; the CI run
took 52 and 59 minutes on 8 cores in its two runs, over its 30-minute aim.

Later (2026-12-19), the 7-bit fine code made a full sweep 8 x 128 = 1024 transients, and the
ring deck grew to 426 kit devices (the ring 296: seven band units, a decoder, drivers, 7-bit DACs),
about 8 s of CPU a transient at 4.7 ns. The CI bench now runs sampled codes only (40: both ends
and the top bit's carry in every band, a lower carry in four bands) and checks that each band
rises at them; the transients are 4.7 ns (frequency after 1.2 ns). `signoff sim
signoff/emilc.toml tune --corner tt|slow|fast` took 5.7, 7.7 and 8.2 CPU-minutes (the last two
run side by side with other benches). The full sweep is `make tune`.
