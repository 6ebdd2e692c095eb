# Logic: the reset test checked only for unknowns, and never failed

- What failed: `tests/rtl/reset_tb.sv` counted unknown output bits only: an output reset to a
  known wrong value (for example `inj_en` = 1) passed, and `make reset-test` exited 0 whatever
  it found (the caller had to judge the figure); `tests/rtl/freq_cnt_tb.sv` waited on `done`
  with no time-out.
- Cause: the test was written for the X-propagation fault (docs/failures/
  logic-reset-test-x-optimism.md) and its script for the logic bench, which reads the figure.
- Fix: in reset every output is also checked against its reset value (reg_rdata 0, cm = cr = 4,
  fm = fr = 64, inj_en, locked, lol, cal_fail, ready 0), printed as `* reset_wrong_values = M`;
  `tests/rtl/run_reset_test.sh` exits 1 when either count is not 0 (still printing both), so
  `make reset-test` and `make rtl-test` fail, and benches/logic.py counts the wrong values into
  `failures`. A copy of the RTL with `inj_q` reset to 1 gave `reset_wrong_values = 1`; the fault
  tests/faults/logic_rdata_no_reset.patch gives `reset_unknown_outputs = 8`, exit 1 (2026-12-20).
  The RTL of commit 3f4bd4c passes the new check (its reset values were right). Every wait on an
  event in the benches is now bounded by a count of clk cycles.
