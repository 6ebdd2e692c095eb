# Ring layout: a stage's two outputs carried unequal capacitance

## What failed
On the layout of 7cc673d (`signoff run signoff/ring.toml --only drc,lvs,pex`, 2026-12-21,
extracted, every capacitor on the net by layout/netcap.py) each stage's s_n output carried more
than its s_p output: xn 16.32 against xp 14.32 fF, s2n 15.21 / s2p 14.25, s3n 16.32 / s3p 14.32,
on 15.22 / op 13.88. A differential stage with unequal loads turns part of its swing into common
mode and moves its crossing: the duty cycle and the injection timing see it.

## Cause
The two outputs were drawn as two different wires: s_n on a Metal3 bus near the HBTs, s_p on a
Metal4 bus 1.7 um higher under the vddh rail (xp-vddh 1.30 fF, xn-vddh 0.49), the s_n load
beside the s_p load, bank p down a short Metal4 via and bank n down a 13 um TopMetal1 strip on
the tile's inner edge, which faced the next tile's strip 1.9 um away (xn-s2n 1.14 fF, xp-s2p
0.08), and the hops to the next stage of different lengths (4.8 and 12.7 um of Metal5).

## Fix (layout/ring.py, 1b393df)
- Every stage is two mirror images about an axis: the row l1 m1 | m2 l2, both buses on Metal3
  at the same height, each collector riser on its HBT's outer side, the loads above the row,
  the latch's cross wires (Metal4, over the buses; one of them 0.7 um higher, so that they
  cross), the banks' risers at mirror positions.
- The hops: a Metal4 drop from each bus, a Metal5 lane under the row, Metal4 up to the next base.
  Stage 1 -> 2 and 3 -> 4: s_p's lane is 2.4 um shorter and 1.2 um lower, so both wires are
  33.1 um long; stage 2 -> 3: the same length by construction; stage 4 -> 1: exact mirror images.
  The lanes of stage 1 -> 2 lie 2.5 and 3.7 um from the centre line, 5 um from stage 3 -> 4's:
  at 1.0 and 2.2 um (first try, same command) xp-s3p was 0.60 and xp-s2p 1.09 fF.
- Bank p's TopMetal1 strip lies 3.9 um from the tile's inner edge (7.8 um from the next tile's):
  on the edge (first try) xp-s2p was 2.17 fF.

## Measured (extracted, layout/netcap.py on the run's netlist; `signoff run signoff/ring.toml
--only drc,lvs,pex`, 2026-12-21; DRC clean, LVS matched), fF, s_p / s_n:

| layout | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|
| 7cc673d (before) | 14.32 / 16.32 | 14.25 / 15.21 | 14.32 / 16.32 | 13.88 / 15.22 |
| 5dc2bf8 (ties, wider tails, more vias) | 15.05 / 17.00 | 15.00 / 15.89 | 15.05 / 17.00 | 14.63 / 15.90 |
| mirrored, before the edge route | 17.09 / 16.03 | 16.19 / 15.02 | 17.04 / 16.04 | 15.29 / 14.07 |
| 1b393df (xp/xn out to the east edge) | 20.08 / 18.87 | 16.23 / 15.20 | 17.05 / 16.09 | 15.29 / 14.07 |

## What is left
s_p now carries 0.96 to 1.22 fF more than s_n in every stage, of which about 1 fF more to vss
(stage 2: 6.35 against 5.36). The two band banks still lie one above the other: bank n next to
the buses, bank p above it, reached by a TopMetal1 strip 13.4 um long beside bank n. A tile of
55 um holds neither two banks side by side (34 um each) nor a stage axis in the tile's middle
without hops twice as long. Not done: interleaving both outputs' units over both bank rows (two
TopMetal1 nets in one row need a bar outside the row for each), which would remove it.
