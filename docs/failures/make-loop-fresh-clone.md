# make loop on a fresh clone: no extraction of the drawn blocks

**What failed.** `make loop`, tried on a clean clone of 590ff5f as a new user would (2026-12-22),
stopped within seconds: every row "not measured: ... there is no file
build/extracted/ring.merged.spice".

**Cause.** signoff/emilc.toml's [[cell]] entries name the drawn ring's and injector's merged
extractions under build/extracted/, which only `make layout` writes, and only `make test` (through
`make signoff`) made it first. The targets that run a bench depended on `setup` alone.

**Fix.** Every Makefile target that runs a bench of signoff/emilc.toml (loop, tune, loops,
mismatch, model-cases, model-carries) depends on `setup` and `layout` (BENCH_NEEDS); `layout` is
remade each time (about a minute), so a bench never simulates an extraction older than the
layout scripts. tests/test_make_needs.py runs `make -n TARGET` on a copy of the tracked files
without build/ and checks that the install, both layout scripts, the extraction and the merge
come before the bench's line (and that a Makefile without the layout prerequisite fails it).
