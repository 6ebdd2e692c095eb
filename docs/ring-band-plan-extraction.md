# The ring's band plan against extraction

An extracted ring on this kit runs at 0.45 to 0.8 of its bare schematic. The drawn ring's row
(`ringx.fmax_ghz`, signoff/emilc_ring.limits.toml) and `range_high` need 3.2 GHz at band 7 fine
127 at every corner; the schematic gives 4.1828 GHz there at slow (bench tune, 2026-12-20), so the
drawn ring must keep 0.765 of its schematic's speed at slow, 0.80 with margin. This note gives the
capacitance that buys, an estimate of what a compact layout adds, and a re-plan.

All figures are schematic (ngspice) figures, unless marked extracted.

**Outcome, after the ring was drawn (extracted):** the drawn ring (layout/ring.py) keeps more of
its speed than the central estimate: bench ringx on its extraction gives 3.517 GHz at slow, 0.845
of the same bench on the schematic with its 8.4 fF estimates (4.163 GHz), 3.961 GHz at tt and
4.517 GHz at fast (`signoff run signoff/ring.toml`, 2026-12-20); its stage outputs carry 13.9 to
16.3 fF of extracted capacitance and each band unit's bottom plate 2.2 fF. So the re-plan below
was not applied: analog/ring.sp keeps its band plan and stage current.

