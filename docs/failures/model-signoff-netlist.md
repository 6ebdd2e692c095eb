# Logic bench: signoff gave no value while the bench named a cell

- What failed: the first trial of the `logic` [[bench]] with `cell = ["ring"]` (a copy of the
  configuration under build/, `signoff sim build/model/emilc_try.toml logic`, 2026-12-19) printed
  its figures, but signoff judged none of them: "the command of bench logic never read
  $SIGNOFF_NETLIST, so its figures are not this circuit's".
- Cause: a command bench with a cell must simulate that cell's netlist; the logic bench simulates
  no analog cell (the RTL around the loop model, and Icarus).
- Fix: the entry names no cell and gives `no_corners` with its reason. The same trial then judged
  logic_bench, logic_calfail and logic_reset.
