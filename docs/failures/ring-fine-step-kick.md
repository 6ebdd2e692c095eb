# Ring: a fine-code step across a carry kicks the locked phase (attempt 3 meets the bound at tt; not yet in the ring, the kick bench not run at slow and fast)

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

## Attempts (schematic; attempts 1 and 2 are not in analog/ring.sp, attempt 3 is)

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

3. No latch: each bit's node fjs is pulled down by an hv NMOS (w=11u, gate at the bit's 1.2 V)
   and pulled up by an hv PMOS (w=4u), a 2:1 mirror of one shared diode-connected hv PMOS on 198
   kohm of rppd (decoupled by 1 pF of cap_cmim); the PMOS's gate returns to that bias through
   about 31 kohm of rppd and is kicked by the bit's own edge through 40 fF of cap_cmim (about 0.9
   V down when the bit falls: a strong pull-up while the edge lasts; up when it rises: the PMOS
   off while the NMOS pulls down). No feedback loop, so one operating point. Then hv inverters
   1u, 5.5u, 24u to fjp and 24u to fjn (PMOS:NMOS 2:1), the same driver for every bit, and on
   every line its steering gates, 16 fF of Cw and dummy hv NMOS gates (drain, source, body on
   vss) so that all lines carry the same load. The driver alone
   (`scripts/devsim benches/blocks/ring_bitcap_tb.sp tt|slow|fast`, 2026-12-20, 370 fF a line):
   off-crossing minus on-crossing +7 / -23 / +37 ps; without the bias decoupling cap, +75 ps at
   tt (the kick reached the shared bias). In the ring (`scripts/devsim
   benches/blocks/ring_step_tb.sp`, 2026-12-20), with 1.0 x (256 - 4 x 2^j) dummies bit 0
   crossed 73 ps after bit 6 at tt, with 0.8 x 35 ps: a steering gate, whose source follows it,
   loads its line less than a grounded dummy; with 0.65 x, the latest off-crossing minus the
   earliest on-crossing over the steps 63 -> 64, 64 -> 63, 79 -> 81, 81 -> 79 was +7, +32, -3,
   +24 ps at tt, -40, +46, -34, +14 ps at slow, +37, +32, +24, +39 ps at fast. The ring deck's
   operating point converged at all three corners without a `.nodeset`. Bench tune at tt
   (`signoff sim signoff/emilc.toml tune --corner tt --out build/tune-tt`, 2026-12-20): fmin
   1.8184 GHz, fmax 4.7120 GHz, overlap 64.69 %, monotonic at every code run, steps 0.193 to
   0.226 %: the rows hold. This driver was analog/ring.sp at commit deac717 (its history is kept). Kick bench at tt (`make kick KICK_CORNERS=tt`, the
   bench on a copy of the configuration, band 4, 2026-12-20, schematic, 29.4 ngspice CPU
   minutes): code_kick_ui 0.0000 UI (at most 0.02): every step moved the phase the right way
   and without overshoot, 63 -> 64 settled shift -0.0736 UI, 64 -> 63 +0.0662, 79 -> 81
   -0.1299, 81 -> 79 +0.1203 UI (references 193.4585 and 199.8821 MHz). Met at tt; the kick
   bench was not run at slow and fast, where the skews above are larger (46 ps at slow, 39 ps
   at fast, against 32 ps at tt: some 0.018 and 0.015 UI by the rule above).

Not in the ring yet. The driver adds 57 devices to each ring (296 to 353 instances), and every
deck that holds a ring (tune, match, model, loop, lockrange, jitter) would run some 14 to 20 %
longer; the sign-off of the present blocks was estimated at about 105 minutes without it, near
the CI's limit of 120 (README, CI time), so analog/ring.sp keeps the earlier drivers until the CI
has room, and the kick bench stays outside the sign-off (signoff/pending, code-kick).

What is left: the driver into analog/ring.sp (from deac717) once the CI has room; the kick bench at slow and fast (`make kick KICK_CORNERS="slow fast"`); bench
tune at slow and fast, and the benches downstream of the ring (model, loop), on the new drivers;
the on/off skew at 0 C and 105 C (ring_step_tb runs the corners' own temperatures only). If slow
needs margin, its skew follows the input NMOS's 1.2 V gate drive (vdd 1.08 V at slow): a wider
input NMOS or a lower dummy ratio shifts slow and fast in the same direction, so the two corners
can be centred only within the spread of about 75 ps that the driver alone shows.
