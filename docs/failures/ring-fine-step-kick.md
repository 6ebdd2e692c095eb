# Ring: a fine-code step across a carry kicks the locked phase (not mended yet)

- What failed: on the landed ring (each fine bit's level shifter an hv NMOS under a 198 kohm rppd
  pull-up), a tracking step of the main fine code across a carry kicks the injected ring's phase
  beyond its new settled value. Whole transistor loop at tt, locked at band 4 fine 79: stepped up
  by two codes the phase overshot to -0.28 UI in the first whole period before it settled at
  -0.18 UI; stepped down it first moved 0.035 UI the wrong way. The kick bench's circuit (pulse
  generator, injector and ring with injection on, benches/kick.py) on the landed ring at tt,
  band 4 (`signoff sim signoff/emilc.toml kick --corner tt --out build/kick-tt-before2`,
  schematic, 2026-12-20; 16 periods to lock, 8 a step; per-period phases in UI read from its
  runs' phases.txt with meas/kick.py):
  - fine 63 -> 64 -> 63, reference 193.46 MHz: 63 -> 64 settled shift -0.069 UI, first period
    +0.210 UI the other way (or a slip of -0.79 UI: read once a period the two look the same);
    64 -> 63 shift +0.071 UI, kick 0.001 UI;
  - fine 79 -> 81 -> 79, reference 199.88 MHz: 79 -> 81 shift -0.132 UI, overshoot 0.096 UI
    (the loop's -0.28 against -0.18 UI); 81 -> 79 first 0.211 UI the wrong way, then a move of
    more than half a UI in one period, and still 0.012 UI a period from settled 8 periods on:
    the bench stopped there ("not settled after the step at period 24") and printed no figure.
  So code_kick_ui on the landed ring at tt is at least 0.21 UI (the bound is 0.02). slow and fast
  were not run on the landed ring.
- Cause: a bit that turns off waits for its line node to charge through 198 kohm (up to a
  nanosecond and more), one that turns on is pulled down in tens of picoseconds; across a carry
  the DAC passes through codes far from both ends (63 to 64: up to 127) for that long, and the
  ring runs that much faster meanwhile.
- Size of the problem: a skew of s between the bits that turn on and those that turn off at the
  63/64 carry kicks the phase by about 64 LSB x 0.2 % x s / ring period: 0.02 UI needs s under
  about 50 ps at 3.1 GHz, at every corner and for every bit (bit 6 drives 256 switch gates, bit
  0 four).

## Attempts (schematic; none is in analog/ring.sp)

1. Cross-coupled hv latch as the level shifter (input NMOS 2.5u gate-driven by the bit; the
   other side's NMOS 3u source-driven by the bit, its gate at vddh/2 from an rppd divider with
   290 fF of cap_cmim; latch PMOS 0.9u / 0.6u), three hv inverters to each line, the last two
   scaled with the line's load, trim cap_cmim for the small bits at an estimated 2.3 fF per um
   of gate width; 16 fF of wire (Cw) on each line. The driver alone
   (`scripts/devsim benches/blocks/ring_bitdrv_tb.sp`, that version) gave a skew of 61 ps (tt),
   -8 ps (slow), 67 ps (fast) between a bit turning off and one turning on, and 5.4 to 8.1 uA
   of static current with the divider. In the ring (`scripts/devsim
   benches/blocks/ring_step_tb.sp tt`, 2026-12-20, with that driver in a scratch analog/ring.sp)
   the lines of a bit turning off crossed 94 to 140 ps after those of a bit turning on (63 to
   64: bit 6 on at 873 ps, bits 0..5 off at 1018 to 1100 ps), and bits 0..3 were 25 to 80 ps
   slower than bits 5 and 6 (the trims too large). Kick on a scratch deck of the kick bench's
   circuit at tt (fine 63 -> 64 -> 63, reference 193.46 MHz, through `scripts/devsim`,
   2026-12-20): 0.044 UI overshoot (63 -> 64) and 0.056 UI the wrong way (64 -> 63) against at
   most 0.02; settled shifts -0.076 and +0.066 UI. Not met (the skew above gives 0.057 UI).
2. The same latch with both input NMOS gate-driven: the bit on one side, its complement from an
   lv CMOS inverter (1u / 0.5u, l=0.13u) supplied by vgs = vddh/2 (2 x 99 kohm, 1 pF of
   cap_cmim) on the other; latch NMOS 2.7u / 2.5u, PMOS 0.6u both; trims recomputed at 1.5 fF per
   um of gate width. The driver alone: skew 23 ps at tt, 9 ps at slow, 19 ps at fast (benches/blocks/
   ring_bitdrv_tb.sp as committed, 2026-12-20), but the whole ring deck had no operating point
   (docs/failures/ring-fine-driver-op.md); with a 198 kohm rppd from each latch node to vss it
   converged at tt only, and in the ring at tt (ring_step_tb) a bit turning off then crossed
   116 ps after one turning on (the same for every bit), bit 6 49 ps after bits 0..4 (63 -> 64:
   bit 6 on at 1582 ps, bits 0..5 off at 1649 to 1669 ps; 64 -> 63: bits 0..5 on at 1533 to
   1550 ps, bit 6 off at 1698 ps): some 0.03 and 0.07 UI of kick by the estimate above. Not met,
   and not usable at slow and fast.

What is left to try: a latch whose operating point is unique without a static path (or a
static path that does not slow one edge), the trims set from the ring's own line delays bit by
bit, and the on/off skew measured in the ring at all three corners before the kick bench; or
the bits retimed by one edge of a clock in the ring's own domain.
