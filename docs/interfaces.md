# EMILC block interfaces

What each analog block may assume of its neighbours. The ports and their order are those of the
specification's block list; this page adds levels, loads and budgets. Every block is one
`.subckt` in `analog/NAME.sp` on kit devices only (sg13_lv_nmos/pmos, sg13_hv_nmos/pmos,
npn13G2, rppd, rsil, cap_cmim), with no ideal source, switch, delay or amplifier inside.

## Supplies and corners
- `vddh` 2.5 V +-5 % (HBT rings, injectors, CML dividers, CML side of the converter, bias).
- `vdd` 1.2 V +-5 % (pulse generator, converter output, spine, TSPC dividers, logic).
- Corners: tt (27 C), slow (ss, wcs, 105 C, vdd 1.14, vddh 2.375), fast (ff, bcs, 0 C, vdd 1.26,
  vddh 2.625). Every block must work at all three.

## Bias
- The bandgap block `bgr` sources 50 uA from `vddh` out of each of `ib0..ib11`. The current is
  vbg / R on rppd, so it follows the rppd corner (45.0 uA at slow, 55.7 uA at fast; schematic,
  `scripts/devsim benches/blocks/bgr_tb.sp slow|fast`, as the bandgap's header records): a block
  that sets a swing with an rppd load keeps it constant; a block that needs a fixed current must
  not rely on ib.
- Each biased block takes its `ib` pin into a diode-connected device to `vss` inside the block
  (an npn13G2 with emitter degeneration, or an NMOS), and mirrors it. The pin's voltage must lie
  within 0.4 to 1.8 V at every corner (the bandgap's compliance).
- Allocation in `emilc_top`: ib0 main ring, ib1 replica ring, ib2 main injector, ib3 replica
  (idle) injector, ib4/ib5 main-path dividers, ib6/ib7 replica dividers, ib8 main converter,
  ib9 replica converter, ib10/ib11 spare (each into a diode-connected dummy load).

## Signal levels
- CML (vddh domain), differential: each side swings between about `vddh - 0.05 V` (high) and
  `vddh - 0.40 V` (low); common mode about `vddh - 0.2 V`; at least 0.25 V single-ended swing at
  every corner. The ring's `op/on` and `xp/xn` are of this form; `cmldiv2` accepts it at its
  input and delivers it at its output (so two dividers chain, and a divider drives `cml2cmos`):
  high about `vddh - 0.07 V`, single-ended swing 0.30 to 0.41 V (slow to fast), at least 0.295 V
  at slow up to 4.4 GHz input (see "Output path" below).
- Codes (`c0..c2`, `f0..f6`, `en`) and all CMOS signals: 0 / `vdd` levels.
- `pulsegen` drives `pp/pn` (0 / vdd, complementary) straight into the bases of the injector's
  steering pair.

## Frequencies
- Ring 2.4 to 3.2 GHz in use; blocks that see it work from 1.8 to 4.4 GHz (band plan margin).
- First divider: input up to 4.4 GHz in the band plan; the ring reaches about 5 GHz at fast, so
  the divider is benched from 1.2 to 5.5 GHz. Second divider: up to 2.75 GHz. Converter, spine and
  the first TSPC stage: 450 MHz to 1.1 GHz. TSPC chain: each stage from its input down.
- Reference: 200 MHz, 1.2 V CMOS, fed by the benches through 50 ohm with 50 ps edges.

## Loads (what the next stage presents; benches load each block with it)
- Ring `op/on`: one `cmldiv2` input each (main: output path; replica: its own divide-by-4).
- Ring `xp/xn`: one injector's collectors (the replica's is idle).
- `cmldiv2` out: the next `cmldiv2` or a `cml2cmos` input.
- `cml2cmos` out: the spine's first repeater and the first `tspc_div2` (main path), or the first
  `tspc_div2` alone (replica path).
- `spine` taps: estimated wire and receiver loads inside the spine block.
- `tspc_div2` q: the next `tspc_div2`, or the logic's counter input (about 5 fF).

## Output path: dividers, converter, spine
Figures from the schematic: `scripts/devsim benches/blocks/cmldiv2_tb.sp`, `cml2cmos_tb.sp`,
`spine_tb.sp` at tt, slow and fast, 2026-12-19 (each block's header gives the full tables).
- `cmldiv2`: biased by the bandgap's ibK, its tail current follows vbg/R and its loads R, so the
  swing holds over the resistor corners: 0.30 to 0.41 V single-ended (slow to fast), duty of its
  op-on crossings 50.00 %, 4.4 mW at tt. It divides 1.2 to 5.5 GHz at every corner at 0.25 and
  0.35 V input. Every HBT stays at or under 1.34 V VCE at fast (BVCEO 1.6 V; the project keeps
  0.15 V in hand) and under 1 mA per emitter (3 mA allowed).
- `cml2cmos`: ip/in drive only the bases of two emitter followers (a few fF). Part of its
  current comes from `vddh` (the followers, about 0.11 mA), the rest from `vdd`; ib sets its
  differential pair's tail. Its output edges move by 0.027 ps (tt), 0.031 (slow) and 0.021
  (fast) per mV (peak to peak) of a 37 MHz common-mode tone on ip/in, 0.04 to 0.07 ps/mV at
  150 MHz, and about as much for a tone on vddh; a tone on its vdd moves them by 0.30 to 0.78
  ps/mV (a CMOS chain's delay). Duty of `out` 49.7 to 50.3 % over 450 to 1100 MHz and the three
  corners; under the kit's mismatch (scratch runs of the converter bench, up to 10 samples a
  corner) 49.2 to 50.5 % at `out` and 48.6 to 51.0 % at the spine's taps. It is AC-coupled
  inside: its first inverters' gates (nodes `g1p`, `g1n`) settle with a time constant of about
  10 ns after the operating point; a bench either waits about 80 ns or starts those gates at
  `vdd/2`.
- `spine`: the floorplan its wire loads assume, and its supply sensitivity, are below.

### Spine floorplan (an estimate; nothing is drawn)
- Basis: the specification names eight taps on estimated wire loads and gives no fabric
  floorplan. The estimate assumes the fabric takes its clock at eight entry points in a row along
  one edge, 150 um apart (t0 at x = 0 um, ..., t7 at x = 1050 um), with the converter at the
  middle (x = 525 um) 50 um from the spine's root. A drawn fabric replaces these numbers.
- Trunk: a balanced binary tree on Metal3/Metal4, 1 um wide with neighbours or shields at minimum
  spacing: root to two L1 nodes (300 um each way), each to two L2 nodes (150 um), each to two tap
  repeaters (75 um); then 50 um of Metal2 (0.5 um) from each tap repeater to its receiver input tK.
  The feed from the converter is 50 um of Metal2. Every tap sees the same wires and repeaters, so
  the nominal skew is 0 and the skew comes from mismatch alone.
- Wire figures (from the kit's extraction data, rounded up): trunk 0.2 fF/um and 0.10 ohm/um;
  Metal2 0.16 fF/um and 0.2 ohm/um; each tap's receiver an inverter of 2/4 um into 20 fF.
- Insertion delay from `in` to a tap: 342 ps (tt), 477 ps (slow), 257 ps (fast). Its slope
  against the spine's own vdd: 5.4 ps per % of vdd at tt, 8.0 at slow, 3.6 at fast (a 1 % drop
  alone: 5.6, 8.2, 3.7 ps). The converter adds about 5.8 ps per % at tt (8.9 slow, 3.8 fast; its
  tone run above). The jitter estimate must count both: at tt the path from the converter's
  input to a tap moves by about 11 ps per % of vdd.

## Power budget at typical (both supplies)
| block | budget |
|---|---|
| ring (each of two) | 12 mW |
| injector (each of two) | 5 mW |
| cmldiv2 (each of four) | 5 mW |
| cml2cmos (each of two) | 4 mW |
| spine with its tap loads | 8 mW |
| tspc_div2 (each of seven) | 0.3 mW |
| pulsegen | 1 mW |
| bgr with its twelve outputs | 3 mW |
The specification's limit for the whole is 90 mW.

## Wire loads
Estimated wire loads in schematics are plain capacitors (and, on long runs, plain resistors),
named `Cw...`/`Rw...`, with each estimate's length, layer and origin in a comment beside it. They
stand for wiring only; every designed resistor and capacitor is a kit device (rppd, rsil,
cap_cmim). A drawn block loses them, its extraction gives the real ones.

The one table of wire estimates. Every estimate in a schematic is a length times the figure of
its layer here; the figures come from the kit's Magic extraction deck
(`libs.tech/magic/ihp-sg13g2-extract.tech`, its typical style, with its high- and low-end
resistance styles as the range), for a line over field oxide with a neighbour at minimum spacing
on each side, the coupling to those neighbours counted as capacitance to ground (quiet
neighbours, the worse case for delay):

| layer, width | sheet resistance, ohm/sq: typical (low..high end) | area to substrate, aF/um2 | fringe to substrate, aF/um per edge | sidewall to one neighbour at minimum spacing, aF/um | estimate, fF/um |
|---|---|---|---|---|---|
| Metal1, 0.5 um | 0.110 (0.085..0.135) | 35.0 | 39.6 | 28.7 | 0.15 |
| Metal2, 0.5 um | 0.088 (0.073..0.103) | 18.2 | 34.8 | 41.0 | 0.16 |
| Metal3, 0.5 um | 0.088 (0.073..0.103) | 12.0 | 31.4 | 37.7 | 0.14 |
| Metal3/Metal4 trunk, 1.0 um (the spine) | 0.088 (0.073..0.103); 0.10 ohm/um used | 12.0 / 8.9, plus 67 to Metal2 under 30 % of it | 31.4 / 29.1 | 37.7 / 49.5 | 0.20 (0.17 rounded up, as the spine derives it) |

The estimate is width x area + 2 x fringe + 2 x sidewall (Metal2: 0.5 x 18.2 + 2 x 34.8 +
2 x 41.0 = 161 aF/um), rounded to two digits; a resistance is added (`Rw...`) where the line's
R times its load is not small against an edge (the spine's trunk). The extraction deck's
sidewall figure is taken as the coupling at minimum spacing. Uses: the ring's stage outputs,
60 um of Metal3 = 8.4 fF (analog/ring.sp until the ring was drawn: its extraction now carries
13.9 to 16.3 fF on each, all its wiring, layout/ring.py); the injector-to-ring wire, 80 um of
Metal3 = 11.2 fF a side, the parameter `cw_inj_ring` of analog/emilc_top.sp (in
analog/injector.sp until the injector was drawn), which every deck that holds an injector and a
ring also uses; the ring-to-first-divider wire, 60 um of Metal3 =
8.4 fF a side, the parameter `cw_ring_div` of analog/emilc_top.sp, which the tune bench's and
the loop's ring deck (benches/benchlib.py `RING_CIRCUIT`) also use, so the ring sees one load
everywhere; the other links of analog/emilc_top.sp (divider to divider and to the converter,
40 um of Metal3 = 5.6 fF a side; converter to the spine and the TSPC chain, 60 um of Metal3 =
8.4 fF; pulse generator to injector, 50 um of Metal3 = 7 fF a line; TSPC links, 20 um of Metal2 =
3.2 fF; ckm, ckr and clk to the logic, 100 um of Metal2 = 16 fF), which the benches that copy a
part of the top level read from that file (benches/benchlib.py `top_wire_load`); the divider's
internal wires (analog/cmldiv2.sp, 5 to 30 um of Metal1/Metal2 at 0.16 fF/um); the spine's
feeds, taps and trunk (analog/spine.sp).
