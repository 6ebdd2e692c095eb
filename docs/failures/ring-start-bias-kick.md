# Ring: the free-running frequency drifts for hundreds of ns after the start (the start's charge kick on ib, carried on by the DAC reference gd)

Fixed in analog/ring.sp and layout/ring.py (section "The fix, drawn" at the end): every tail
cascoded, gate on vdl. The sections before it are of the uncascoded ring.

Runs: `python3 benches/dev/ring_settle.py --out build/settle/NAME [options]`, 2026-12-21, the drawn
ring and injector extracted (`make layout` of bf0e951), the bandgap and first divider schematic,
the development corner headers (benches/dev/corner_tt, _slow, _fast.spice), injection off,
one transient from the operating point at a 5 ps step. The tt runs at band 6 fine 66 were made by
the script's scratch predecessor, whose deck held the same circuit (diffed; only the saved vectors
differ).

- What failed: the free ring reads different frequencies depending on when after its start it is
  read, and it is still moving after 400 ns. tt, band 6 fine 66 (`--stop-ns 400`): 3.11388 GHz
  over 1.2 to 4.7 ns (the window of benchlib.FreeRing: the preset search and the code tables),
  3.11074 over 10 to 20 ns, 3.10832 over 40 to 50 (the least), 3.10855 over 60 to 100, 3.10901
  over 100 to 120, 3.11124 over 380 to 400 ns, still rising by 0.002 % every 20 ns there. An
  exponential through the 20 ns windows from 260 to 400 ns (time constant 170 to 190 ns) puts the
  settled ring at about 3.1117 to 3.1118 GHz: the 4.7 ns window reads about +0.07 % from it, 60 to
  100 ns about -0.10 %, and neither is within 0.05 %. slow, band 7 fine 85 (`--corner slow
  --band 7 --fine 85`): 3.05662 (1.2 to 4.7 ns), 3.05688 (10 to 20), 3.05809 (60 to 100), 3.05853
  GHz (100 to 120 ns), still rising by 0.007 % in the last 15 ns; 300 ns (`--stop-ns 300`):
  3.06053 GHz over 280 to 300 ns, still rising by 0.005 % every 20 ns, vgr 1.1 mV and vdl 1.7 mV
  above the ib-held run's. fast, band 4 fine 82 (60 ns):
  3.22107 (1.2 to 4.7 ns), 3.21837 (10 to 20), 3.21654 GHz (40 to 60 ns), gd still 0.6 mV above
  its value at the start.
- Cause, with each node held at its operating-point value by a bench source in a copy of the deck
  (`--hold NODE=VOLTS`, a diagnostic; tt, band 6 fine 66, 120 ns):
  1. A charge kick on ib at the start. When the pairs start to switch, the mean of every tail node
     rises by about 0.13 V (tm1 1.453 V at the operating point, 1.585 V over 0 to 5 ns, 1.592 V
     settled), and the gate-drain capacitance of the 476 tail units carries that step onto their
     common gate ib: +9 mV within 0.5 ns (0.7669 against 0.7579 V), decaying with about 13 ns (ib's
     gate load, some 6 pF by the gate areas, on the 1/gm of mref at 50 uA): +6.2 mV at 5 ns, +2.0
     at 20, +0.2 at 50.
     With ib held at 0.75794 V the ring reads 3.11089 (1.2 to 4.7 ns), 3.11048 (10 to 20), 3.11054
     (60 to 100) and 3.11066 GHz (100 to 120): nearly all of the drift is gone.
  2. The fine DAC's reference gd carries the kick on for hundreds of ns. mcp copies ib into the
     pd / po1 mirror, and gd (the gates of the 508 sinks and of mdr, 3.4u x 4u each, some 23 pF by
     the gate areas with its 1.3 pF of cap_cmim and wire, on the 1/gm of mdr at 16.3 uA) settles with some 180 ns:
     +0.94 mV at 45 ns, +0.65 mV at 120 ns, +0.07 mV at 400 ns. More DAC current slows the ring at
     this code by about 0.08 % per mV of gd. With gd held (ib free): 3.11444, 3.11237, 3.11089 and
     3.11095 GHz over the same windows: the long tail is gone; what is left is ib acting on the
     tails directly (about +0.017 % per mV of ib), over in some 50 ns.
  3. The replica rail (vgr on the replica diode over 76 kohm of rpr with 0.94 pF; vdl on the
     follower with 36 pF) follows the same kick through po2: vdl +7.3 mV at 80 to 90 ns. With vgr held
     the ring moved by +0.011 % over 115 to 120 ns and by less earlier: a small share.
  4. HBT self-heating (time constant 4.9 ns in the kit's model: rth 11.3 K/mW, cth 0.43 pJ/K at
     Nx=1): a main-pair HBT sits 3.33 K above ambient at the operating point and 2.28 K once
     oscillating (latch 0.59 -> 0.33 K). With ib held, holding every HBT's rise at its settled
     value as well (`--heat-from`) moved the 1.2 to 4.7 ns reading by -0.011 % and the 10 to 20 ns
     one by +0.005 %: small, and physics the die has too.
  With ib held at slow (band 7 fine 85, `--hold ib0=op`, 60 ns): 3.05973 (1.2 to 4.7 ns), 3.05903
  (10 to 20), 3.05923 GHz (40 to 60 ns), against the free ring's 3.05853 at 100 to 120 ns.
