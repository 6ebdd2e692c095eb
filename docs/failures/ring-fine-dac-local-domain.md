# Ring: the fine DAC switched in a 1.2 V domain inside the ring (what was weighed and what failed on the way)

The fine DAC of the landed ring (61ce66c) kicked the injected ring's phase by at least 0.21 UI at
63 -> 64 and 81 -> 79 (tt, schematic; docs/failures/ring-fine-step-kick.md): each bit's level
shifter pulled its line up through 198 kohm. Its unit sink (hv NMOS w=0.85u l=1u, 1.6 uA) had a
current sigma of about 8 %. This note records the attempts at a DAC whose bits switch together
and whose units match; every run is schematic (ngspice, the kit's models), 2026-12-21, each
through `scripts/devsim` (the pool) unless a bench command is named.

## 1. Unit sink size (kept)
DC operating point of 100 copies of a unit under a 10-unit diode at 1.63 uA a unit, drain at
0.4 V, the kit's mismatch sections (mos_tt_mismatch, seed 7; scratch deck): current sigma hv
w=0.85u l=1u 7.97 %, hv w=3.4u l=4u 1.72 %, lv w=0.85u l=1u 6.53 %, lv w=1.7u l=2u 3.56 %, lv
w=0.6u l=2.4u 2.97 %. hv w=3.4u l=4u (16 times the gate area at the same W/L) is the unit: at
the 63/64 carry the step's sigma over four stages is about 1.72 % x sqrt(127 / 4) = 0.10 LSB, so
mean + 3 sigma stays under 0.3 % with a 0.227 % mean step (estimate from the unit's sigma, not a
mismatch run of the ring). Its current falls 1.2 % from a drain at 0.5 V to 0.3 V, 3.5 % to
0.2 V and 8 % to 0.15 V (same deck, tt): the unit needs its drain at 0.3 V or more.

## 2. The direction weighed first, not taken: one line a bit, the other gate on a fixed vr
Each pair with one gate on the bit's own pin line (0 / vdd) and the other on a fixed vr needs
(a) vr near vdd / 2, since a line's rising and falling edges cross a level x * vdd at times that
differ by about e (2x - 1) + tau ln(x / (1 - x)) (ramp e = 50 ps, line RC tau), and (b) the
unit's drain (vr - Vgs of the steering device) at 0.3 V or more while the bit is 0. Steering
Vgs at 1.6 uA (diode-connected, scratch deck): lv l=0.13u 0.44 to 0.52 V (w=1u to 0.15u, tt),
0.45 to 0.56 V at slow, 0.40 to 0.47 V at fast; hv l=0.45u 0.64 to 0.78 V (w=2u to 0.3u, tt),
0.67 to 0.83 V at slow. So (b) needs vr at 0.75 to 0.85 V with lv and over 1 V with hv, while
(a) needs 0.57 to 0.66 V (vdd 1.14 to 1.32 V): at vr = 0.82 V and vdd 1.14 V, x = 0.72, and a
bit-6 line of 256 gates (tau about 100 ps with the bench's 1 kohm) skews by some 100 ps; at vr
= 0.61 V the unit's drain sits at 0.1 to 0.17 V, where a switch's Vt mismatch (about 20 mV)
moves the unit's current by about 2 %. Neither meets both. (Estimates from those operating
points; the direction was not built.)

## 3. What was built: lv CMOS drivers on a local rail, complementary lines
A local rail vdl of about 1.2 V (an hv NMOS follower of a replica whose gate is set by 16.3 uA,
a copy of the tails' reference, into rppd: a bandgap voltage over an rppd ratio), lv
inverters on vdl from each pin to fjp = fj and fjn = not fj (0 / vdl); the steering pair is hv
(gates 0 / vdl, drains on the tails as before), so the conducting gate is at vdl in either
state and the unit's drain sits at vdl - Vgs (0.36 V at tt, op) in both states.

- 3a. Rail decoupled by 2.8 pF of cap_cmim, follower hv w=8u l=0.45u at 21.7 uA, steering
  w=0.5u, every inner node loaded up to bit 6's by lv gate dummies: at 63 -> 64 the rail fell
  from 1.09 to 0.85 V and was still at 0.90 V 1.9 ns later, the units' drains fell from 0.31 to
  0.14 V, and the line crossings (benches/blocks/ring_step_tb.sp, tt) came 250 to 510 ps after
  the step, bit 6 turning off 170 ps after bits 0..5 turned on at 64 -> 63. Cause: the charge
  of one step (about 0.67 pC: the rising lines and the inner-node dummies) against a small
  decoupling and a follower that sources little more than its bias (strong inversion: about
  0.24 mA at a 0.24 V droop).
- 3b. The same with the follower's replica and rppd trimmed (vdl 1.27 V), w=40u, steering
  w=0.3u: the droop was the same (0.24 V), so the inner-node dummies, not the steering gates,
  held most of the charge.
- 3c (kept): no inner-node dummies; every inverter of bit j k_j times a unit (k = 1, 1, 1, 1, 2,
  4, 8), cap_cmim line loads on bits 0..2 up to bit 3's, cap_cmim on the pins of bits 0..5 up to
  bit 6's input; follower hv w=10u l=0.45u m=12 at 32 uA, 9.6 pF on vdl, 0.94 pF on its gate.
  The rail drops 45 mV at a 63 -> 64 step (1.20 -> 1.155 V, tt) and recovers over some ns; the
  units' drains dip to 0.24 V during the crossing. With pin loads of 18.4 fF (bits 0..3) bits
  0..3 crossed their pin threshold 8 ps after bit 6 and their lines up to 19 ps after bit 6's
  (63 -> 64, tt); with the pin loads halved in charge (sides 2.46u, 2.46u, 2.46u, 2.46u, 2.28u,
  1.86u) every pin crossed at 35 ps (tt).

Skews of 3c, `scripts/devsim benches/blocks/ring_step_tb.sp tt|slow|fast` (latest off-crossing
minus earliest on-crossing, ps; steps 63 -> 64, 64 -> 63, 79 -> 81, 81 -> 79):
tt +5, +6, +10, +7; slow +9, -0 (bits 0..5 on 232 to 244 ps, bit 6 off 232), +14, +2; fast +2,
+11, +6, +10. Operating points with no .nodeset: benches/blocks/ring_op_tb.sp at band/fine 0/0,
4/63, 5/86, 3/60, 7/127 with the sparse solver and with KLU, 30 of 30 decks found (tt, slow,
fast); benches/blocks/ring_session_tb.sp (eight codes in one session, sparse) 8 of 8 at each
corner.

## 4. The rail's droop kicked the phase (3c as it was), fixed by an lv gate decoupling
- What failed: the kick bench at tt (`make kick KICK_CORNERS=tt KICK_FLAGS=--schematic`, band 6,
  free ring 4.358 GHz at fine 64, reference 272.37 MHz) gave code_kick_ui 0.0172 UI (at most
  0.02): 63 -> 64 overshoot 0.0172, 64 -> 63 0.0135 UI the wrong way, 56 <-> 55 0.0019 and 0;
  both 7-bit steps moved the phase the way of a faster ring first. The free ring at a step
  (scratch copy of ring_step_tb writing v(op) - v(on), tt, period by period): one period 10 ps
  short, then longer ones, and 3.5 ps (63 -> 64) and 6.5 ps (64 -> 63) of time left beyond the
  settled shift 2 ns later, where one LSB moves a period by 0.54 ps.
- Cause: the 9.6 pF rail dropped 45 mV at the step and recovered over some ns (the follower at
  32 uA: gm about 1 mS); every unit's drain ukj follows its conducting gate, i.e. vdl, so the
  drains of all units (some 0.5 pF a stage) sagged and recharged over those ns, and the tails
  gave the difference. With the rail held by an ideal source (diagnosis only) 1.5 ps and 0.2 ps
  were left; with the follower at five times the current (163 uA, m=60) still 3.9 and 6.0 ps
  (its recovery is set by the decoupling over its gm, and the first ns counts).
- Fix: some 36 pF on vdl from one lv NMOS gate (w=10u l=2u m=150, 3000 um2, less area than the
  9.6 pF of cap_cmim it replaces): the rail drops 12 mV and 0.3 / 1.6 ps are left (the same
  scratch deck, tt).
- Fault check (tests/faults/ring_dac_bit6_driver.patch, on 3c as it was, kick bench at tt, same
  command in a scratch copy of the project with the patch applied): code_kick_ui 0.1648 UI, at
  64 -> 63 (the wrong way); 63 -> 64 0.0028; 56 <-> 55 0.0018 and 0.
- Skews with the lv gate decoupling (ring_step_tb; latest off minus earliest on, and earliest off
  minus latest on, ps; 63 -> 64, 64 -> 63, 79 -> 81, 81 -> 79): tt +5/+3, +2/-1, +5/+4, +4/+3;
  slow +8/-1, -4/-15, +5/+1, -4/-6; fast +2/-2, +8/+4, +4/+1, +8/+5. With the 9.6 pF decoupling
  the cross corners gave ss/bcs +7, +8, +16, +15 and ff/wcs +4, +3, +7, +5 (latest off minus
  earliest on); the cross corners were not rerun with the lv gate.

## 5. Kick bench with the lv gate decoupling (schematic, `signoff sim build/kick/emilc_kick.toml
kick --corner C --schematic --out build/kick/C`, the configuration `make kick` writes)
- tt, band 6: code_kick_ui 0.0021 UI (64 -> 63 0.0006, 63 -> 64 0.0001, 56 -> 55 0.0021, 55 -> 56
  0); fast, band 4: 0.0032 UI (80/79, 64/63, 56/55 both ways); slow, band 7: 0.0029 UI (92/91,
  88/87, 64/63 both ways). Every bound of 0.02 met; the 0.0172 UI of the 9.6 pF rail is gone.
- Not run: the kick at 0 C and 105 C, with mismatch, and on the extracted ring (not drawn yet).

## 6. Open: the fine range grew with this DAC
- Bench tune at tt (`signoff sim signoff/emilc.toml tune --corner tt --schematic --out
  build/tune-tt`): every row met (fmin 1.9944 GHz, fmax 5.4885 GHz, overlap 57.3 %, band step
  10.84 %, largest fine step 0.262 % at band 0 fine 31 -> 32), but the ring runs 10 to 16 %
  faster than with the DAC of 61ce66c and its fine range is 28.1 to 37.2 % (31.0 % at band 0
  before): the u nodes no longer load the tails.
- At slow, band 0 (its transients of the same bench at --corner slow, read by a scratch script
  as the bench reads them; the run did not finish in the session): a fine range of 43.7 %, 31 ->
  32 0.289 % and 63 -> 64 0.254 % (band 1: 43.1 %, 63 -> 64 0.271 %), against 0.3 %. The full sweep (make tune) and mismatch will
  likely find steps over 0.3 % near fine 0 of band 0 at slow. What would fix it, not done: a
  unit some 10 % smaller (mdr m=11 in place of 10), checked against the least overlap (57.3 % at
  tt, bands 5/6), on the drawn ring once it is redrawn.

## On the drawn ring, extracted (attempt 1 of the drawn DAC)

- What failed: the kick bench in the CI rehearsal of 50d886f (`bash .ci/run` on a clean clone,
  2026-12-21; extracted ring and injector, the drawn ring with vdl on the NMOS gate) gave
  code_kick_ui 0.0479 UI at tt and 0.0294 UI at fast, both at 63 -> 64 (an overshoot: the phase
  went past its settled shift the way a ring that slowed during the step goes), against at most
  0.02 UI; every other step at those corners kicked at most 0.0083 UI (64 -> 63 0.0083 at tt,
  80 <-> 79 and 56 <-> 55 at most 0.0057 at fast).
- Cause (from the extraction, not yet shown by a run): on the drawn ring every bit line carries
  about 150 fF of wire whatever its gate count, bit 6's 240 to 247 fF and the others' 154 to 183 fF
  (layout/netcap.py on that layout). The line loads of bits 0..2 and the pin loads were sized on
  the schematic, where the lines carried gates alone, so on the drawn ring bit 6's lines cross
  later than the others': at 63 -> 64 bits 0..5 leave the main tails before bit 6 arrives and
  the DAC passes near code 0 for that skew.
- Fix, not made: trim the line loads on the extraction (bit 6's driver stronger, or the other
  lines loaded to bit 6's wire), then ring_step_tb on the extracted ring and the kick bench at the
  three corners.
