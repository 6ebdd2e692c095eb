# Layout: two `make layout` at once broke each other in the shared temp directory

**What failed.** In the CI run of 61ce66c (2026-12-21) the fault ring_band6_decoder_step failed to
build: its copy's `make layout` stopped with FileNotFoundError in the kit's sg13g2_pycell_lib,
while another fault copy ran `make layout` at the same time.

**Cause.** The kit's KLayout PCell library writes each preprocessed PCell module into the temp
directory under a fixed name (`tempfile.gettempdir()/NAME_code_pre.py`, e.g. bondpad_code_pre.py),
imports it and removes it. signoff runs every fault's build with TMPDIR=/tmp, so two layout runs
at once write, read and remove the same files. Reproduced with four clones of 7cc673d, each
`TMPDIR=/tmp make layout-ring layout-injector`, four at once, three rounds (2026-12-21): 3 of 12
builds failed with `FileNotFoundError: ... '/tmp/bondpad_code_pre.py'`.

**Fix.** The Makefile's klayout_run: each KLayout script runs with TMPDIR, TEMP and TMP set to a
fresh folder under the copy's own build/tmp/, removed when the script ends, pass or fail. The same
test on four clones of de36840, eight rounds: 0 of 32 builds failed, build/tmp/ empty after; strace
of `make layout-injector` shows the *_pre.py files written and removed inside the run's own
folder (build/tmp/layout-injector.XXXXXX/); two clones of de36840 running the whole `make layout`
(both scripts and both extractions) at once both passed.