- Fix (proposed, measured on a scratch variant of the extracted netlist, not drawn and not in
  analog/ring.sp: `--cascode`): an hv NMOS cascode on every tail, gate on vdl (main w=10u l=0.45u
  m=20, latch w=2u l=0.45u), so that the tail node's step at the start no longer reaches ib
  through the tails' gate-drain capacitance. tt, band 6 fine 66, 120 ns: the ib kick at most +1.8 mV in
  place of +9; 3.17641 (1.2 to 4.7 ns), 3.17487 (10 to 20), 3.17396 (40 to 50), 3.17403 (60 to
  100), 3.17418 GHz (100 to 120 ns): within 0.01 % from 40 ns on, +0.07 % in the 4.7 ns window
  (self-heating and the rest of the kick). The ring runs 2.0 % faster at this code (the tails'
  drains leave the tail node), the main tails' drains sit at 0.389 V, the latch tails' at 0.254 V
  (tt, 100 to 120 ns). slow, band 7 fine 85, 60 ns: 3.12789 (1.2 to 4.7 ns), 3.12718 (10 to 20),
  3.12711 GHz (40 to 60): +0.025 % and +0.002 % of the last 20 ns, the ring 2.2 % faster than the
  uncascoded ring's 3.0592 with ib held; but the latch tails' drains sit at 0.173 V there (main 0.338 V):
  the latch cascode needs more width. fast, band 4 fine 82, 60 ns: 3.30264, 3.30131, 3.30063 GHz:
  +0.061 % and +0.021 % (the uncascoded ring +0.141 % and +0.057 %) (self-heating is larger at 0 C: 3.40 -> 2.65 K), drains 0.460 / 0.335 V.
  Still to do before it is the ring's: the drawing (layout/ring.py) with DRC and LVS, the
  tune rows at the three corners, the headroom at slow and fast, the kick and model benches.
- What a bench may not read meanwhile: the ring with ib held at its own operating-point voltage
  is not the settled free ring. At tt its 4.7 ns window reads 3.11089 GHz, about -0.03 % from the
  extrapolated settled ring, but at slow it settles at 3.0592 GHz while the free ring is already
  at 3.06053 after 300 ns and still rising (-0.04 % and more). The free ring read at 60 to 100 ns
  is -0.10 % off at tt. A start from the oscillating steady state (an .ic of every node from one
  long run a band) was not tried. Until the tails are cascoded, no window of 100 ns or less read
  here is within 0.05 % of the settled ring at tt or slow.

## The fix, drawn (analog/ring.sp, layout/ring.py; the extracted ring unless a figure says schematic)

- Cascodes: hv NMOS w=4u l=0.45u, m=50 on each main tail (0.60 mA on 200 um) and m=4 on each
  latch tail (48 uA on 16 um), gate on vdl, drain on tmk / tlk, source on the tail's drain
  ctmk / ctlk. The DAC's steering drains stay on tmk and tlk. Drawn as one row over the tails
  (the main cascode's 50 fingers and the latch one's 4), the tails' drains on two new Metal4
  straps, vdl brought to the tiles as a new line of the strip (shielded like the others).
- The tails counted up, 112 -> 126 units (main) and 7 -> 8 (latch; 10 in the band plan below): with their drains at
  0.39 V in place of 1.45 V a unit carries 11 % less (op of the settling deck, schematic:
  112 units gave 532.1 / 476.9 / 600.6 uA at tt / slow / fast against 600.1 / 532.6 / 678.9
  uncascoded), which cut the main tail's current by 11 % where the band plan was set for 0.60
  mA; with 126 units 597.7 uA at tt, 535.5 at slow (latch 38.06 / 34.13 uA).
