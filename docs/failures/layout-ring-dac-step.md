# Ring layout: the fine DAC's step at a major carry (u-node wiring out of proportion)

## What failed
Bench tune at tt on the drawn and extracted ring (`signoff sim signoff/emilc.toml tune --corner
tt`, 2026-12-20, extracted injector and ring, schematic otherwise, ngspice; the layout before
aeb01b4): the largest fine step between the adjacent codes run was 0.363 % at band 0, fine 31 ->
32, where the schematic gave 0.225 %. The block table (specification/blocks.md) asks one LSB at
most 0.3 % of the frequency, monotonic.

## Cause
Bit j of the DAC is 2^j unit sinks into one common node u_kj, steered by a pair to the main tail
tm or the latch tail tl. The conducting switch is in triode (u sits 45 to 60 mV under its tail),
so the u node's capacitance hangs on the tail the bit steers to, and a code step moves that
capacitance between the two tails together with the current. In the schematic it is the devices'
own junctions, in proportion to the units, so a step moves one unit's worth at every code. In the
drawn DAC each bit's u node carried wiring that was not: Metal2 tracks above every sink row from
Metal4 straps at the array's left edge to the bit's last strip (the bits of few units sat at the
rows' far ends, so their tracks crossed the whole row), seven Metal4 straps 0.7 um apart running
the DAC's whole height, and the tracks of bits next in order lying next to each other (0.22 um
apart). Extracted, all capacitors on the net, stage 1, fF:

| node | units | before | after |
|---|---|---|---|
| u10 | 1 | 23.8 | 2.8 |
| u11 | 2 | 24.6 | 3.2 |
| u12 | 4 | 37.9 | 8.0 |
| u13 | 8 | 57.8 | 10.4 |
| u14 | 16 | 80.8 | 17.7 |
| u15 | 32 | 101.3 | 25.5 |
| u16 | 64 | 90.0 | 43.5 |
| tm1 | | 149.4 | 142.2 |
| tl1 | | 118.7 | 104.0 |

(the same in every stage within 0.5 fF). Before, most of each u node's capacitance was coupling to
the next bits' u nodes (u15-u16 43.5 fF, u14-u15 37.9 fF). At 31 -> 32 bits 0 to 4 took 225 fF
from tm to tl and bit 5 took 101 fF back: a net 124 fF where the units give about one unit's
worth; at 63 -> 64 a net 236 fF. After: 16.6 fF at 31 -> 32 and 24.2 fF at 63 -> 64 (the figures
by a scratch script that sums every extracted capacitor on a net, on build/extracted/ring.spice).

## Fix (layout/ring.py, aeb01b4)
- Every sink row holds the same pattern, symmetric about the array's middle: bit 3 and one strip
  of bit 2 or 1 in the middle, bit 4 beside them, bit 5 beyond, bit 6 in the outer quarters, bit
  0's single strip at the end of the last row. The u straps run over the middle, so a bit's
  tracks reach only as far as its outermost strips: the whole row for bit 6, half of it for bit
  5, a quarter for bit 4, a strip or two for bits 1 to 3. Every bit of 8 units or more is still
  spread over all four rows and symmetric about the middle column.
- Each u strap runs only between its own lowest and highest rows; the steering rows are centred
  on the straps; the steering rows of bits 0 to 4 run from bit 0 up (bit 0's next to the sinks,
  its strap the shortest).
- The long tracks above a sink row lie three slots (1.35 um) apart.
- Given up: bit 6 no longer takes every other strip of a row but its outer quarters, bit 5 the
  strips beyond bit 4. Every bit stays symmetric about the array's middle column (a linear
  gradient along the rows cancels) and bits 3 to 6 are in all four rows; unit mismatch is not
  simulated (the kit's mismatch sections are not run).
- Two facing steering rows face each other with the same tail's tracks (a row's tm track above it
  or below it in turn): tm1-tl1 coupling 60.4 -> 49.3 fF.

DRC and LVS passed on the first draw (`signoff run signoff/ring.toml --only drc,lvs`); the stage
outputs' extracted capacitance did not move (xp 14.32, xn 16.32, ... fF, as before).

## The runs
Bench tune on the drawn and extracted ring (extracted injector and ring, schematic otherwise,
ngspice; `signoff sim signoff/emilc.toml tune --corner CORNER --out DIR`, 2026-12-20, one
ngspice run at a time), band 0 (the band of the largest step), sampled codes, GHz:

| run | fine 0 | 31 | 32 | 63 | 64 | 127 | 31 -> 32 | 63 -> 64 |
|---|---|---|---|---|---|---|---|---|
| tt, before (987fb89) | 1.7131 | 1.8312 | 1.8379 | 1.9568 | 1.9609 | 2.2875 | 0.363 % | 0.208 % |
| tt, after (aeb01b4) | 1.7326 | 1.8508 | 1.8546 | 1.9750 | 1.9793 | 2.2938 | 0.207 % | 0.221 % |
| slow, before (987fb89) | 1.5108 | 1.6194 | 1.6243 | 1.7423 | 1.7469 | 2.0824 | 0.307 % | 0.261 % |
| slow, after (aeb01b4) | 1.5241 | 1.6343 | 1.6380 | 1.7566 | 1.7608 | 2.0871 | 0.227 % | 0.239 % |

- tt before and tt after: the whole bench ran. Its own lines, before -> after: fmin 1.7131 ->
  1.7326 GHz, fmax 3.9444 -> 3.9572 GHz, overlaps of bands k and k+1 (% of band k's fine range)
  73.9 74.6 73.9 76.6 76.6 75.4 78.9 -> 72.9 73.7 73.1 76.0 75.9 74.7 78.3; largest fine step
  between adjacent codes run 0.363 % at band 0 fine 31 -> 0.227 % at band 3 fine 95; smallest
  0.192 % at band 3 fine 95 -> 0.181 % at band 6 fine 63 (12 pairs); monotonic at every code run
  in both.
- The two slow runs did not finish: the machine's shared ngspice pool was held by a longer
  sign-off run, and they were stopped with bands 0 to 2 (after) and 0 to 5 (before) done. Their
  figures above are read from the finished bands' transients (ring_NNN.txt) in the way
  benchlib.FreeRing reads them (fine 0 full length sizes the window of the band's other codes),
  by a scratch script, which gives the two whole tt runs' steps exactly as the bench printed
  them. Bands 1 and 2 at slow, 63 -> 64: 0.265, 0.265 % before, 0.234, 0.228 % after. So at slow
  the bench's own `largest fine step` line, fmin, fmax and overlap after the fix are not measured.
- After the fix every step run is under the block table's 0.3 %. The carry into bit 5 still steps
  a little more than the others: 0.227 % at band 3 fine 95 -> 96 against 0.195 % at 63 -> 64 in
  that band (tt; before 0.192 and 0.216 %); at band 0, 31 -> 32 now lies with 63 -> 64. The band-0 frequencies rose by 0.2 to 1.1 % (the tails now carry less
  wiring; not separated further).
- `signoff run signoff/ring.toml` on aeb01b4 (2026-12-20): SIGNOFF PASS; DRC clean, LVS 296
  devices and 17 ports match, area 64129 um2 (unchanged), wiring 4832 fF (5487 before); ringx
  (band 7 fine 127) tt 4.0770, slow 3.6211, fast 4.6543 GHz (before: 3.9612, 3.5171, 4.5173 GHz
  on the layout of 7f62813, the same DAC wiring as 987fb89).
