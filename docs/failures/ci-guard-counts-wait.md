# CI: bench runs ran out of their time-out while they waited for a pool slot

**What failed.** The CI run of 61ce66c (`bash .ci/run` on a fresh clone with an empty HOME,
2026-12-21, with some 100 CPU minutes of other work, a sixth of the CI's own, on the machine)
ended its spec check after 6620 s in ERROR: two match samples waited 5093 s for a pool slot (and
780 s more for the sparse solver's rerun) and ran out of the bench's 110 minutes.

**Cause.** signoff's time-out of a bench run (the bench's `minutes`, `signoff help spec`) counts
the bench's whole wall time. `make signoff` starts every bench run at once (-j 96), so every run
but the first eight counts its wait in benches/benchlib.py's ngspice pool against that time-out:
the last samples of the pool's last class wait for most of the CI. The guards as found: the
benches' `minutes` (110; the flow 60, its wait for two slots included, `flow/run.py`), no
time-out of any single ngspice run in benchlib, none in the flow's steps; signoff's own queue
(-j) is not counted (its time-out starts when the tool starts).

**Fix.** Every guard counts only a run's own time in its slot, or cannot trip before the CI's own
limit of 120 minutes:
- each ngspice run and session (benchlib.run_ngspice, NgspiceSession) has a hang guard of 90
  minutes from the moment it holds its slot (HangGuard, run_guard_minutes);
- the flow has a hang guard of 60 minutes from the moment it holds its two slots, which stops
  the flow's step and every process it started (flow/run.py: in_slots, run, stop_tree);
- every bench that takes slots has `minutes = 120` (signoff/emilc.toml, ring.toml,
  injector.toml): a bench run starts after the CI does, so its time-out falls after the CI's limit.
Tested without ngspice (tests/test_pool.py, tests/test_flow_guard.py, with
tests/cases/fake_ngspice/ngspice): a run and a session that wait twice their guard for the slot
pass; a hung run, a hung session and a hung flow step (with a child process) are stopped and fail
saying so. The whole CI was not run again for this change.
