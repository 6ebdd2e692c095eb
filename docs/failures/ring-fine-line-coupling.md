# Ring: the fine DAC's lines on the drawn ring crossed apart (coupling between lines), attempt 2 of the drawn DAC

Attempt 1 of the drawn DAC (the kick on the CI rehearsal of 50d886f, 0.0479 UI at tt, 0.0862 at
slow, 0.0294 at fast, all at 63 -> 64) is in docs/failures/ring-fine-dac-local-domain.md, "On the
drawn ring, extracted". This note is attempt 2: the lines measured on the extraction, the cause,
and the fix. Every run is of the drawn ring's extraction (`make layout`: Magic, capacitance only,
parallel fingers merged by layout/merge_parallel.py), ngspice with the kit's models, 2026-12-21,
unless a run says schematic.

## What was measured first (the layout of dca600a)
- Line capacitance (layout/netcap.py on build/extracted/ring.spice: every capacitor on the net,
  couplings included), fF, p / n: bit 0 156.8 / 154.1, bit 1 179.9 / 176.7, bit 2 179.7 / 175.8,
  bit 3 180.5 / 176.4, bit 4 175.1 / 167.8, bit 5 183.1 / 180.0, bit 6 246.8 / 239.3. Of that,
  coupling to the next bit's line: f0p-f1p 74.6, f1p-f2p 73.0, f2p-f3p 71.4, f3p-f4p 69.9, f4p-f5p
  45.4, f5p-f6p 42.0 (the n lines the same within 3 fF), f6p-f0n 41.7, f6n-bt0 33.8, and f0p to the
  DAC's reference gate gd 46.1. The lines lay 0.7 um apart (0.4 um of space) on Metal4 over the
  strip's whole height (about 420 um) and 0.42 um apart on the Metal2 bus from the drivers.
- Crossings of fjp and fjn (`scripts/devsim benches/blocks/ring_step_x_tb.sp CORNER`, new: the
  step deck ring_step_tb.sp on the extraction; ps after the step's start; bits 0..6 at 63 -> 64):
  tt 406 378 369 357 320 337 272, slow 540 501 488 470 419 441 358. Bit 6 crossed first by 50 to
  180 ps: bits 0..3, driven by one unit (k = 1) each, carried about 150 fF of wire where the sizes
  assumed the gates alone. And a line's load depended on its neighbours: at 79 -> 81 (bits 1..3
  down, bit 4 up, bit 0 held) bit 3 crossed at 864 ps (tt) where at 63 -> 64 (its neighbours
  moving with it) at 357 ps. With that coupling no trim of loads or drivers can line the bits up
  at every carry. Every pin crossed vdd/2 within 33 to 38 ps of its edge: the skew was the lines'.

## Attempts on the way (layout/ring.py)
1. Lines spread (Metal4 lines 2.0 um apart, bus tracks 1.26 um), nothing else: lines 69.9 (bit
   0) to 193.0 fF (bit 6), but still 17 fF between the lines of bits next in order and 10.9 fF
   from f0p to gd (netcap only; not simulated). Spacing alone leaves a code-dependent load.
2. Shields (kept): a vss Metal4 line between every two of the strip's vertical lines, over
   their whole height, both ends down to Metal1 rails to the tile spine; a vss Metal2 track
   between every two bus tracks and beyond the outer ones, down on the tile spine. Lines 103.1
   (f0p) to 220.9 fF (f6n), of which the only coupling to another bit's line is the steering rows'
   facing bars in the tiles (f_jp to f_(j+1)n, 4.3 to 5.1 fF); p to n of one bit 9.2 (bit 0) to
   57.9 fF (bit 6), which moves the same way at every step of that bit. With the old drivers
   (k = 1, 1, 1, 1, 2, 4, 8) the crossings at 63 -> 64 (tt): 598 609 620 638 404 304 257 ps: the
   small bits' lines were now the same at every step (609 .. 695 ps over the four steps) but
   slow against their one-unit drivers.
