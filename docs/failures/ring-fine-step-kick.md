# Ring: a fine-code step across a carry kicks the locked phase (attempts 3 and 4 switch the bits together but lose the ring deck's operating point; not in the ring)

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

## Attempts (schematic; none of them is in analog/ring.sp)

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

   Its operating point, though, is not sure (docs/failures/ring-fine-driver-chain-op.md): at
   slow, ngspice found it in 5 of 10 ring decks started from scratch (benches/blocks/ring_op_tb.sp
   at five codes, each with the sparse solver and with KLU; at tt in 7 of 10) and, with the
   sparse solver, kept it through only 2 of 8 codes in one session at slow, where the present
   ring finds every one; tune and the kick bench at tt ran on the side of that edge that
   converges.

4. Attempt 3 at less simulation cost: its 12 dummy hv NMOS (one a line, m = 0.65 x (256 - 4 x
   2^j)) replaced by square cap_cmim of the same charge, everything else as at deac717. A
   grounded dummy gate (w=0.5u l=0.45u) takes 1.151 fF per volt over 0..vddh at tt (1.099 at
   slow, 1.212 at fast), so a missing steering gate is 0.65 x 1.151 = 0.748 fF; the caps are
   0.748 fF x (256 - 4 x 2^j) plus 15 fF on bits 0..3 and 3.6 fF on bits 4 and 5 (sides 11.591,
   11.505, 11.331, 10.975, 9.850, 8.082 um at 1.5 fF/um2 and 40 aF/um of edge). The trims: with
   the charge alone the largest skews were 42 ps (fast, 81 -> 79) and 41 ps (fast, 64 -> 63),
   and -35 ps (slow, 79 -> 81); bits 0..3 about 12 ps later and bits 4, 5 about 3 ps later
   balance them. Linear caps track the corners the other way from gates (cap_cmim +10 % at slow,
   -10 % at fast; the dummy gate -4.5 % and +5 %). Skew in the ring (`scripts/devsim
   benches/blocks/ring_step_tb.sp tt|slow|fast`, 2026-12-20; latest off-crossing minus earliest
   on-crossing, 63 -> 64, 64 -> 63, 79 -> 81, 81 -> 79): tt +19, +27, +4, +13 ps; slow +10, +22,
   -25, -15 ps; fast +31, +39, +28, +35 ps: within 39 ps at every corner (attempt 3: 46).
   Each ring ran as analog/ring.sp of a scratch copy of the project. Crossings (ps after the
   step's start; bits 0..5 at 63 <-> 64, bits 1..3 at 79 <-> 81): tt 63 -> 64 off 915 915 914
   913 904 899, on 897; 64 -> 63 on 932 932 931 930 917 912, off 938; 79 -> 81 off 921 920 919,
   on 917; 81 -> 79 on 932 931 930, off 943; in the same order, slow 1252 1251 1250 1247 1231
   1220 / 1242; 1316 1315 1314 1310 1288 1274 / 1296; 1263 1261 1259 / 1288; 1315 1313 1310 /
   1295; fast 748 748 748 747 742 741 / 717; 730 730 730 730 723 722 / 760; 751 750 750 / 722;
   730 730 730 / 765. Kit devices: 353 a ring as attempt 3 (296 now), but 238 hv MOS where
   attempt 3 has 250 (202 now). Cost, benches/blocks/ring_tb.sp at tt (three transients of 5.2
   ns) with the three rings side by side, four rounds (2026-12-20, 10:53 to 11:05 UTC, the
   machine busy with other runs; user CPU seconds of the devsim run, /usr/bin/time; the third
   round's deck printed ngspice's rusage as well): present ring 39.0, 44.6, 40.9, 39.9 (mean
   41.1); attempt 3 55.9, 61.7, 60.2, 51.4 (mean 57.3, +39 %); attempt 4 39.8, 58.0, 43.6, 45.8
   (mean 46.8, +14 %). It loses the operating point as attempt 3 does, and more often (ring_op_tb
   at slow: 2 of 10 found; at tt and fast 9 of 10; the eight-code session at slow: 6 of 8 lost
   with the sparse solver, 8 of 8 with KLU). Bench tune at slow (`signoff sim
   signoff/emilc.toml tune --corner slow --out build/tune-slow`) found no operating point for the
   first transient of band 0 and of band 1 and was stopped; the kick bench at slow (`signoff sim
   build/kick/emilc_kick.toml kick --corner slow`, on the configuration `make kick` writes) none
   for its free-running run at band 5 fine 63 and printed no figure; the kick bench at tt and
   fast and bench tune at tt and fast were not run on it. Not met: not usable in the ring.

Not in the ring: the present drivers stay in analog/ring.sp, and the kick bench stays outside the
sign-off (signoff/pending, code-kick). Attempt 3 would also add 57 devices to each ring (296 to
353), and every deck that holds a ring (tune, match, model, loop, lockrange, jitter) would run
some 14 to 20 % longer (ring_tb at tt: +39 %, attempt 4 +14 %, above).

What is left: a driver whose ring decks keep their operating point at every corner (no more than
two strong inverters after the level shifter; docs/failures/ring-fine-driver-chain-op.md) with
the on/off skew of attempt 4 (within about 40 ps at tt, slow and fast). The nearest so far,
attempt 4 with a resistive divider for the pull-ups' bias and its second inverter at 2.4u /
0.9u, has that skew but still lost one of ring_op_tb's ten decks at slow and one at tt (that
note). Then the kick bench at
the three corners (`make kick KICK_CORNERS="tt slow fast"`), bench tune at the three corners,
the benches downstream of the ring (model, loop) and the skew at 0 C and 105 C (ring_step_tb runs
the corners' own temperatures only). The slow-to-fast spread of the skew follows the input
NMOS's 1.2 V gate drive (vdd 1.14 V at slow): a wider input NMOS or a lower dummy ratio shifts
slow and fast in the same direction, so the corners can be centred only within the spread of
about 75 ps that the driver alone shows.
