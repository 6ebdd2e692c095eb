# Logic: Icarus reads neither a named pattern nor a member of a struct parameter

- What failed: the settings' reset values as a package `localparam cfg_t CfgReset = '{lock_k:
  5'd8, ...}` stopped Icarus 13 with a syntax error; `CfgReset.settle` as a port connection gave
  "Parameter name CfgReset can't have member names" (2026-12-21). Verilator and read_slang read
  both.
- Fix: CfgReset is a concatenation with one field a line (commented with its name), and a bench
  or the planted patch that needs one field copies CfgReset into a `cfg_t` variable first and
  selects the member of the variable.
