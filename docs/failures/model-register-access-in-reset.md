# Model: register writes right after the reset release were lost

- What failed: the first `step` run with given codes (`build/model/emilc_model --params
  tests/cases/model_params_tt.txt --scenario step --step-ui 0.25 --band 5 --fine 78`, 2026-12-19)
  stopped with "the controller's manual mode did not set the codes and injection": the codes
  stayed at the sequencer's search start (band 4, fine 64).
- Cause: the harness wrote the MAN registers in the first clk cycles after rst_n rose. The
  controller's clk domain leaves reset two clk edges after the release (its reset synchroniser),
  so those writes met flops still held in reset. A cold start at N other than 16 had the same
  hazard: its NDIV write could be lost and the loop would lock at N = 16 unnoticed.
- Fix: every register access waits 4 clk cycles after the release, and the cold start reads NDIV
  back after writing it (an error if it differs). The step and the cold start at N = 12 then ran
  as intended (same command, and `--scenario coldstart --n 12`: band 2, 2.400 GHz).