3. Drivers sized to the extracted line (kept, then trimmed once): every inverter of bit j k_j
   units, k_j in proportion to the line's whole load (wire, its p-n coupling twice, 0.45 fF a
   steering gate), with bit 6 (k = 8) as the reference: k = 2.8, 2.8, 2.8, 2.8, 3.5, 4.8, 8, line
   loads on bits 0..2 up to bit 3's line, pin loads down by the larger input inverters. Crossings
   at 63 -> 64: tt 288 289 288 287 273 270 259, slow 378 379 376 374 355 350 340 ps: bit 6 still
   28 ps early at tt, 38 at slow. From that run's slope (about 4.2 ps per fF a unit) k = 3.2 for
   bits 0..3, 3.7 for bit 4, 5.0 for bit 5.

## The lines lined up (c4aa8a8), and the kick still missed
State of c4aa8a8: the shields as in 2; k = 3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8 of the first unit
(line driver NMOS 0.5u / PMOS 1u, inverters 0.3u / 0.6u); line loads (cap_cmim, fjp and fjn each)
bit 0 3.4u x 4.43u, bit 1 3.4u x 3.71u, bit 2 2.75u square (bits 0..2 up to bit 3's line, about 23,
20 and 12 fF); pin loads 1.62u (bits 0..3), 1.48u, 1.3u (the kit's least MIM, 1.3 um2). Lines,
fF (p / n): 103.0 / 105.0, 104.3 / 106.2, 107.7 / 108.6, 111.5 / 112.2, 126.9 / 124.6, 143.9 /
149.3, 213.7 / 220.9 (bits 0..6, wiring only); pins 1.4 to 2.6; gd 1647.4. Crossings (ps; bits
0..6 at 63 -> 64 and 64 -> 63, bits 1..4 at 79 -> 81 and 81 -> 79):
  tt 263 264 263 262 263 263 259; 274 276 275 274 274 274 275; 297 299 293 280; 287 289 283 297
  slow 343 345 343 340 341 341 340; 366 368 366 362 364 362 359; 396 397 387 375; 388 390 380 395
  fast 209 210 210 210 211 211 207; 214 216 216 216 217 217 220; 231 233 229 220; 222 224 221 232
The kick bench at slow (`make kick KICK_CORNERS=slow`): code_kick_ui 0.0688 UI, 64 -> 63 0.0664
(the wrong way) and 63 -> 64 0.0688 (overshoot); 92 <-> 91 and 88 <-> 87 at most 0.0017. Both
7-bit steps moved the phase the way of a faster ring first: not a skew (that would push the two
directions opposite ways). Two causes, told apart by hand runs of that bench's 64 -> 63 -> 64
deck (its cells.spice edited in a scratch copy; phases and kicks by the bench's own functions):
- The rail: on the drawn ring a 7-bit step draws about 1.6 pC from vdl (the rising lines' wire,
  some 1.1 pF, with gates, loads and drivers), where the schematic's 0.45 pC sized the 36 pF of
  lv gate: the extracted rail fell 47 mV a step at slow (1.175 -> 1.129 V, 1.087 V after the next;
  ring_step_x_tb with vdl measured). With vdl held by an ideal source (diagnosis only): 0.035 UI;
  with 72 pF more on vdl (an ideal capacitor, diagnosis): 0.045 UI.
- The crossing: at a crossing both gates of a pair sit near vdl / 2 and the unit's drain falls:
  u16 0.307 -> 0.175 V at slow on the drawn ring, 0.305 -> 0.248 V on the schematic; the tails lose
  the DAC current while the lines cross, and the drawn lines, at 42 to 47 fF a unit of driver
  where the schematic's carried 14 fF, cross about three times as slowly.

## The fix (analog/ring.sp and layout/ring.py alike; DRC clean, LVS matched at each commit:
`signoff run signoff/ring.toml --only drc,lvs`)
- Shields as in 2 (c4aa8a8).
- vdl's lv NMOS gate 36 -> 108 pF (m = 150 -> 450: two more blocks of 150 fingers west of the
  bias block; 5203d67): the rail falls 16 mV a step at slow (1.174 -> 1.157 V). Kick at slow on
  5203d67: 0.0454 UI (64 -> 63 0.0454, 63 -> 64 0.0444; the other steps at most 0.0011).
