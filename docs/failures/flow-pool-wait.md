# Flow bench: waited for pool slots that were free (runs with another pool size on the machine)

**What failed.** `signoff sim signoff/emilc.toml flow --out /tmp/flow-sim` (2026-12-20) had not
started the flow after 12 minutes: flow/run.py waited in benches/benchlib.py's ngspice pool
while four of the eight slots were free.

**Cause.** Other bench runs on the same machine ran with `EMILC_JOBS=4`: a pool of four slots,
all held by their four loop chains, with their own "long" tickets queued before the flow's. The
pool serves each class first come, first served, so the flow's ticket waited behind tickets that
could not be served in a four-slot pool, although its own eight-slot view had free slots. Runs
that share the pool folder must agree on its size; in one sign-off run (one EMILC_JOBS for every
bench) this does not arise.

**Fix.** None needed in the flow: flow/run.py takes its slots as every bench does. The check run
of the flow bench was repeated with a pool folder of its own (`EMILC_SLOT_DIR`), and then ran
at once.
