# Ring: a fine-code step across a carry kicks the locked phase

- What failed: on the landed ring (fine-bit drivers with a 198 kohm rppd pull-up), a tracking
  step of the main fine code across a carry kicked the injected ring's phase far beyond its new
  settled value. Whole transistor loop at tt, locked at band 4 fine 79: stepped up by two codes
  the phase overshot to -0.28 UI in the first whole period before it settled at -0.18 UI; stepped
  down it first moved 0.035 UI the wrong way. The kick bench (benches/kick.py, the pulse
  generator, injector and ring with injection on) on the landed ring at tt: see "Runs" below.
- Cause: each bit's level shifter pulled its line node up through 198 kohm, so a bit that turns
  off took up to a nanosecond while one that turns on took tens of picoseconds; across a carry
  the DAC passed through codes far from both ends (63 to 64: up to 127 for most of a
  nanosecond), and the ring ran that much faster meanwhile.

## Attempts (schematic)

1. Cross-coupled hv latch as the level shifter, the second side's input device source-driven
   by the bit (gate at vddh/2), three inverters to each line, the last two scaled with the
   line's load, trim capacitors for the small bits from estimated gate capacitances. The driver
   alone (benches/blocks/ring_bitdrv_tb.sp) gave a skew of 61 ps (tt), -8 ps (slow), 67 ps
   (fast) between a bit turning off and one turning on. In the ring
   (`scripts/devsim benches/blocks/ring_step_tb.sp tt`, 2026-12-20) the lines of a bit that turns
   off crossed 94 to 140 ps after those of a bit that turns on (63 to 64: bit 6 on at 873 ps,
   bits 0..5 off at 1018 to 1100 ps), and the small bits were up to 80 ps slower than bits 5
   and 6 (their trims too large). Kick at tt on a scratch deck of the kick bench's circuit
   (fine 63 -> 64 -> 63, reference 193.46 MHz, `scripts/devsim` on it, 2026-12-20): 0.044 UI
   (overshoot, 63 -> 64) and 0.056 UI (wrong way, 64 -> 63) against 0.02; shifts -0.076 and
   +0.066 UI. Not met. The kick follows the skew: about 64 LSB x 0.2 % x skew / ring period,
   0.057 UI for 140 ps. In the ring the skew is larger than alone: the six input devices of
   the bits that turn off together pull the shared gate bias down through their gate
   capacitance.
2. Both latch inputs gate-driven: the bit on one side, its complement from an lv CMOS inverter
   supplied by vgs = vddh/2 (1 pF of cap_cmim, a divider of 2 x 99 kohm) on the other; equal
   latch devices (driver alone: skew 23 ps at tt, 9 ps at slow, sizes 2.7u / 2.5u / 0.6u);
   trims recomputed at 1.5 fF per um of hv gate width. The whole ring deck found no operating
   point (ngspice: "Transient op failed, timestep too small", at tt; with a 198 kohm rppd from
   each latch node to vss it converged at tt and still failed at slow and fast). Not usable as
   it stands: see docs/failures/ring-fine-driver-op.md.
