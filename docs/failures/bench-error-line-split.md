# A bench's error line was cut by another thread's progress line

**What failed.** The CI run of 7fc73fe (2026-12-22) failed one own test of 915: the fail-fast
test whose side job fails while the main thread waits on a long run
(`tests/test_failfast.py`). The bench ended at once with exit 1, as it must, but its stderr held
`failfast: side run failed* ngspice run ended: long, exit -9, CPU 0.0 s, 0 s in its slot` and then
an empty line, so the error's line was not found whole. The same test had passed in every
development run and in the CI rehearsal of 2362894.

**Cause.** `_say_failed` in `benches/benchlib.py` printed the error with `print()`, which writes
the text and its newline in two writes. The main thread, whose ngspice run the failing side job had
just stopped, wrote its run's "ended" progress line between them. Under signoff a bench's stderr
goes to its run folder's `command.log`, which signoff and `scripts/watch` read a line at a time, so
a cut error line is a lost reason.

**Fix.** `_say_failed` builds its whole text (solver notes, a traceback where the error is not a
bench or measurement error, the error's line) and writes it once, under the lock that the progress
lines take. A test runs it 2000 times in a child process whose stderr is a pipe, beside three
threads that write progress lines without pause, and asks for 2000 whole error lines; with the
old `print()` that test fails at once (run on this machine, 2026-12-22).
