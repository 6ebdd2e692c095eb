# CI: pool slots stood idle while runs queued, and a failed side run was read late

**What failed.** In the CI run of 590ff5f (2026-12-22: `bash .ci/run` on a clean clone with an
empty HOME, about two cores of other work beside it; 6137 s in all, the spec check 4323 s, the
fault runs 1803 s; the pool's slots read every 20 s) the spec check was throughput-bound, 532 of
its 576 slot-minutes used, and slots stood idle three ways:
- the flow held one slot for 595 to 786 s while it waited for its second;
- one slot stood free from 00:41 to 00:54 while 26 or more runs queued;
- the dacmm bench's three runs in sequence came last, with at most 3 of 8 slots busy.
In the fault runs, the band-switch fault's model bench at fast had its frequency step fail at
01:29:56 ("not settled within 24 edges"), but the bench read that failure only when its curve run
ended 12.2 minutes later, with 6 to 7 of the 8 slots idle, and then printed no figure.
A development run beside others met the same kind of stall (signoff/pending, pool-narrow-jobs):
two loop benches with EMILC_JOBS=2 and 3 held the head of the queue waiting for a slot they may
take while six slots stood free (2026-12-21).

**Cause.**
- flow/run.py took its two slots with two calls of benches/benchlib.py's `ngspice_slot`, one after
  the other: the first was held while the second waited in the "long" queue behind every long run
  that had come in meanwhile.
- The pool kept slots for the live critical chains (the loop benches) by index: a run of another
  class could take only slots 0 .. total - kept - 1, kept = one a live chain, whether or not the
  chain's own run was in a slot then. A chain's run that had found the top slots busy ran in a
  lower one, and a top slot that came free stood idle while the queue waited.
- The pool served each class strictly first come, first served: a waiter that could not use a
  free slot (its own narrower EMILC_JOBS) blocked every later waiter of its class.
- The dacmm bench's four sessions (the tails' op, the nominal DAC, the ring's LSB, the samples;
  the first two last about a second each) ran one after another in the "normal" class, each
  queued behind the independent sample runs.
- A bench's side jobs ran in ThreadPoolExecutors, whose errors are seen only when the main thread
  asks for the job's result: a side run that failed while the main thread waited on a long run of
  its chain was read at the end of that run.

**Fix.**
- `ngspice_slot(priority, count)` takes `count` slots in one step under the pool's lock, none held
  while it waits, and flow/run.py's `in_slots` takes its two so. A waiter that can't have its
  count keeps the free slots it may use (up to its count), so that later runs do not take them one
  by one before it.
- Chain reservation counts free slots: a run of another class takes its slots only if at least as
  many free slots stay (among those it may use) as there are live chains with no critical run in
  a slot right now (at most CRITICAL_SLOTS); every slot index may serve any class. A held slot's
  file names its holder's process and class, which tells whether a chain's run is in a slot.
- Each waiter gets the free slots that it may use, going down the queue's order; one that may use
  none keeps none, so a later waiter that may use a free slot takes it. Waiters of one kind (class,
  EMILC_JOBS, count) still keep their order, and only the first of each kind decides.
- The dacmm bench's runs are in the "long" class, and its ring-LSB session and its samples run
  beside the DC chain (the tails' op, then the nominal DAC beside the samples); no deck changed.
- benchlib's `BenchPool`, used by every bench in place of ThreadPoolExecutor: in a bench run by
  `bench_main`, an exception that escapes a side job stops every ngspice run of the bench (each is
  registered while it runs), prints the bench's error line and exits 1 at once, with no figure;
  an error of the main thread while side jobs run does the same. Errors that a job catches itself
  (klu_session's sparse rerun, a NOT MEASURED line) keep their meaning.

Tested without ngspice (tests/test_pool.py, tests/test_flow_guard.py, tests/test_failfast.py, with
tests/cases/fake_ngspice/ngspice and tests/cases/failfast_bench.py): two slots taken in one step
with none held while waiting, on the pool and through the flow's `in_slots`; a free top slot taken
by a normal run while a chain's run is in another; a narrow head of the queue passed by a later
waiter; a bench whose side job fails while its main thread waits on a run that never ends ends
within seconds with exit 1, its run's process gone and its slot free; a KLU operating-point failure
caught inside a job still gives the sparse rerun and the figure. The pool tests of the first three
fail on 590ff5f's pool. One bench run: `signoff sim signoff/emilc.toml dacmm --corner tt --out
build/dev/dacmm` on 25c09db (2026-12-22; the ring's LSB on the extracted ring and injector, the DC
deck on the schematic's devices) gave dac_match 0.2967 % and 0 of 100 non-monotonic, as before the
change, in 75 s of wall time (the ring's LSB and the samples side by side) and 2.5 ngspice CPU
minutes. The whole CI was not run again for this change.
