# Logic: the Yosys latch check missed an incomplete always_comb

- What failed: the first synthesis check (`read_slang`, `synth`, then a select for `$dlatch` and
  `$_DLATCH_*` cells) passed a copy of `emilc_regs` planted with a read-mux branch that assigned
  nothing, which is a latch in the RTL (2026-12-19, a scratch copy under build/).
- Cause: read_slang does not make a `$dlatch` of a variable that an `always_comb` leaves
  unassigned on some path; it makes a combinational loop (the variable feeds itself through its
  mux). Yosys only prints "found logic loop" warnings, and ABC later breaks the loop.
- Fix: `rtl/synth.tcl` runs `check -assert` after `synth` (fails on any logic loop, undriven or
  multiply driven net) and again on the mapped netlist, with the Liberty cells read as blackboxes
  so that their pins have directions; `make synth` also fails on any Yosys, slang or ABC warning
  but ABC's note that a network it was given is combinational. The planted copy now fails with
  "Found 8 problems in 'check -assert'"; Verilator's -Wall lint reports it as LATCH too.
