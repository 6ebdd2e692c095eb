# Logic: the reset test saw only the outputs, not a flop left out of the reset

- What failed: with the reset line of the sequencer's state register (`state_q`), its start-up
  wait counter (`wait_q`) or lock detection's window count (`tries_q`) removed, the Icarus reset
  test still printed `reset_unknown_outputs = 0` and `reset_wrong_values = 0` (Icarus 13,
  2026-12-21, the patches `tests/faults/logic_{state,wait,tries}_no_reset.patch`).
- Cause: the test checked the 33 output bits only. Every output is a flop that the reset does
  reach, and the state that was left out does not reach an output before it is loaded: `case
  (state_q)` on X takes its default branch in Icarus (state StIdle at the first clock edge),
  StIdle loads `wait_q` before StWait reads it, and injection's start clears `tries_q`.
- Fix: the test also checks every flop of the design by hierarchical name, at every check in
  reset and while running: `tests/rtl/reset_flops.py` lists them from the RTL (each variable
  that an `always_ff` block assigns, 130 now; it refuses a `_q` variable that no `always_ff`
  assigns), and the test prints `* reset_unknown_flops = K` with each unknown flop named; the
  script and the logic bench fail on K > 0. Each of the three patches now gives K = 1 with the
  flop named, while the outputs' check still gives 0 and 0 (`tests/rtl/run_fault_cases.sh`).