- Headroom at the operating point (`python3 benches/dev/ring_settle.py --op --ring
  analog/ring.sp --corner C --temp T --out build/hr3/C_T`, schematic of 8eb280a, band 6 fine 66,
  the PSP model's vdss; Vds - Vdsat, least over the eight tails / the eight cascodes): tt 27 C
  0.222 / 0.913 V; slow 0 C 0.149 / 0.864; slow 105 C 0.141 / 0.878; fast 0 C 0.297 / 0.953;
  fast 105 C 0.264 / 0.996 V. The main tails' drains 0.389 V at tt, 0.334 V at slow 105 C
  (Vdsat 0.193), the latch tails' (the same current density) 1.5 to 2 mV higher. Oscillating,
  within 5 mV of the op (ctm1 over the last 20 ns of the runs below: 0.393 / 0.338 / 0.462 V).
- Settling (`python3 benches/dev/ring_settle.py --out build/settle/C --corner C --band B --fine F
  --stop-ns S`, 2026-12-21, the extraction of `make layout` on b8a9963: cascodes, 126 + 8 tail
  units, mdr m=10 and the band units of before; injection off, 5 ps step). Frequency (GHz) and
  its offset from the run's last 20 ns:

  | corner, code, run | 1.2-4.7 ns | 10-20 ns | 40-60 ns | 60-100 ns | last 20 ns |
  |---|---|---|---|---|---|
  | tt, band 6 fine 66, 120 ns | 3.59343 (+0.018 %) | 3.59289 (+0.003 %) | 3.59261 (-0.005 %) | 3.59269 (-0.002 %) | 3.59277 |
  | fast, band 4 fine 82, 120 ns | 3.84510 (+0.014 %) | 3.84465 (+0.003 %) | 3.84443 (-0.003 %) | 3.84449 (-0.002 %) | 3.84455 |
  | slow, band 7 fine 85, 300 ns | 3.41165 (-0.018 %) | 3.41102 (-0.036 %) | 3.41110 (-0.034 %) | 3.41129 (-0.028 %) | 3.41225 |

  ib's kick: +0.3 mV at tt over 1.2 to 5 ns (0.75825 against 0.75794 V settled; +9 mV
  uncascoded). Every window read here is within 0.05 % of the run's last 20 ns at every corner,
  the 4.7 ns window of benchlib.FreeRing included (+0.018, -0.018, +0.014 %), so FreeRing's
  window stays where it is (no CPU added). What is left: at tt and fast the HBTs' self-heating
  (the main HBT 3.11 K above ambient over 1.2 to 5 ns, 2.39 K settled, tt) makes the first
  nanoseconds read about 0.02 % fast; at slow a creep of +0.003 % every 30 ns is still there at
  300 ns (gd 0.14 mV down from 50 to 300 ns, vdl and vgr with it): the slow corner's ring has
  not settled within 0.001 % by 300 ns, and its 280 to 300 ns reading is the reference above,
  not an extrapolated end (the uncascoded ring rose 0.13 % over the same span).
- The ring with cascodes runs some 13 to 18 % faster than before at the same code (band 6 fine
  66 at tt: 3.5928 GHz against 3.1117 extrapolated uncascoded): the tail node no longer carries
  the tails' drains (tm1 150 fF before, extracted), so the tail current reaches the pairs with
  less of it spent on that node at each switching. That moved the tune rows (bench tune on the
  extraction of b8a9963, `signoff sim signoff/emilc.toml tune --corner C`, 2026-12-21):
