# The ring's band plan against extraction

An extracted ring on this kit runs at 0.45 to 0.8 of its bare schematic. The drawn ring's row
(`ringx.fmax_ghz`, signoff/emilc_ring.limits.toml) and `range_high` need 3.2 GHz at band 7 fine
127 at every corner; the schematic gives 4.1828 GHz there at slow (bench tune, 2026-12-20), so the
drawn ring must keep 0.765 of its schematic's speed at slow, 0.80 with margin. This note gives the
capacitance that buys, an estimate of what a compact layout adds, and a re-plan.

All figures are schematic (ngspice) figures.

## 1. Budget

Deck: benches/blocks/ring_cap_budget_tb.sp, the tune bench's ring circuit (benchlib.RING_CIRCUIT:
bandgap bias, an idle injector on xp/xn, the ring-to-divider wire and the first divider on op/on)
with equal plain capacitors added, one group at a time, on top of the schematic's own loads (its
8.4 fF `Cw` estimates stay in). Runs: `scripts/devsim benches/blocks/ring_cap_budget_tb.sp slow`
and `... fast`, 2026-12-20, analog/ring.sp as of 3f4bd4c. At zero added capacitance the deck gives
4.18276 GHz (slow, band 7 fine 127) and 2.12832 GHz (fast, band 0 fine 0), against bench tune's
4.1828 and 2.1283 GHz. The internal nodes are reached by their flattened names (xring.s2p): a
scratch copy of the ring with 10 fF inside the subcircuit on the eight outputs gave 3.69159 GHz at
slow, band 7 fine 127, the deck's figure to all six digits.

Frequency (GHz) against the capacitance added on each of the eight stage outputs (xp, xn, s2p,
s2n, s3p, s3n, op, on) to ground:

| Cx, fF a node | 0 | 5 | 10 | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|---|---|
| slow, band 7 fine 127 (fmax) | 4.1828 | 3.9181 | 3.6916 | 3.4954 | 3.3235 | 3.1713 | 3.0353 |
| share of Cx = 0 | 1 | 0.937 | 0.883 | 0.836 | 0.795 | 0.758 | 0.726 |
| fast, band 0 fine 0 (fmin) | 2.1283 | 2.0787 | 2.0318 | 1.9879 | 1.9457 | 1.9055 | 1.8671 |
| slow, band 0 fine 0 | 1.5887 | 1.5490 | 1.5115 | 1.4759 | 1.4421 | 1.4099 | 1.3792 |
| fast, band 7 fine 127 | 5.4605 | 5.0861 | 4.7705 | 4.4998 | 4.2636 | 4.0563 | 3.8720 |

- 0.80 of the schematic at slow (3.346 GHz): Cx = 19.3 fF a node; 3.2 GHz (0.765): Cx = 24.0 fF
  (1/f interpolated linearly between the points run).
- The bottom only moves down with added capacitance (20 fF: -8.6 % at fast), so fmin at fast stays
  under 2.4 GHz whatever the layout adds; it limits a re-plan that makes the ring faster, not the
  extraction.

The other groups, each on its own (slow, band 7 fine 127; fast, band 0 fine 0):

| group | added | slow fmax, GHz | share | fast fmin, GHz | output-node equivalent at slow fmax |
|---|---|---|---|---|---|
| tails tm1..tm4, tl1..tl4 to ground | 5 / 10 / 20 fF | 4.1724 / 4.1624 / 4.1433 | 0.998 / 0.995 / 0.991 | 2.1161 / 2.1040 / 2.0801 | 10 fF on a tail as 0.4 fF on an output |
| base to collector of each main-pair HBT | 1 / 2 / 5 fF | 3.9730 / 3.7854 / 3.3279 | 0.950 / 0.905 / 0.796 | 2.0891 / 2.0517 / 1.9499 | 1 fF as 3.9 fF |
| bottom plate of each band unit (56 nodes) to ground | 0.5 / 1 / 2 fF | 4.0291 / 3.8953 / 3.6734 | 0.963 / 0.931 / 0.878 | 2.1276 / 2.1270 / 2.1257 | 1 fF as 5.5 fF |

- Tails: not limiting; a tail node can take some 100 fF of wiring before the top loses 5 %.
- Base-to-collector coupling (a stage's input wire beside its output wire): 0.80 at 4.9 fF a
  transistor, 3.2 GHz at about 6.0 fF (extrapolated past 5 fF).
- Bottom plates: at band 7 every switch is off, and each unit's bottom plate with its via stack
  and the switch's drain sits in series with the unit; 1 fF on every plate costs as much as 5.5 fF
  on every output. 0.80 at about 3.7 fF a plate (extrapolated). At band 0 the switches short the
  plates and they cost nothing.
- First-order budget at slow: out + 5.5 x plate + 3.9 x coupling + 0.04 x tail (each in fF a node)
  at most about 19 fF for 0.80, about 24 fF for 3.2 GHz.
