# Ring: no operating point with the latch level shifters' gate bias at 0.44 of vddh

- What failed: the first fine-bit drivers with a cross-coupled input latch (analog/ring.sp, the
  source-driven input device's gate vgs from an rppd divider of 0.44, 1.1 V at tt) left the whole
  ring deck without an operating point: `scripts/devsim benches/blocks/ring_step_tb.sp tt`
  (schematic, 2026-12-20) stopped with "Transient op failed, timestep too small" (ngspice named a
  bandgap HBT, the last device it tried), and so did the same deck with `op` alone, with
  `.options noopiter` and with `gmin=1e-10`.
- Cause: with its input at vdd the bit's second latch node is held only by the latch itself (the
  source-driven NMOS is off by 0.1 V), so the deck has a latch whose state only the other side
  sets, seven times over; ngspice's gmin and source stepping did not find the way to it. The same
  deck converged with a `.nodeset` on every latch node, with a 198 kohm rppd from each such node
  to vss (12.6 uA a bit again), and with the divider at one half (vgs = vddh/2, about 50 mV above
  vdd at every corner), where the input device is barely off and leaks a little.
- Fix: vgs = vddh/2 (two equal rppd). No bench may need a `.nodeset` for the ring.
