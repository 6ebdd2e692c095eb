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

## The fix (analog/ring.sp and layout/ring.py alike; DRC clean, LVS matched:
`signoff run signoff/ring.toml --only drc,lvs`)
- Shields as in 2.
- k = 3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8 (input and second inverter NMOS 0.3u k / PMOS 0.6u k, line
  drivers 0.5u k / 1u k): bits 0..3 NMOS 0.96u / 1.6u, PMOS 1.92u / 3.2u; bit 4 1.11u / 1.85u,
  2.22u / 3.7u; bit 5 1.5u / 2.5u, 3u / 5u; bit 6 unchanged.
- Line loads (cap_cmim, on fjp and fjn each): bit 0 3.4u x 4.43u, bit 1 3.4u x 3.71u, bit 2 2.75u
  square, bits 3..6 none (bits 0..2 up to bit 3's line: about 23, 20 and 12 fF). The loads of a
  column stand 8.4 um apart (TopMetal1 space) and are 3.4 um wide at most (the Metal4 riser of
  the next line beside them).
- Pin loads (cap_cmim, square): 1.62u (bits 0..3), 1.48u (bit 4), 1.3u (bit 5; the kit's least
  MIM is 1.3 um2), so each pin's whole load stays near bit 6's input (the inverters' inputs grew).
- Extracted lines after, fF (p / n): bit 0 103.0 / 105.0, bit 1 104.3 / 106.2, bit 2 107.7 / 108.6,
  bit 3 111.5 / 112.2, bit 4 126.9 / 124.6, bit 5 143.9 / 149.3, bit 6 213.7 / 220.9 (wiring only;
  the cap_cmim loads are devices); pins 1.4 to 2.6; gd 1647.4 (its coupling to the lines 2.5 fF
  at most, from f0n, and 4.3 from f5p in the tiles).
- Crossings after (ring_step_x_tb; ps; bits 0..6 at 63 -> 64 and at 64 -> 63; bits 1..4 at
  79 -> 81 and 81 -> 79):
  tt 263 264 263 262 263 263 259; 274 276 275 274 274 274 275; 297 299 293 280; 287 289 283 297
  slow 343 345 343 340 341 341 340; 366 368 366 362 364 362 359; 396 397 387 375; 388 390 380 395
  fast 209 210 210 210 211 211 207; 214 216 216 216 217 217 220; 231 233 229 220; 222 224 221 232
  Every line within 5 ps at 63 -> 64, 9 ps at 64 -> 63; at 79 <-> 81 bit 4 leads by up to 19 ps
  (79 -> 81) and lags by up to 15 ps (81 -> 79): the facing bars in the tiles (f3p-f4n 4.8 fF)
  still couple, not shielded. Pins 33 to 35 ps.
- The schematic (no wire) with these sizes (`scripts/devsim benches/blocks/ring_step_tb.sp tt`):
  bits 0..3 142 to 153 ps, bit 4 153, bit 5 166, bit 6 175 (63 -> 64) and 181 (64 -> 63): on the
  schematic bit 6 now crosses 22 to 35 ps after the small bits, since its wire (about 100 fF more
  than bits 0..3's a line) is not there.

## Kick bench on the extraction (`make kick KICK_CORNERS=C`)
(figures below)
