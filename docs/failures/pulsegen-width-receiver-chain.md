# pulsegen: a fast timing path with the width from an RC and a receiver chain was 2.5 times too wide

- What failed: the first pulse generator with a three-stage timing path (input inverter, the
  inverter / transmission-gate pair, the output NOR / NAND) took the pulse's end from a second
  path: dr = NAND or NOR of the reference and the latched en, one rppd into one cap_cmim, a small
  receiver inverter, a second inverter and a second pair. With rppd 1 x 14 um and cap_cmim 3 x 3 um
  it gave pp 285 ps wide at tt (window 94..156 ps); with the receiver buffered (rppd 1 x 14 um,
  cap_cmim 3 x 3 um, receiver 1/2 um, buffer 3/6 um) 309 ps at tt, 412 ps at slow and 235 ps at
  fast: a slow-to-fast ratio of 1.75, wider than the window's 1.66 whatever the RC (schematic,
  `scripts/devsim` of a node-timing deck, now benches/blocks/pulsegen_nodes.sp, at each corner, and
  `scripts/devsim benches/blocks/pulsegen_tb.sp tt`, 2026-12-20).
- Cause: of the 309 ps at tt only about 60 ps were the RC (dr to c at vdd/2); the receiver on the
  RC ramp took 84 ps, the buffer 56 ps and the pair 63 ps, all MOS delays that the timing path
  does not have, so the width moved like a chain of gates (slow +33 %, fast -24 %).
- Fix: the width path starts in parallel with the timing path's first inverter i1 (dr = NOR of
  the buffered reference and enlb, lightly loaded, so it is faster than i1 and cancels part of the
  receiver's delay; first on the ref pin itself, see pulsegen-slow-ref-edge-width.md), and its
  receiver and pair are copies of i1 and the timing pair, driving the output gates' other inputs. What remains uncancelled
  is the receiver's extra delay on the RC ramp; the RC is sized with that in the sum (see the
  block's header).
