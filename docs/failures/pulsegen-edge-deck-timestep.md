# pulsegen: the edge-rate deck stopped at a 2 ps step

- What failed: benches/blocks/pulsegen_edge.sp with a 2 ps maximum step stopped in two of its
  five runs (0.5 and 1.5 ns reference edges), the first with "Timestep too small; time = 6e-09
  ... trouble with node vdv#branch" (the ref/2 divider's supply source) at the start of a
  reference edge (schematic, `scripts/devsim benches/blocks/pulsegen_edge.sp tt`, 2026-12-19).
- Cause: not found; the same circuit runs at a 1 ps step.
- Fix: the deck uses a 1 ps maximum step, like pulsegen_tb.sp; devsim fails the run when any
  measurement of a step fails, so a stopped step cannot pass unseen.
