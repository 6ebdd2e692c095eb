# pulsegen: the pulse shrank to nothing on slow reference edges

- What failed: with the timing path's input inverter i1 and the width path's NOR dr both on the
  ref pin, pp's width at slow fell from 150.5 ps (40 ps reference edges, 10-90 %) to 95.4 ps at
  0.5 ns edges and 29.1 ps at 1.0 ns; at fast from 101.6 to 55.5 and 17.5 ps (schematic,
  `scripts/devsim benches/blocks/pulsegen_edge.sp CORNER`, slow, fast and ff_wcs, 2026-12-20).
  The specification's reference has edges up to 1.5 ns.
- Cause: on a slow input the heavily loaded i1 (it drives the timing pair and the NOR's input
  through the transmission gate) makes a slow edge at refi and lags the lightly loaded dr: at tt
  with 1.0 ns edges i1 took 215 ps and dr 167 ps from ref at vdd/2, and refi's slow edge added
  about 60 ps more in the pair and the NOR, all on the pulse's leading edge only (the width path
  runs through its own RC ramp, whose shape does not depend on ref's edge); the width lost about
  110 ps (schematic, `scripts/devsim` of benches/blocks/pulsegen_nodes.sp with tedge = 1.25 ns,
  tt, 2026-12-20).
- Fix: ref first passes two inverters (i0 3/6 um, i0b 6/12 um) whose output r1 has a sharp edge
  whatever ref's edge is; i1 and dr both take r1. With 1.0 ns edges the width now moves by 4 ps
  at tt and slow (125.6 to 121.7 ps, 144.0 to 140.5 ps; `pulsegen_edge.sp`, 2026-12-20). The
  timing path grows from three to five stages: ref to pp 238 ps at slow, against 154 ps, and the
  drift at slow from 5.5 to 11.0 ps, inside the 12 ps row (`pulsegen_coef.sp slow`, 2026-12-20).
  A first try with i0 1/2 um and i0b 2.5/5 um took 181 ps from ref to refi at slow (126 ps with
  the final sizes; scratch runs of `pulsegen_nodes.sp`).
