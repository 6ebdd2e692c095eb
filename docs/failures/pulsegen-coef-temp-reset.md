# pulsegen: the temperature runs of the coefficient deck ran at 27 C

- What failed: benches/blocks/pulsegen_coef.sp gave the 0 C and 105 C runs exactly the figures of
  the 27 C run (schematic, `scripts/devsim benches/blocks/pulsegen_coef.sp tt`, 2026-12-19).
- Cause: `option temp = ...` was set before `reset`; reset loads the circuit again with the
  header's `.temp 27`, which overrides it.
- Fix: the deck sets the temperature after `reset`; ngspice's "Doing analysis at TEMP = ..." lines
  in the run log show 27, 27, 27, 0 and 105 C for the five runs.