In short: the slow top holds 0.80 of its schematic (3.346 GHz) with 19.3 fF added on every stage
output, and 3.2 GHz with 24.0 fF. A compact 2 x 2 floorplan adds, by estimate, 8.4 fF of wire on
each output over the schematic's 8.4 fF, 1.5 fF on each band unit's bottom plate (which the kit's
cap_cmim leaves to extraction and which, at band 7, costs 5.5 times its value), 0.4 fF of
base-to-collector coupling and 10 fF on each tail: 3.37 GHz at slow (0.806), 3.02 GHz in the
high case. The proposed re-plan (stage current x 1.11 through the reference mirror, loads 10 %
smaller, band bank 20 % larger) gives 4.4738 GHz at slow in bench tune and 3.63 GHz with the
central estimate (3.25 GHz in the high case), with fmin at fast 2.1540 GHz and the least band
overlap 59.7 %; it is not in analog/ring.sp.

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
- Bases: every base is on a stage output (the main pair's on the previous stage's, the latch
  pair's on its own), so a base's capacitance to ground is the first table's; what the bases add
  besides is their coupling to the collectors, the next row.
- Base-to-collector coupling (a stage's input wire beside its output wire): 0.80 at 4.9 fF a
  transistor, 3.2 GHz at about 6.0 fF (extrapolated past 5 fF).
- Bottom plates: at band 7 every switch is off, and each unit's bottom plate with its via stack
  and the switch's drain sits in series with the unit; 1 fF on every plate costs as much as 5.5 fF
  on every output. 0.80 at about 3.7 fF a plate (extrapolated). At band 0 the switches short the
  plates and they cost nothing.
- First-order budget at slow: out + 5.5 x plate + 3.9 x coupling + 0.04 x tail (each in fF a node)
  at most about 19 fF for 0.80, about 24 fF for 3.2 GHz.

## 2. Estimate of what a compact layout adds

### What the schematic already holds (the kit's model files under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models)
- MOS (sg13_hv_nmos/pmos, sg13g2_moshv_mod.lib): with as = 0 the subcircuit computes the
  junction areas and perimeters from w and ng (z1 = 0.34 um of contacted diffusion, z2 = 0.38 um
  between gates), so every switch, tail and DAC junction is in, at the pre-layout size.
  pre_layout = 1 (the default) also lengthens the gate overlap (lov 63.9 nm against 53.9 nm at
  pre_layout = 0) and adds an outer fringe (cfrw): the gate's fringe to its source and drain
  wiring that extraction would otherwise add. An extracted netlist carries the drawn as/ad/ps/pd
  (the kit's Magic extraction rules write them), so the junctions then follow the layout.
- HBT (npn13G2, VBIC in sg13g2_hbt_mod.lib): the junction and overlap capacitances (cje, cbeo,
  cjc, cbco, cjep) and the collector-substrate junction cjcp = 4.56 fF x (Nx/4)^0.8, 1.51 fF at
  Nx = 1 zero-biased, about 1 fF at the outputs' 2 V: each output carries two collectors (main and
  latch pair), so about 2 fF of substrate capacitance is in. The device's own terminal metal
  beyond the generator's cell, and every wire, are not.
- rppd (resistors_mod.lib, r3_cmc): the body's capacitance to substrate is in (ca = 90 aF/um2,
  cp = 25 aF/um with postsim = 0; about 1.1 fF for a load, half of it on the output).
- cap_cmim (capacitors_mod.lib): only the plate-to-plate capacitance (1.5 fF/um2, 40 aF/um of
  edge) and a 55 mohm series resistor. The plates' own capacitance to substrate and to other
  metal is not in the model; the file says so ("top/bottom plate parasitic capacitance is
  included by parasiticC extraction"). In the ring the top plate (TopMetal1 side, PLUS) is the
  stage output and the bottom plate (Metal5, MINUS) the switch's drain node: the schematic has
  nothing on the 56 bottom plates.
- Wiring: the plain `Cw` capacitors, 8.4 fF on each stage output (60 um of Metal3 at 0.14 fF/um,
  grounded neighbours), and none on the tails or the bottom plates.

### A compact floorplan
Stage tile 40 um x 60 um, four tiles folded 2 x 2 (every link, stage 4 back to stage 1 too, one
tile pitch): the two rppd loads at the top under the vddh rail; the four HBTs in one row below
them (main pair in the middle, latch pair either side); under them the band bank, the p side's
seven units on the left half and the n side's on the right, each unit with its switch beside it
on the Metal1 level and the top plates strapped on TopMetal1; at the bottom the tail mirrors
(112 + 7 units of 4 um x 1 um), the DAC's 127 unit sinks and 254 steering switches. The bank's
footprint per side: 23.4 um of plate sides plus 7 x 1.4 um (the Metal5 surround of 0.6 um, MIM.c,
and the plate spacing), about 33 um in a row. Per-um figures from docs/interfaces.md's wire table
(the kit's Magic extraction rules, ihp-sg13g2-extract.tech) and, for Metal5 and TopMetal1, that
file's nominal section (Metal5 7.14 aF/um2 and 27.5 aF/um to substrate, 67.2 aF/um2 over Metal4;
TopMetal1 5.65 aF/um2 and 37.4 aF/um, 162 aF/um of sidewall at its 1.64 um minimum spacing).

Each stage output:

| part | size | figure | fF |
|---|---|---|---|
| link from the pair's collectors to the next tile's bases | 50 um of Metal3 | 0.14 fF/um | 7.0 |
| the complementary line beside it at minimum spacing, swinging the other way (its sidewall counts twice) | 50 um | +37.7 aF/um | 1.9 |
| in the tile: both collectors, the cross-coupled latch base, the load's head | 25 um of Metal2 | 0.16 fF/um | 4.0 |
| via stack from Metal2 up to TopMetal1 (pads on Metal3, 4, 5) | | | 0.5 |
| strap over the seven top plates | 33 um x 1.64 um of TopMetal1 | 5.65 aF/um2, 2 x 37.4 aF/um | 2.8 |
| total, against the schematic's 8.4 fF | | | 16.2 (+7.8) |

- In a straight row of four tiles the return link (stage 4 to stage 1, crossed) is about 130 um:
  +14 fF on op/on, +3.5 fF averaged over the eight nodes (+11.3 fF in all). The injector's
  collector wires add about 1.4 fF on xp/xn (0.35 fF averaged). Central figure: +8.4 fF a node.
- If the p and n straps of the bank run side by side at TopMetal1's minimum spacing, their
  sidewall (162 aF/um, swinging against each other) adds about 11 fF a node: the two halves of
  the bank must stay apart (5 um or more).

Each band unit's bottom plate (nothing in the schematic): the Metal5 plate (side + 2 x 0.6 um)
with the tab that Via4 needs (0.81 um from the MIM, MIM.i): unit 0 about 30 um2 and 24 um of edge,
0.2 + 0.7 fF; the via stack down to Metal1 and the Metal1 to the switch's drain, 0.9 fF; about
1.8 fF for unit 0 and 1.4 fF for unit 6 (switch beside its unit). With the switch under its own
unit the stack and strap shrink (about 1.1 fF); over Metal4 wiring the plate adds 67 aF/um2
(about +2 fF). Central figure: 1.5 fF a plate, range 1.1 to 3.

Base-to-collector coupling of each main-pair HBT (the input wire arriving at the bases beside
the output wire leaving the collectors): about 10 um side by side on Metal2 (41 aF/um) and a few
crossings, 0.3 to 0.5 fF; central 0.4 fF.

Tails (tm, tl): the tail bus across the mirror and DAC array, about 40 um of Metal1/Metal2,
6 to 7 fF plus the steering switches' wiring: about 10 fF (5 to 20).

### The estimate in the budget deck
All four groups at once (the estimate cases that close each code's part of
benches/blocks/ring_cap_budget_tb.sp, `scripts/devsim ... slow` and `... fast`, 2026-12-20,
analog/ring.sp of 3f4bd4c):

| case | out, plate, coupling, tail (fF) | slow fmax (GHz) | share | fast fmin (GHz) |
|---|---|---|---|---|
| schematic | 0, 0, 0, 0 | 4.1828 | 1 | 2.1283 |
| low | 5, 1.1, 0.3, 5 | 3.5931 | 0.859 | 2.0545 |
| central | 8.4, 1.5, 0.4, 10 | 3.3697 | 0.806 | 2.0084 |
| high | 12, 3.0, 0.5, 20 | 3.0235 | 0.723 | 1.9506 |

The central estimate keeps 3.37 GHz at slow, 5.3 % over 3.2 GHz and just at 0.80 of the
schematic; the high case (a row floorplan, plates over Metal4) misses 3.2 GHz by 5.5 %. Where
it goes: out 8.4 fF, the plates 1.5 fF x 5.5 = 8.3 fF, the coupling 0.4 x 3.9 = 1.6 fF, the tails
0.4 fF, about 18.7 fF of output-equivalent capacitance. The schematic's 8.4 fF is half of the
output net's own estimate (16.2 fF) and holds nothing for the plates, which cost as much again.

How much of band 7's load is the band bank switched off: a scratch copy of the ring without its
band bank (the 56 cap_cmim units and their switches removed) runs at 5.1355 GHz at slow, band 7
fine 127 (scratch deck of the same circuit, `scripts/devsim`, 2026-12-20), 23 % over the ring's
4.1828 GHz: the seven off units (each unit in series with its switch's drain junction and gate
overlap) weigh about 14 fF a node at band 7.

## 3. Re-plan: 11 % more stage current on a 10 % smaller load, band bank 20 % larger

The central estimate leaves the slow top 5 % over 3.2 GHz and the high case under it, so the
ring needs more speed at band 7 without raising band 0 at fast. Candidates, each a scratch copy
of analog/ring.sp in the worktree (not committed), with the estimate cases of the budget deck's
circuit on each (scratch decks holding only those cases, `scripts/devsim` at slow for band 7
fine 127 and at fast for band 0 fine 0, 2026-12-20):

| candidate | slow fmax: schematic / low / central / high (GHz) | fast fmin: schematic / central (GHz) |
|---|---|---|
| the ring as it is | 4.1828 / 3.5931 / 3.3697 / 3.0235 | 2.1283 / 2.0084 |
| band switches half as wide (wb0..wb6 x 0.5) | 4.5686 / 3.8244 / 3.5592 / 3.1503 | 2.2844 / 2.1332 |
| stage current x 1.11 (xmref m=10 -> 9), loads l = 3.7u -> 3.33u | 4.6295 / 3.9701 / 3.7209 / 3.3352 | 2.3501 / 2.2155 |
| both | 5.0620 / 4.2294 / 3.9330 / 3.4768 | 2.5479 / 2.3732 |
| current and loads as above, band units x 1.15 in area, switches x 1.15 | 4.5117 / 3.8873 / 3.6488 / 3.2742 | 2.1997 / 2.0825 |
| current and loads as above, band units x 1.20 in area, switches x 1.20 (proposed) | 4.4737 / 3.8605 / 3.6254 / 3.2547 | 2.1540 / 2.0418 |

- Narrower switches free the top (the off units weigh less) but raise the bottom nearly as much
  (at band 0 the larger switch resistance hides part of each unit): top +9.2 %, bottom +7.3 %.
- More current on a smaller load (the same swing) speeds every band alike, +10.7 % at the top and
  +10.4 % at the bottom; a 20 % larger bank brings the bottom back (2.154 GHz, 10.2 % under
  2.4 GHz, against 2.128 now) and costs the top 3.4 %. The range grows by widening the band
  steps, which the overlap allows.

Proposed values (analog/ring.sp, not changed here: for the ring's owner):
- `xmref ib ib vss vss sg13_hv_nmos w={wu} l={lu} m=9` (was m=10): every tail and DAC unit
  carries 10/9 of its present current, so the stage current is 0.93 mA at tt (0.84) and the fine
  DAC keeps its share of it.
- loads `rppd w=2u l=3.33u` (was 3.7u), about 465 ohm with the contact heads at tt (513): the
  swing I x R stays within 1 %.
- `.param cb0=4.546u cb1=4.239u cb2=4.031u cb3=3.571u cb4=3.330u cb5=3.155u cb6=2.706u`
  (x 1.095 in side, x 1.20 in area; 5 nm grid: 4.545, 4.24, 4.03, 3.57, 3.33, 3.155, 2.705)
- `.param wb0=4.68u wb1=4.08u wb2=3.72u wb3=2.88u wb4=2.52u wb5=2.28u wb6=1.68u` (x 1.20, the
  same R x C in every branch as now).

Bench tune on that copy (`EMILC_JOBS=2 signoff sim signoff/emilc.toml tune --corner slow`, then
`--corner fast`, run in the scratch copy of the project, 2026-12-20; sampled codes, schematic):

| figure | slow, now | slow, re-plan | fast, now | fast, re-plan | limit |
|---|---|---|---|---|---|
| fmin_ghz | 1.5887 | 1.5854 | 2.1283 | 2.1540 | at most 2.4 |
| fmax_ghz | 4.1828 | 4.4738 | 5.4606 | 5.8444 | at least 3.2 |
| overlap_pct_of_fine | 66.818 | 64.330 | 62.917 | 59.667 | at least 50 |
| largest sampled fine step | | 0.249 % (band 3, fine 95) | | 0.214 % (band 4, fine 31) | at most 0.3 % |
| monotonic at the sampled codes | yes | yes | yes | yes | |

("now": the CI rehearsal's figures that benches/tune.py quotes.) Band ends of the re-plan (GHz):
slow 0:1.5854..2.1619 1:1.7911..2.4568 2:2.0125..2.7666 3:2.2660..3.1095 4:2.5199..3.4354
5:2.8058..3.7825 6:3.1481..4.1606 7:3.4797..4.4738, overlaps 64.3 66.7 66.4 69.9 68.8 64.9 67.3 %;
fast 0:2.1540..2.7171 1:2.3811..3.0331 2:2.6315..3.3810 3:2.9271..3.7852 4:3.2330..4.1954
5:3.5845..4.6650 6:4.0139..5.2463 7:4.4552..5.8444, overlaps 59.7 61.6 60.6 64.3 63.5 60.3 64.2 %.

Against the estimate: at slow the top keeps 3.63 GHz in the central case (13 % over 3.2 GHz,
0.81 of the re-plan's schematic, 0.87 of the present schematic's top) and 3.25 GHz in the high
case (+1.7 %); the extracted bottom at fast is 2.04 GHz (central).

Bench tune at tt on the same copy (`--corner tt`, 2026-12-20): fmin 1.8365 GHz, fmax 5.1093 GHz,
least overlap 61.159 % (now 1.8183 / 4.7146 GHz, 64.7 %: analog/ring.sp's header), largest
sampled fine step 0.226 %, monotonic at the sampled codes.

Safe area and supply at fast, band 7 fine 127 (scratch deck of the same circuit, `scripts/devsim`
at fast, 2026-12-20; now / re-plan): the largest collector current 1.637 / 1.766 mA (main pair of
stage 1; the kit's limit 3 mA for Nx = 1), VCE at most 0.953 / 0.958 V (BVCEO 1.6 V), v(op) from
1.957 / 1.968 V to 2.625 / 2.624 V, V(ib) 0.741 / 0.750 V (inside the bandgap's 0.4 to 1.8 V),
the deck's vddh current 10.64 / 11.07 mA (+0.43 mA, about +1.1 mW a ring at fast).

### What the re-plan changes elsewhere, not run here
- KLU: at slow every band's session of the re-plan lost its first operating point on KLU and ran
  again on the sparse solver (the bench's fallback; the figures above are those runs; 7.4 CPU
  minutes against 7.5): the present ring loses it in bands 0 and 4 only (benches/tune.py's
  account of its run at slow). ring_op_tb with
  `.options klu` at slow, band 0 fine 0: the present ring and a copy with m=9 alone find it; the
  loads at 3.33, 3.35 and 3.4 um lose it and 3.3 um finds it, so it is the solver's luck at that
  circuit, not a margin. At fast and tt no session fell back.
- Band steps at fine 64 grow from 8.6..11.4 % to 9.3..13.0 % at slow (10.6..12.3 % at fast); the
  fine range is 28.6..37.5 % of a band's lowest frequency at slow, 26.1..31.2 % at fast. By the
  bound in analog/ring.sp's header (a trim point within half a band step of fine 64), the room
  below a trim point at fast is 13.1 - 6.1 = 7.0 % of fine-0 frequency against 7.3 % of drift when
  heated to 105 C, and above it at slow 11.4 - 6.5 = 4.9 % against 5.0 % when cooled to 0 C: the
  bound alone no longer proves tracking over 0..105 C. A direct check of the band ends at the far
  temperature (scratch decks of the budget deck's circuit, `scripts/devsim` at fast with
  `option temp=105` and at slow with `option temp=0`, the corner's process and supplies,
  2026-12-20): each band serves the targets nearest its fine-64 frequency (between the geometric
  means with its neighbours' fine-64 frequencies, from the sampled tune runs above), clipped to
  2.4..3.2 GHz; a target is held when heated at fast if the band's fine 0 at 105 C is still under
  the band's lowest target, and when cooled at slow if its fine 127 at 0 C is still over the
  highest:

  | corner, far temperature | band: targets served (GHz), band end there (GHz), room |
  |---|---|
  | fast, 105 C, fine 0 | 0: 2.400..2.568, 2.2152, 8.3 %; 1: 2.568..2.851, 2.4736, 3.8 %; 2: 2.851..3.173, 2.7534, 3.6 %; 3: 3.173..3.200, 3.0764, 3.1 % |
  | slow, 0 C, fine 127 | 2: 2.400..2.499, 2.6183, 4.8 %; 3: 2.499..2.788, 2.9302, 5.1 %; 4: 2.788..3.090, 3.2406, 4.9 %; 5: 3.090..3.200, 3.5929, 12.3 % |
  | the present ring, fast, 105 C, fine 0 | 0: 2.400..2.530, 2.2030, 8.9 %; 1: 2.530..2.790, 2.4370, 3.8 %; 2: 2.790..3.082, 2.6905, 3.7 %; 3: 3.082..3.200, 2.9820, 3.4 % |
  | the present ring, slow, 0 C, fine 127 | 2: 2.400..2.421, 2.5486, 5.3 %; 3: 2.421..2.675, 2.8218, 5.5 %; 4: 2.675..2.939, 3.0931, 5.2 %; 5: 2.939..3.200, 3.3996, 6.2 % |

  (The present ring's fine-64 frequencies from the same circuit's scratch deck at the corner's
  own temperature, `scripts/devsim`, 2026-12-20, not from a tune run.)

  Every target from 2.4 to 3.2 GHz keeps its band over 0..105 C, with at least 3.1 % to spare
  (about 15 fine codes of 0.2 %) at the band ends, against 3.4 % for the present ring at fast and
  4.8 % against 5.2 % at slow; this is a check at the band ends only (no trim point run
  code by code, no supply step), and the model bench's ramp has not run on the re-plan.
- Injection: 11 % more stage current for the same injector; the lock range's side below depends
  on the injection's strength against the stage, the side above on the shortest half-cycle a
  stage passes (signoff/pending, lock-range-margin), which a faster stage shortens. An estimate
  with benches/blocks/injector_pull.sp at slow (scratch copies of it with the detunings +1.5,
  -1.5, +1 and -1 % in place of 0, +2 and -2, `scripts/devsim`, 2026-12-20; the re-plan at band 5
  fine 57, free-running 3.2153 GHz, the present ring at its preset band 5 fine 86, 3.2556 GHz):
  both hold all four detunings by the deck's criterion (16 cycles in each of the last 4 periods,
  the phase moving by at most 0.002 UI from one to the next); the held phase in the last period
  is 0.265 / 0.696 / 0.201 / 0.814 UI for the re-plan against 0.294 / 0.710 / 0.214 / 0.836 UI for
  the present ring (+1.5 / -1.5 / +1 / -1 %): on the side above the re-plan's phase is 0.013 to
  0.029 UI lower, on the side below 0.014 to 0.022 UI lower as well (no run at zero detuning, so
  no distance to the free-running phase is given). Neither limit was searched. The lockrange,
  model, loop, jitter and kick benches have not run on the re-plan.
- Power: +0.43 mA from vddh a ring at fast (measured above; +1.1 mW), about +0.37 mA at tt by the
  stage currents (0.84 to 0.93 mA in four stages; +0.9 mW a ring, +1.9 mW for both rings), inside
  the ring's 12 mW budget and the 90 mW row (55.4 / 44.4 / 67.0 mW in the README).
- The header's measured figures (fine steps code by code, presets, temperature coefficients)
  would need new runs.
