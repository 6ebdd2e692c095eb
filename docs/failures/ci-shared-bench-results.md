# CI: benches shared their runs, which the specification rules out

**What failed.** To bring the whole CI towards its 45-minute aim, benches model and loop were
made to share one set of block measurements a corner (the first to ask ran them, the other read
the result), and every ngspice deck was run once a sign-off through a run store keyed by a hash of
what ngspice reads (the tune bench's sampled codes then served as the model bench's code table).
Both were built and tested (model bench at tt, tune bench at tt, `signoff sim`, 2026-12-19) and
then taken out again: the specification's table of blocks and benches says that benches share no
results and keep no cache.

**Cause.** The CI-time work read only the specification's CI-time part and not the rule beside
the model and loop benches.

**Fix.** Reverted (commits 3897e2e, a953dae, a5d72f3): each bench makes its own runs again, and
the loop bench's block measurements repeat the model bench's, as the specification has it. The
CI's wall time is therefore over its 45-minute aim; the README's CI-time section gives the measured
figure.
