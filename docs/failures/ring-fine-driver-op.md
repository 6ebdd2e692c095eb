# Ring: no operating point with latch level shifters in the fine-bit drivers

Candidates of docs/failures/ring-fine-step-kick.md, none of them in analog/ring.sp; every run
below is `scripts/devsim` on the whole ring deck (benches/blocks/ring_step_tb.sp, or the same
deck with `op` alone), schematic, 2026-12-20.

- What failed: (a) attempt 1 with the source-driven input device's gate at 0.44 of vddh (1.1 V
  at tt): "Transient op failed, timestep too small" at tt (ngspice named a bandgap HBT, the last
  device it tried), also with `.options noopiter` and with `gmin=1e-10`. (b) Attempt 2 (both
  latch inputs gate-driven, the complement from an lv inverter): no operating point at tt; with
  a 198 kohm rppd from each of the two latch nodes to vss it converged at tt and failed at slow
  and fast.
- Cause: with its bit steady the latch node that the input does not pull down is held by the
  latch alone, seven times over; ngspice's gmin and source stepping did not find the way to that
  state. The same decks converged with a `.nodeset` on every latch node (which no bench can be
  asked to carry).
- What converged: attempt 1 with the gate bias at vddh/2 (about 50 mV above vdd, the input
  device barely off and leaking a little) at tt, slow and fast; attempt 1 at 0.44 with a 198 kohm
  rppd from the second latch node to vss at tt (12.6 uA a bit again); attempt 2 with that one
  rppd from the second node only (not both) at fast (slow not recorded).
- Not fixed: no candidate is in the ring. A level shifter for the ring must have a unique
  operating point in every deck at every corner without a `.nodeset`.
