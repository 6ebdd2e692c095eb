# Model bench: a refused free-ring reading ended the bench under the DAC-driver slip

**What failed.** With the DAC-driver slip planted (tests/faults/ring_dac_bit6_driver.patch, bit
6's line drivers at one unit) the model bench at slow ended after 671 s without its figures:
`window 7.525e-09 .. 8.775e-09 s: a crossing lies 0.0136 UI off the phase line (at most 0.005 UI):
not settled or a crossing missing` (`signoff sim signoff/emilc.toml model --corner slow` on a
patched copy of a8e15c6, 2026-12-22, extracted ring and injector). A bench that prints no figure
turns no row, so the slip would have counted as not caught.

**Cause.** Item 6 reads the free-running ring's 63 <-> 64 step only for the comparison of the
free and the injected readings (no row reads it), and the main thread caught that reading's
refusal (meas.MeasureError) when it asked for the job's result. Since a bench's side jobs run in
benchlib's BenchPool, an error that escapes a side job ends the bench at once, before the main
thread could catch it. At tt the same slip's refusal had come back as "not made" on the code
before the fail-fast pool (b964871).

**Fix.** The reading's refusal is caught inside its job (model._free_or_error returns the reason);
any other error still escapes and ends the bench. Test:
tests/test_model_carries.py::test_free_reading_refused_inside_its_job_other_errors_raised.