- The drivers' unit 2.5 times (line drivers NMOS 1.25u / PMOS 2.5u, the input and second
  inverters 1.6 times, 0.48u / 0.96u, so that the inner nodes keep a fan-out of about 3), k as in
  c4aa8a8; up to 5 fingers a device, driver columns 14.5 um (b9f7ec5). The same scaled into the
  extracted netlist by hand (diagnosis, with the 108 pF): 64 -> 63 0.0000, 63 -> 64 0.0005 UI at
  slow. Pin loads 2.41u (bits 0..3), 2.26u, 1.84u for the larger inputs.
- Crossings of b9f7ec5 (ring_step_x_tb; as above):
  tt 198 198 198 197 200 197 191; 198 199 198 198 200 199 197; 208 209 207 200; 201 202 200 211
  slow 247 248 247 246 249 244 241; 254 255 254 253 255 253 244; 262 262 259 256; 258 259 256 265
  fast 163 164 164 164 166 164 158; 161 162 162 162 163 163 165; 171 171 170 163; 163 164 163 173
  within 6 ps at 63 -> 64 and 11 ps at 64 -> 63 at every corner (bit 6 the earliest but at fast
  64 -> 63); 79 <-> 81 bit 4 up to 9 ps early and 10 ps late (the tiles' facing bars, f3p-f4n
  4.8 fF, not shielded). Pins 37 to 40 ps. u16 dips to 0.239 V at slow (0.306 before the step),
  vdl falls 18 mV.
- Area: 111677 um2 before, 168010 um2 now (shields and 2.0 um line pitch 123990, the decoupling
  157460, the driver columns 168010).
- The schematic (no wire) with the sizes of c4aa8a8 (`scripts/devsim benches/blocks/ring_step_tb.sp
  tt`): bits 0..3 142 to 153 ps, bit 4 153, bit 5 166, bit 6 175 (63 -> 64) and 181 (64 -> 63):
  on the schematic bit 6 crosses 22 to 35 ps after the small bits, since its wire (about 100 fF
  more than bits 0..3's a line) is not there. Not rerun with b9f7ec5's sizes; the kick bench was
  not run on the schematic with the new sizes.

## Kick bench on the extraction (`make kick KICK_CORNERS=C`, b9f7ec5)
Each step's kick (UI; the larger of overshoot and wrong-way move):
- slow, band 7 (PRE 16, HOLD 9): 92 -> 91 0.0011, 91 -> 92 0, 88 -> 87 0.0010, 87 -> 88 0,
  64 -> 63 0, 63 -> 64 0.0005; code_kick_ui 0.0011 (0.0688 on c4aa8a8, 0.0454 on 5203d67).
- fast, band 4 (PRE 12, HOLD 7): 80 -> 79 0.0012, 79 -> 80 0.0007, 64 -> 63 0, 63 -> 64 0,
  56 -> 55 0.0004, 55 -> 56 0.0009; code_kick_ui 0.0012.
- tt, band 6 (PRE 12, HOLD 7): 64 -> 63 0, 63 -> 64 0, 56 -> 55 0.0004, 55 -> 56 0;
  code_kick_ui 0.0004.
Bound 0.02 UI: met at the three corners on the drawn ring. Not run: the kick on the schematic
with these sizes, at 0 C and 105 C, with mismatch; bench tune (nothing that sets a frequency
changed: ringx at slow 3.395 GHz before and after, the DAC's DC currents the same, dacmm 0.2793 %
and 0 of 100 non-monotonic at tt).

The fault tests/faults/ring_dac_bit6_driver.patch (bit 6's line drivers at one unit) on a copy
of the tree: DRC clean, LVS matched, bit 6's lines 367 / 380 ps after the others' at 63 <-> 64
(ring_step_x_tb, tt, extracted); the kick bench was not run with it.