fmin / fmax GHz, least overlap %, least band step %, largest fine step % (the rows: fmin at
  most 2.4, fmax at least 3.2, overlap at least 50, band step at least 5, fine step at most 0.3):

  | ring | tt | slow | fast |
  |---|---|---|---|
  | uncascoded (README's tune on the drawn ring, 56e7a09 / bada07d) | 1.7488 / 3.8006 / 75.9 / 6.24 / 0.2533 | 1.4834 / 3.4012 / 77.6 / 6.45 / 0.2895 | 2.0533 / 4.2893 / 75.8 / 5.83 / 0.2402 |
  | cascoded, the band plan of before (b8a9963) | 2.0292 / 4.3509 / 77.02 / 5.13 / 0.2902 | 1.6809 / 3.7976 / 75.12 / **4.93** / **0.3163** | **2.425** / 4.967 / 80.50 / **4.96** / 0.285 |
  | mdr m=11, cb0 5.3u, cb6 2.7u (8b92b17) | 1.9549 / 4.3062 / 63.96 / 5.67 / 0.2744 | 1.617 / 3.7588 / 63.72 / 5.18 / **0.3005** | 2.354 / 4.9146 / 69.44 / 5.56 / 0.2674 |
  | mdr m=12, latch floor 10 units, cb0 5.3u, cb6 2.85u (8eb280a) | 1.9582 / 4.2288 / 59.37 / 6.01 / 0.2478 | 1.6195 / 3.6922 / 59.07 / 5.27 / 0.2754 | 2.3598 / 4.8258 / 65.54 / 5.73 / 0.2407 |

  The band steps at fine 0 (b8a9963, slow): 11.62 9.92 8.94 7.00 6.39 6.21 4.93 %: the top step
  is the one that fell. The largest sampled fine step is 95 -> 96 of band 3 at every corner; the
  mean step over band 0 at slow was 0.3019 % on b8a9963 (so unsampled steps there exceeded 0.3 %)
  and is 0.2746 % on 8eb280a. Each change and why:
  1. mdr m=10 -> 12: one LSB is 1/12 of po1's current in place of 1/10 (-17 %), for the fine
     step at slow (0.3163 %); it shrinks the fine range, so the overlap falls (77 -> 59 % at slow).
  2. cb0 4.15 -> 5.3 um (26.5 -> 43 fF): band 0's lowest code at fast ran at 2.425 GHz, over the
     range row's 2.4; unit 0 is in at band 0 only. 5.8 um was tried: TM1.b (TopMetal1 notch,
     1.64 um) against bank n's riser strip, since the bank's units then shift west by 0.5 um.
  3. cb6 2.47 -> 2.85 um (9.5 -> 12.6 fF): the step into band 7 (4.93 % at slow).
  4. Latch floor 7 (8 with the cascodes) -> 10 units: the smaller DAC unit left more of the
     stage's current in the main pair at fine 0, and the lowest code ran faster (fast 2.354 GHz
     with mdr m=11): two more units, one double strip in the middle tail row.
  The tails' 126 units, the cascodes and the fine lines' drivers and shields are the same in
  every row of the table.
- The DAC's mismatch (`signoff sim signoff/emilc.toml dacmm --corner tt`, 8eb280a, 2026-12-21):
  dac_match 0.2967 % (0.2794 % before, bada07d), 0 of 100 samples non-monotonic: met, with 1 %
  to spare. The smaller unit (1.35 uA in place of 1.6) matches less well at the same area.
- Lock range at slow (`signoff sim signoff/emilc.toml lockrange --corner slow`, on the extraction
  of 8b92b17: mdr m=11, latch floor 8, cb6 2.7u; not rerun on 8eb280a): 1.5 % (row lock_range,
  at least 1 %; 1.2 % before, README).
- The ring's configuration (`signoff run signoff/ring.toml -j 1`, 8eb280a, 2026-12-21): SIGNOFF
  PASS (lock, DRC, LVS, extraction, spec); ringx (band 7 fine 127, extracted) 4.2406 / 3.6834 /
  4.8833 GHz at tt / slow / fast (3.8144 / 3.3951 / 4.3642 before); area 180950 um2 (168010).
- Not run on the cascoded ring: the kick bench (`make kick`), the model, loop, jitter and match
  benches, `make tune` (every code; the CI's sampled codes only here), the fault benches of the
  patched copies (only their DRC and LVS), and any run at 0 C or 105 C other than the headroom's
  op. The settling runs above are of b8a9963 (mdr m=10, latch floor 8, the band units of before);
  on 8eb280a's extraction only tt was run again (`--out build/settle2/tt`, band 6 fine 66, 120
  ns): 3.55316 (1.2 to 4.7 ns, +0.015 %), 3.55274 (10 to 20, +0.003 %), 3.55250 (40 to 60,
  -0.004 %), 3.55256 (60 to 100, -0.002 %), 3.55263 GHz (100 to 120 ns); slow, band 7 fine 85,
  60 ns (`--out build/settle2/slow60`): 3.37375 (1.2 to 4.7 ns, +0.021 % of 40 to 60 ns),
  3.37298 (10 to 20, -0.002 %), 3.37306 GHz (40 to 60 ns); fast, band 4 fine 82, 120 ns
  (`--out build/settle2/fast`): 3.79068 (+0.010 %), 3.79036 (+0.001 %), 3.79023 (-0.002 %),
  3.79026 (-0.001 %), 3.79031 GHz over the same windows as tt. No 300 ns run on it.

