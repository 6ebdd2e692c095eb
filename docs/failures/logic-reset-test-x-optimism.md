# Logic: the first reset test did not catch a flop without reset

- What failed: a copy of `emilc_seq` with the reset of `inj_q` (the `inj_en` flop) removed still
  gave `reset_unknown_outputs = 0` in the first reset test, which drove X and garbage on every
  input, then held `rst_n` low with garbage and checked the outputs (Icarus 13, 2026-12-19).
- Cause: X-optimism of the simulator. In the garbage phase `rst_n` pulsed low now and then, so the
  state register was reset; at the next garbage clock edge with `rst_n` high, `if`/`case` on X
  inputs took their else or default branch and loaded known values, `inj_q` among them. A flop
  that the reset does not reach was therefore known before the real reset, and the test could not
  see it.
- Fix: the test first holds every input X with no edge at all (every flop is X from time 0, as at
  power-up), then asserts `rst_n` with the other inputs still X and checks the outputs; only then
  come the garbage phase, a second reset under garbage, and the running phase. The planted copy
  now gives `reset_unknown_outputs = 1`.
