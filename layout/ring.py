#!/usr/bin/env python3
"""EMILC ring (analog/ring.sp) drawn on KLayout's module with the kit's PCells.

Run: $PYTHON_EXE layout/ring.py [--png docs/img/ring_layout.png]   (writes build/gds/ring.gds)

Floorplan (um; x to the right, y up; the origin is the centre of the four stage tiles):

    strip: bias and |  tile 1 (stage 1)          |  tile 2 (stage 2, mirrored in x)
    1.2 V rail block|  DAC: steering 0..4 rows,  |  DAC rows
    (y > 68), band  |  16 sink rows, steering    |
    decoder and its |  6/5 rows, cascode row,    |
                    |  5 tail rows               |
    pull-ups, fine- |  band banks n (lower), p   |  band banks
    bit drivers     |  loads, l1 m1 | m2 l2 row -> lanes -> row       (y = 0 is the centre line)
    (y < -126),     |  tile 4 (stage 4, mirrored in y) | tile 3 (stage 3, turned by 180 degrees)
    vertical lines  |                                    xp, xn out on Metal5 at the east edge

- The four stages are equal tiles (one cell, ring_stage) around the centre, so every stage's
  output wire is the same kind of hop across one tile edge: stage 1 -> 2 and 3 -> 4 cross the
  vertical centre line on Metal5 lanes under the HBT rows, stage 2 -> 3 and 4 -> 1 cross the
  horizontal centre line on Metal4 into the next row (the hop functions give their lengths).
- Each stage is two mirror images about its axis XA (docs/failures/layout-ring-output-balance.md):
  the row l1 m1 | m2 l2, the s_n half left of the axis and the s_p half right of it; each
  collector up a Metal3 riser on its HBT's outer side to its half's Metal3 bus, the loads above
  the row with Metal3 jogs down to the buses, the latch's cross wires (B(l1) -> s_p, B(l2) ->
  s_n) on Metal4 over the buses, crossing once; tm a bar between the main pair's emitters and up
  the axis, tl a bar under the row from the latch's emitters. The two band banks lie one above
  the other (n next to the buses, p above it, reached by a TopMetal1 strip beside bank n), which
  leaves s_p about 1 fF heavier than s_n.
- The substrate ties: contacts and Metal1 on the npn13G2 PCells' own p+ rings (2.7 um from each
  emitter's centre line), strapped to the vss spine.
- Currents at the project's 1 mA per um of thin metal (a via counted as its 0.19 um side): tm
  (0.60 to 0.80 mA) 0.8 um of Metal2 and Metal4 with six vias a level at its strap's foot, tl
  (up to 0.24 mA) 0.3 to 0.4 um, each collector three Via1 and 2 x 2 vias a level (a main HBT's
  average 0.40 mA), each load head three via stacks (0.42 mA), vddh a 1.7 um Metal5 rail in
  each tile, vss a 3.3 um Metal1 spine at each tile's outer edge.
- The tails: 136 fingers (5 rows of 27, 27, 27, 27, 28; the latch tail's 10 units as one double
  strip in the middle of every row, so that both tails see the same gradient), their drains on Metal2 tracks to two Metal4 straps at the tile's inner
  side (ctm 0.8 um, ctl 0.4 um); above them one row of cascodes (gate vdl): the main tail's 50
  fingers of w=4u l=0.45u from the rows' west end (strips ctm tm ctm ..., ctm down to a 0.8 um
  Metal2 track under the row and tm up to a 0.8 um track above it, each with 2 x 2 vias a level
  at its strap: they carry the main tail's 0.60 mA) and the latch tail's 4 east of them (0.2 um
  tracks, 38 uA); their gate bar on a Metal3 line across the tile, which joins the strip's vdl
  line (Metal4, the last of the strip's vertical lines, with a vss shield beside it like every
  other; vdl reaches it on Metal3 from the bias block's vdl spine).
- The DAC: 127 unit sinks
  (w=3.4u l=4u, gate gd) in 16 rows of 8 (the top one 7): a row is vss u6 vss ub vss ub vss u6 vss,
  bit 6 in every row's outer double strips, bits 3 to 5 in the inner ones of rows symmetric about
  the middle of rows 0..13 (rows {3, 10}, {1, 5, 8, 12} and the other eight), bit 2 in row 14
  and bits 1 and 0 in row 15, next to the steering rows of bits 0 to 4, so that their u straps
  stay short; the steering pairs (w=0.3u) in 10 rows centred on the array's middle: bits 6 and 5
  (three rows and two) between the cascodes and the sinks, bits 4 to 0 above the sinks.
  A bit's u node hangs on the tail it steers to (docs/failures/layout-ring-dac-step.md): the u
  straps (Metal4, 1.4 um apart) run over the array's middle, each only between its own rows, and
  a row's inner-bit track reaches only its two middle strips. A dummy finger of the row's size at
  each end of every sink and tail row and of the reference row (gate and strips on vss); none on
  the cascode row (its devices are not matched to others).
- The strip: the band decoder (hv, rppd pull-ups) and the fine-bit drivers (lv CMOS on vdl, bit
  j's four inverters k_j = 3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8 times a unit, in proportion to each
  drawn line's whole load, side by side in a 14.5 um column, each in as many fingers as its
  widths need (PMOS at most 4 um, NMOS 2 um a finger; bit 6's line drivers 5), its drains joined
  on Metal1; each column with its cap_cmim pin load and, for bits 0 to 2, its two line loads,
  8.4 um apart up the column) at the bottom; the bias block (mcp, the hv
  PMOS mirror pd/po1/po2, mdr, mrp over rpr, the follower mfl and its bias mbl) with the
  decouplings at the top: cdl, vdl's lv NMOS gate (450 fingers of 10 x 2 um: a block of 150 in
  5 rows of 30, 72 x 65 um, and two more blocks west of it, one above the other (CDL_WEST); drain,
  source and body on vss, each row's strips up to a vss rail on its substrate tie, the west
  blocks' rails on a Metal1 bar down to the drivers' load rail, each finger's gate contacted on a
  poly bar under its row with a Metal1 strap over it, the west blocks' gate bars on one Metal3
  bar),
  and cgr (cap_cmim 25 um) and cgd (10 um) east of it; vdl down to the drivers on Metal5 west of
  the strip; the vertical Metal4 lines (ib, gd, f0p..f6n, bt0..bt6, vdl, 2.0 um apart) join both
  halves' lines, with a vss Metal4 shield between every two of them over their whole height
  (both ends on Metal1 rails to the tile spine), and the drivers' Metal2 bus to them has its
  tracks 1.26 um apart with a vss track between every two: a fine line's load no longer depends
  on what its neighbours do at a step (docs/failures/ring-fine-line-coupling.md; before, the
  lines lay 0.7 um apart, 0.42 um on the bus, with up to 75 fF between two of them).
- xp/xn (the injection nodes) are brought out at the ring's east edge, the side that faces the
  injector, on Metal5: xn's lane of stage 1 -> 2 goes on under stage 2's row (3.7 um above the
  centre line), xp's turns across the centre line and runs under stage 3's row (3.7 um below):
  45.95 and 47.35 um beyond the lanes' ends, 78.3 and 78.5 um from stage 1's buses, 7.4 um apart,
  crossing stage 2 -> 3's Metal4 drops and the rows' substrate rings and tl bars. Extracted, the
  extension adds 2.84 (xn) and 2.99 fF (xp): 0.062 fF/um, where the injector-to-ring wire is
  estimated at 80 um of Metal3 = 11.2 fF a side (cw_inj_ring in analog/emilc_top.sp, which bench
  ringx still adds at xp/xn).
- Fill: none drawn (the kit's density rules are a chip-level matter; signoff runs them only on
  cells with density = true).

Measured with the cascoded tails (8eb280a, 2026-12-21): `signoff run signoff/ring.toml --only
drc,lvs` DRC clean, LVS matched; area 180950 um2 (ring.area_um2; 168010 before the cascodes: the
cascode row and a fifth tail row in each tile, and vdl's line in the strip);
`signoff run signoff/ring.toml -j 1` SIGNOFF PASS, ringx 4.2406 / 3.6834 / 4.8833 GHz at tt /
slow / fast (extracted).
The figures below are of the layouts before the cascodes.

Measured (signoff 1.4, 2026-12-21, the layout of d2d2ca4 (vdl's decoupling the lv NMOS gate)
against analog/ring.sp of 07700a9 (the same devices as the schematic of c2b4bf3, whose changes
are comments); `signoff run signoff/ring.toml -j 1`: lock, DRC clean, LVS matched, extraction
capacitance only, ringx at the three corners, SIGNOFF PASS; the capacitances by layout/netcap.py
on that run's netlist, every capacitor on the net, couplings included; extracted):
- area 111677 um2 (123990 with the strip's lines 2.0 um apart and shielded, c4aa8a8; 157460 with
  the two west blocks of cdl, 5203d67; 168010 with the 14.5 um driver columns, b9f7ec5; each
  `signoff run signoff/ring.toml --only drc,lvs`, 2026-12-21, DRC clean, LVS matched) (ring.area_um2; the same with the four 40 um cap_cmim on vdl of d20621d,
  64129 before the new DAC), wiring 6972 fF (ring.wiring_fF; 6544 on d20621d: the gate array's
  straps and rails add 427 fF on vdl);
- stage outputs, fF: xp 20.08, xn 18.87 (with the edge route), s2p 16.23, s2n 15.20, s3p 17.05,
  s3n 16.09, op 15.29, on 14.07 (the same on d20621d); between a stage's two outputs 2.12 to
  4.11 (before the mirror images, on the layout of 7cc673d: xp 14.32, xn 16.32, s2p 14.25, s2n
  15.21, s3p 14.32, s3n 16.32, op 13.88, on 15.22);
- the DAC's u nodes, stage 1 (every stage the same within 0.01 fF), fF: u10 2.22, u11 3.08,
  u12 5.86, u13 15.15, u14 25.80, u15 37.74, u16 84.22 (1 to 64 units: 2.22 to 1.18 fF a unit);
  the largest coupling between two of them u14-u16 8.58; the tails tm1 150.13, tl1 111.39 (all
  the same on d20621d);
- the bit lines (wiring only; their cap_cmim loads are devices), fF: f0p/f0n 156.8/154.1, f1p
  179.9/176.7, f2p 179.7/175.8, f3p 180.5/176.4, f4p 175.0/167.8, f5p 183.1/180.0, f6p
  246.8/239.3 (up to 75 fF of it to the next bit's line); with the shields of c4aa8a8 (the
  same netcap on `make layout`'s extraction, 2026-12-21): 103.0/105.0, 104.3/106.2, 107.7/108.6,
  111.5/112.2, 126.9/124.6, 143.9/149.3, 213.7/220.9, of which 4.3 to 5.1 fF to another bit's
  line (the steering rows' facing bars in the tiles, f_jp to f_(j+1)n) and the rest to vss and
  to the bit's own complement; the pins f0..f6 1.4 to 2.9; gd 1668.7, 1647.4 with the shields
  (all the same on d20621d); vdl 588.3
  (wiring only, the gate's own capacitance is the device's; 161.5 on d20621d);
- ringx (band 7 fine 127, the ring alone in its loop loads, the extraction of the layout named;
  bench ringx of `signoff run signoff/ring.toml`, or `signoff sim signoff/ring.toml ringx
  --corner C`; the row: at least 3.2 GHz): this layout (d2d2ca4, in the run above; 2026-12-21):
  tt 3.8144, slow 3.3951, fast 4.3642 GHz (over its window's second half 3.8167, 3.3952,
  4.3674); the layout of d20621d (vdl on the four cap_cmim; 2026-12-21): tt 3.8143, slow
  3.3951, fast 4.3642 GHz, the same in `signoff run signoff/ring.toml -j 1` on 8789fc9;
  the layout of 1b393df (these stage tiles and hops, the old DAC;
  2026-12-21): tt 3.7918, slow 3.3819 GHz; of df4f7b1 (before the mirror images and the edge
  route; 2026-12-21): tt 3.9237 GHz; of aeb01b4 (2026-12-20): tt 3.9742, slow 3.5269, fast
  4.5303 GHz.
- The fine lines on this layout (b9f7ec5; extracted; 2026-12-21): every line of every bit crosses
  within 6 ps of the others at 63 -> 64 and 11 ps at 64 -> 63 at tt, slow and fast
  (`scripts/devsim benches/blocks/ring_step_x_tb.sp C`); ringx slow 3.395 GHz (`signoff sim
  signoff/ring.toml ringx --corner slow`); the kick bench of then (`make kick`, since folded into the model bench) 0.0004 UI at tt,
  0.0011 UI at slow and 0.0012 UI at fast (docs/failures/ring-fine-line-coupling.md). With
  tests/faults/ring_dac_bit6_driver.patch on a copy of the tree: DRC clean, LVS matched, bit 6's
  lines 367 / 380 ps after the others' (tt).
- The fault patches that touch this script (tests/faults/ring_band_switch_length.patch,
  ring_band6_decoder.patch, ring_dac_bit6_driver.patch), each on a clean copy of the tree with
  the patch applied: DRC clean and LVS matched against the patched schematic (`signoff run
  signoff/ring.toml --only drc,lvs`, 2026-12-21, on d2d2ca4's layout and again on 54ef72e's).
- The same GDS in `signoff run signoff/ring.toml -j 1` on 54ef72e (analog/ring.sp of ee2ef9c,
  the same devices; 2026-12-21): SIGNOFF PASS, ringx tt 3.8144, slow 3.3951, fast 4.3642 GHz,
  area and every capacitance above the same.
"""
import argparse
import math
import os
import sys

import klayout.db as db

P = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [P, P + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# ---- sizes, named as in analog/ring.sp ---------------------------------------------------------
WU, LU = 4.0, 1.0          # tail unit (and mref unit)
WD, LD = 3.4, 4.0          # DAC unit sink (gate gd)
WS, LS = 0.3, 0.45         # steering switch per unit
CB = [5.3, 3.87, 3.68, 3.26, 3.04, 2.88, 2.85]   # band units cb0..cb6 (square cap_cmim sides)
WB = [3.9, 3.4, 3.1, 2.4, 2.1, 1.9, 1.4]          # band switches wb0..wb6
LB = LS                    # the band switches' length (l={ls} in analog/ring.sp)
M_MAIN, M_LATCH = 126, 10  # tail units of the main and latch tails
TAIL_ROWS = (27, 27, 27, 27, 28)   # their fingers a row
RL_W, RL_L = 2.0, 3.7      # loads rppd
RP_W, RP_L = 0.5, 380.0    # pull-ups of drivers and decoder (drawn as 4 x 95 um in series)
NSEG = 4
# band decoder: bt_k pull-down networks (each a list of series stacks of code inputs)
DEC = {0: [['c0'], ['c1'], ['c2']], 1: [['c1'], ['c2']], 2: [['c2'], ['c1', 'c0']], 3: [['c2']],
       4: [['c2', 'c1'], ['c2', 'c0']], 5: [['c2', 'c1']], 6: [['c2', 'c1', 'c0']]}

# ---- layers ------------------------------------------------------------------------------------
LAY = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), nSD=(7, 0), M1=(8, 0), M2=(10, 0),
           pSD=(14, 0), V1=(19, 0), V2=(29, 0), M3=(30, 0), NW=(31, 0), TGO=(44, 0), V3=(49, 0),
           M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0), TM1=(126, 0))
TXT = {'M1': (8, 25), 'M2': (10, 25), 'M3': (30, 25), 'M4': (50, 25), 'M5': (67, 25),
       'TM1': (126, 25)}
PIN = {'M1': (8, 2), 'M2': (10, 2), 'M3': (30, 2), 'M4': (50, 2), 'M5': (67, 2)}
MET = ['M1', 'M2', 'M3', 'M4', 'M5']


def um(v):
    return '%gu' % v


class Draw:
    """Shapes into one cell, in um, through an optional transformation (a tile's frame)."""

    def __init__(self, ly, cell, trans=None):
        self.ly, self.cell = ly, cell
        self.t = trans or db.DCplxTrans()
        self.L = {k: ly.layer(*v) for k, v in LAY.items()}
        self.T = {k: ly.layer(*v) for k, v in TXT.items()}
        self.Pn = {k: ly.layer(*v) for k, v in PIN.items()}

    def box(self, l, x0, y0, x1, y1):
        b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.L[l]).insert(b.transformed(self.t))

    def hline(self, l, x0, x1, y, w):
        self.box(l, x0, y - w / 2, x1, y + w / 2)

    def vline(self, l, x, y0, y1, w):
        self.box(l, x - w / 2, y0, x + w / 2, y1)

    def label(self, l, x, y, text):
        p = self.t * db.DPoint(x, y)
        self.cell.shapes(self.T[l]).insert(db.DText(text, db.DTrans(db.DVector(p.x, p.y))))

    def place(self, name, x, y, rot=0, **params):
        c = self.ly.create_cell(name, 'SG13_dev', params)
        t = self.t * db.DCplxTrans(1, rot, False, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(c.cell_index(), t))

    def via(self, k, x, y):
        """one via between metal k and k+1 (k = 1..4), or TopVia1 (k = 5)"""
        h = 0.21 if k == 5 else 0.095
        self.box('TV1' if k == 5 else 'V%d' % k, x - h, y - h, x + h, y + h)

    def stack(self, x, y, lo, hi, flat=False, skip=()):
        """vias from metal lo up to metal hi at (x, y), with landing pads. flat: the Metal2 pad is
        0.72 x 0.20 (on an HBT's collector or base strip, next to its emitter's Metal2)"""
        for k in range(lo, hi):
            self.via(k, x, y)
        for k in range(lo, hi + 1):
            if k in skip:
                continue
            if k == 1:
                self.box('M1', x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            elif k == 2 and flat:
                self.box('M2', x - 0.36, y - 0.10, x + 0.36, y + 0.10)
            else:
                self.box(MET[k - 1], x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def pcont(self, x, y):
        """poly contact: poly pad 0.30, contact 0.16, Metal1 pad 0.31 (M1.d area)"""
        self.box('GatPoly', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box('M1', x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def ptap(self, x0, x1, yc):
        """a horizontal substrate tie (p+ Activ with contacts) under a Metal1 rail at yc"""
        self.box('Activ', x0, yc - 0.39, x1, yc + 0.39)
        self.box('pSD', x0 - 0.03, yc - 0.42, x1 + 0.03, yc + 0.42)
        n = int((x1 - x0 - 0.32) / 0.36) + 1
        for i in range(n):
            cx = x0 + 0.16 + 0.08 + i * 0.36
            if cx + 0.08 > x1 - 0.14:
                break
            self.box('Cont', cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        self.box('M1', x0 + 0.1, yc - 0.25, x1 - 0.1, yc + 0.25)

    def ntap(self, x0, x1, yc):
        """a horizontal n-well tie (n+ Activ with contacts) under a Metal1 rail at yc"""
        self.box('Activ', x0, yc - 0.39, x1, yc + 0.39)
        for i in range(int((x1 - x0 - 0.32) / 0.36) + 1):
            cx = x0 + 0.24 + i * 0.36
            if cx + 0.08 > x1 - 0.14:
                break
            self.box('Cont', cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        self.box('M1', x0 + 0.1, yc - 0.25, x1 - 0.1, yc + 0.25)

    def vtap(self, xc, y0, y1):
        """a vertical substrate tie under a Metal1 spine at xc"""
        self.box('Activ', xc - 0.39, y0, xc + 0.39, y1)
        self.box('pSD', xc - 0.42, y0 - 0.03, xc + 0.42, y1 + 0.03)
        n = int((y1 - y0 - 0.32) / 0.36) + 1
        for i in range(n):
            cy = y0 + 0.24 + i * 0.36
            if cy + 0.08 > y1 - 0.14:
                break
            self.box('Cont', xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
        self.box('M1', xc - 0.25, y0 + 0.1, xc + 0.25, y1 - 0.1)


# ---- a row of MOS fingers ----------------------------------------------------------------------
def mosrow(d, x0, y0, wf, l, ng, strips, gates, tracks, bars, kind='nmosHV', dummies=False):
    """One PCell of ng fingers (wf each) at (x0, y0), wired as the rows of the DAC are:
    strips[k] = (net, 'up' | 'down' | 'mid'): strip k runs up or down to its net's track (a Metal2
    line, or a Metal1 rail for vss), or lands in the middle of the active on a Metal2 line;
    gates[f] = 'up' | 'down': finger f's poly joins the poly bar above or below the active, whose
    contact at the row's right end lands on a Metal3 line (drawn by the caller).
    tracks: {net: ('M1' | 'M2', y)}; bars: {'up': y, 'down': y}. Returns the strips' x and the
    bar contacts' x. dummies: one dummy finger of the row's size at each end (a PCell of its own,
    0.3 um of Activ space from the row at the left, beyond the bar contact at the right), its
    gate and both strips on the vss rail (tracks['vss'], Metal1), one ThickGateOx over all."""
    p = l + 0.38
    d.place(kind, x0, y0, w=um(wf * ng), l=um(l), ng=ng)
    sx = [x0 + 0.15 + k * p for k in range(ng + 1)]
    for k, (net, mode) in enumerate(strips):
        x = sx[k]
        if mode == 'mid':
            d.stack(x, y0 + wf / 2, 1, 2)
            continue
        lay, yt = tracks[net]
        ye = y0 + wf if mode == 'up' else y0
        d.vline('M1', x, ye, yt, 0.16)
        if lay == 'M2':
            d.stack(x, yt, 1, 2, skip=(2,))     # the 0.2 um track is the via's Metal2
    xpc = sx[-1] + 0.6
    for side in ('up', 'down'):
        fs = [f for f in range(ng) if gates[f] == side]
        if not fs:
            continue
        yb = bars[side]
        for f in fs:
            gx = x0 + 0.34 + f * p
            if side == 'up':
                d.box('GatPoly', gx, y0 + wf + 0.1, gx + l, yb + 0.15)
            else:
                d.box('GatPoly', gx, yb - 0.15, gx + l, y0 - 0.1)
        d.box('GatPoly', x0 + 0.34 + fs[0] * p, yb - 0.15, xpc + 0.15, yb + 0.15)
        d.pcont(xpc, yb)
        d.stack(xpc, yb, 1, 3)
    if dummies:
        yv = tracks['vss'][1]
        xl, xr = x0 - 0.3 - (p + 0.3), xpc + 0.6
        for xd in (xl, xr):
            d.place(kind, xd, y0, w=um(wf), l=um(l), ng=1)
            for xs in (xd + 0.15, xd + 0.15 + p):
                d.vline('M1', xs, yv, y0, 0.16)
            yg = y0 + wf + 0.45            # the gate up to a contact, on Metal1 to its left strip
            d.box('GatPoly', xd + 0.34, y0 + wf, xd + 0.34 + l, yg + 0.15)
            d.pcont(xd + 0.34 + l / 2, yg)
            d.vline('M1', xd + 0.15, y0 + wf, yg + 0.1, 0.16)
            d.hline('M1', xd + 0.07, xd + 0.34 + l / 2, yg, 0.2)
        d.hline('M1', sx[-1], xr + p + 0.3, yv, 0.6)
        d.box('TGO', xl - 0.27, y0 - 0.52, xr + p + 0.57, y0 + wf + 0.52)
    return sx, xpc


# ---- the stage tile ----------------------------------------------------------------------------
WT = 55.0                  # tile width
X_SPINE = 0.8              # vss Metal1 spine (1.0 wide) at the tile's outer edge
X_TM, X_TL = 2.0, 3.1      # Metal4 straps of the tail nodes (tm 0.8 um wide, tl 0.4 um)
X_ROW = 6.5                # DAC rows start here (their left dummies left of it)
X_SINK2 = 10.0             # the sink rows' first strip (their dummies 5.3 um left of it)
X_MID = X_SINK2 + 0.15 + 4 * (LD + 0.38)   # the sink array's middle (its 5th strip, vss)
# Metal4 straps of the DAC's u nodes over the middle of the array, 1.4 um apart, bits in x order
# 6 4 2 3 1 5 0 (bit 0's single strip ends the top sink row on the right)
X_U = [X_MID - 4.2 + 1.4 * [6, 4, 2, 3, 1, 5, 0].index(j) for j in range(7)]
YH = 5.6                   # HBT row centre
YC, YB = YH + 1.13, YH - 1.14   # collector and base strips
# The stage is drawn as two mirror images about the axis XA: the s_n half (x < XA: l1, m1, the
# s_n bus, load and risers) and the s_p half (x > XA: m2, l2, ...), row l1 m1 | m2 l2
XA = WT - 13.45
XL1, XM1, XM2, XL2 = XA - 9.45, XA - 3.15, XA + 3.15, XA + 9.45
HX = [XL1, XM1, XM2, XL2]
XB_M1, XB_M2 = XA - 2.4, XA + 2.4   # the inputs: m1's and m2's base contacts (inner side)
XD_N, XD_P = XA - 3.6, XA + 3.6     # the outputs' drops to the next stage (Metal4)
YBUS = YH + 2.3            # s_n and s_p buses (Metal3, mirror images)
Y_C1, Y_C2 = YBUS + 0.8, YBUS + 1.5   # the latch's cross wires (Metal4): B(l1) -> s_p, B(l2) -> s_n
RL_Y = 10.3                # the loads' body bottom (above the HBTs' substrate rings)
Y_HB = RL_Y - 0.28         # the loads' bottom heads (Metal3 jogs down to the buses)
Y_VDD = RL_Y + RL_L + 0.28   # the loads' top heads, on the vddh Metal5 rail
Y_VDD_LO, Y_VDD_HI = Y_VDD - 0.85, Y_VDD + 0.85   # the rail's edges (1.7 um)
Y_TL, Y_TM = 10.65, 11.49  # tl and tm runs (Metal2) to the straps, between the loads' heads
Y_TLB = YH - 2.0           # tl's bar under the row (Metal2), from E(l1) and E(l2)
X_TLR = XL1 - 3.6          # tl's riser (Metal2) left of the row
XR_N, XR_P = XA - 7.3, XA + 5.3    # loads (left edge of the 2 um body), mirror images
YK0 = 16.9                 # band bank n (MIM bottom)
YKN = YK0 + 9.6            # band bank p
X_VP = XA + 9.55           # bank p's TopMetal1 strip right of bank n, its riser from s_p
X_VN = 2 * XA - X_VP       # bank n's riser from s_n (the mirror image of bank p's)
Y_LV, Y_LP, Y_LN = 0.35, 2.5, 3.7   # lanes (Metal5) under the row: stage 2 -> 3 and 4 -> 1, and
#                            stage 1 -> 2, 3 -> 4 (s_p, s_n: over the substrate ring and the
#                            bases' strips, 5 um from the other half's lanes of stage 3 -> 4)



LINES = []                 # (net, layer, y) of the tile's lines that reach its outer edge x = 0


def bank_x():
    """right edges of the band units' MIMs, unit 0 (largest) nearest the inner edge"""
    xr, out = WT - 9.6, []
    for s in CB:
        out.append(xr)
        xr -= s + 1.8
    return out


def draw_bank(d, yb0, tm1_down):
    """seven units on one output: MIMs bottom-aligned at yb0, their TopMetal1 joined by a bar,
    each switch under its own unit (drain on the bottom plate through a stack in the plate's
    margin, source to the vss rail below, gate up to its band line above the bank)"""
    xr = bank_x()
    for i, s in enumerate(CB):
        xl = xr[i] - s
        d.place('cmim', xl, yb0, w=um(s), l=um(s))
        xs = xl + 0.3
        d.place('nmosHV', xs, yb0 + 0.3, w=um(WB[i]), l=um(LB), ng=1)
        xsd, xdd = xs + 0.15, xs + 0.53 + LB                   # source and drain strips
        d.vline('M1', xdd, yb0 - 0.3, yb0 + 0.3, 0.16)       # drain down into the plate margin
        d.stack(xdd, yb0 - 0.3, 1, 5)
        d.vline('M1', xsd, yb0 - 1.0, yb0 + 0.3, 0.16)       # source to the vss rail
        yl = yb0 + 5.3 + 0.42 * i                             # band line bt_i
        gx = xs + 0.34
        d.box('GatPoly', gx, yb0 + 0.3 + WB[i] + 0.1, gx + LB, yl + 0.15)
        d.pcont(gx + LB / 2, yl)
        d.via(1, gx + LB / 2, yl)
    # TopMetal1 bar over all seven MIMs
    d.box('TM1', xr[6] - CB[6] + 0.185, yb0 + 0.2, xr[0] - 0.185, yb0 + 1.84)
    # vss rail and its tie under the bank, band lines above it (full tile width)
    d.hline('M1', X_SPINE, WT, yb0 - 1.0, 0.5)
    d.ptap(xr[6] - CB[6] - 0.6, xr[0] + 0.6, yb0 - 1.0)
    for i in range(7):
        d.hline('M2', 0.0, WT, yb0 + 5.3 + 0.42 * i, 0.2)
        LINES.append(('bt%d' % i, 'M2', yb0 + 5.3 + 0.42 * i))
    tm1_down()


def cont_line(d, x0, y0, x1, y1):
    """contacts (0.16 um, 0.36 um pitch) along a line from (x0, y0) to (x1, y1) (horizontal or
    vertical), 0.12 um in from its ends, with a Metal1 strip 0.26 um wide over them"""
    if y0 == y1:
        n = int((x1 - x0 - 0.24 - 0.16) / 0.36) + 1
        xs = x0 + (x1 - x0 - 0.16 - 0.36 * (n - 1)) / 2 + 0.08
        for i in range(n):
            d.box('Cont', xs + 0.36 * i - 0.08, y0 - 0.08, xs + 0.36 * i + 0.08, y0 + 0.08)
        d.box('M1', x0 + 0.07, y0 - 0.13, x1 - 0.07, y0 + 0.13)
    else:
        n = int((y1 - y0 - 0.24 - 0.16) / 0.36) + 1
        ys = y0 + (y1 - y0 - 0.16 - 0.36 * (n - 1)) / 2 + 0.08
        for i in range(n):
            d.box('Cont', x0 - 0.08, ys + 0.36 * i - 0.08, x0 + 0.08, ys + 0.36 * i + 0.08)
        d.box('M1', x0 - 0.13, y0 + 0.07, x0 + 0.13, y1 - 0.07)


# the npn13G2 PCell (Nx=1) draws a p+ substrate ring (Activ 0.5 um wide, x +-2.65..3.15 and y
# -3.13..-2.63, 3.08..3.58 about its emitter) with no contacts; the rings of the row abut
HR_X0, HR_X1, HR_YB, HR_YT = 2.65, 3.15, -2.88, 3.33


def hbt_ties(d):
    """the substrate ties of the HBT row: contacts and Metal1 on the PCells' own p+ rings (every
    HBT inside a contacted ring, its contacts 2.7 um from the emitter's centre), the row's ring
    tied to the vss spine by a Metal1 strap under the row (no current: 0.5 um)"""
    xl, xr = min(HX) - HR_X1, max(HX) + HR_X1
    yb, yt = YH + HR_YB, YH + HR_YT
    cont_line(d, xl, yb, xr, yb)
    cont_line(d, xl, yt, xr, yt)
    for x in HX:
        for xs in (x - 2.9, x + 2.9):
            if abs(xs - xl - 0.25) < 0.01 or abs(xs - xr + 0.25) < 0.01:
                cont_line(d, xs, yb + 0.25, xs, yt - 0.25)   # the row's two outer sides
                d.box('M1', xs - 0.13, yb, xs + 0.13, yt)
    for x in sorted(HX)[1:]:                                   # the shared sides (1.0 um)
        cont_line(d, x - HR_X1, yb + 0.25, x - HR_X1, yt - 0.25)
        d.box('M1', x - HR_X1 - 0.13, yb, x - HR_X1 + 0.13, yt)
    d.hline('M1', X_SPINE, xl + 0.4, yb, 0.5)


def collector_vias(d, x, side, hi):
    """an HBT collector strip (YC) up to its riser at x (Metal3 for hi = 3, Metal4 for hi = 4):
    three Via1 along the strip toward the emitter's centre (side = -1: the riser left of the
    strip's centre, +1 right of it), then 2 x 2 vias a level beside the riser, 4 x 0.19 um of
    via for at most 0.40 mA (a main HBT's average collector current)"""
    for i in range(3):
        d.via(1, x - side * 0.41 * i, YC)
    xa, xb = sorted((x - side * 0.82, x))
    d.box('M1', xa - 0.145, YC - 0.12, xb + 0.145, YC + 0.12)
    d.box('M2', xa - 0.145, YC - 0.10, xb + 0.145, YC + 0.10)
    xc = (x, x + side * 0.41)
    for k in range(2, hi):
        for xx in xc:
            for yy in (YC, YC + 0.41):
                d.via(k, xx, yy)
    xa, xb = sorted(xc)
    for m in MET[1:hi]:
        d.box(m, xa - 0.19, YC - 0.10, xb + 0.145, YC + 0.51)  if side > 0 else \
            d.box(m, xa - 0.145, YC - 0.10, xb + 0.19, YC + 0.51)


def draw_tile(ly, cell):
    d = Draw(ly, cell)
    # ---- HBT row l1 m1 | m2 l2, the two halves mirror images about XA
    for x in HX:
        d.place('npn13G2', x, YH, Nx=1)
    hbt_ties(d)
    # collectors: s_n = C(l1), C(m1) on the left bus, s_p = C(m2), C(l2) on the right bus, each up
    # a Metal3 riser on the HBT's outer side (a collector's average current is half its tail's: at
    # most 0.40 mA in a main HBT, 0.12 mA in a latch HBT)
    for x in (XL1, XM1):
        collector_vias(d, x - 0.75, -1, 3)
        d.vline('M3', x - 0.75, YC, YBUS, 0.38)
    for x in (XM2, XL2):
        collector_vias(d, x + 0.75, 1, 3)
        d.vline('M3', x + 0.75, YC, YBUS, 0.38)
    d.hline('M3', XL1 - 0.94, XA - 1.01, YBUS, 0.4)
    d.hline('M3', XA + 1.01, XL2 + 0.94, YBUS, 0.4)
    # the latch's cross wires (a base's current is under 10 uA: one via a level): B(l1) up on
    # Metal4 to Y_C1, across the axis, down on Metal3 onto s_p; B(l2) the same at Y_C2 onto s_n
    for xb, yc, xe in ((XL1 + 0.75, Y_C1, XA + 1.2), (XL2 - 0.75, Y_C2, XA - 1.2)):
        d.stack(xb, YB, 1, 4, flat=True)
        d.vline('M4', xb, YB, yc, 0.3)
        d.hline('M4', min(xb, xe) - 0.15, max(xb, xe) + 0.15, yc, 0.3)
        d.stack(xe, yc, 3, 4)
        d.vline('M3', xe, YBUS, yc, 0.38)
    # loads above the row: bottom heads on Metal3 jogs down to the buses, top heads on vddh
    for xr in (XR_N, XR_P):
        d.place('rppd', xr, RL_Y, w=um(RL_W), l=um(RL_L), b=0)
        for dx in (0.59, 1.0, 1.41):          # three via stacks a head: 0.42 mA a load
            d.stack(xr + dx, Y_HB, 1, 3)
            d.stack(xr + dx, Y_VDD, 1, 5)
        for m in MET[:3]:                     # each head's pads joined into one bar a level
            d.hline(m, xr + 0.4, xr + 1.6, Y_HB, 0.38)
        for m in MET:
            d.hline(m, xr + 0.4, xr + 1.6, Y_VDD, 0.38)
        d.vline('M3', xr + 1.0, YBUS, Y_HB, 0.6)
    # vddh: a Metal5 rail 1.7 um wide (it carries this tile's and the next tile's 0.84 mA, at an
    # assumed 1 mA per um of thin metal) over the loads' top heads
    d.box('M5', 0.0, Y_VDD_LO, WT, Y_VDD_HI)
    # tails: tm = E(m1)-E(m2), a Metal2 bar between the two emitters, up the axis and along to its
    # strap; tl = E(l1)-E(l2), down from each emitter to a bar under the row, up left of the row
    # and along to its strap (tl lower, so that neither crosses the other). tm carries the main
    # tail's 0.60 to 0.80 mA (fine 0 to 127): 0.8 um of Metal2 and Metal4 and six vias a level at
    # its strap's foot; tl the latch tail's 0.04 to 0.24 mA: 0.3 to 0.4 um, two vias
    d.hline('M2', XM1, XM2, YH, 0.8)
    d.vline('M2', XA, YH, Y_TM + 0.4, 0.8)
    d.hline('M2', X_TM - 0.4, XA + 0.4, Y_TM, 0.8)
    for x in (XL1, XL2):
        d.vline('M2', x, Y_TLB - 0.2, YH, 0.3)
    d.hline('M2', X_TLR - 0.2, XL2 + 0.15, Y_TLB, 0.4)
    d.vline('M2', X_TLR, Y_TLB - 0.2, Y_TL + 0.2, 0.4)
    d.hline('M2', X_TL - 0.2, X_TLR + 0.2, Y_TL, 0.4)
    for xs, yr, w, vy in ((X_TM, Y_TM, 0.8, (-0.41, 0.0, 0.41)), (X_TL, Y_TL, 0.4, (-0.41, 0.0))):
        vx = (-0.205, 0.205) if w > 0.5 else (0.0,)
        for k in (2, 3):
            for dx in vx:
                for dy in vy:
                    d.via(k, xs + dx, yr + dy)
        for m in ('M2', 'M3', 'M4'):
            d.box(m, xs - w / 2, yr + vy[0] - 0.19, xs + w / 2, yr + vy[-1] + 0.19)

    # ---- band banks
    # bank n (the lower one) comes down under itself to a Metal3 riser from the s_n bus; bank p
    # (the upper one) on a TopMetal1 strip right of bank n to the mirror image of that riser from
    # the s_p bus (not on the tile's inner edge: there it faced the next tile's, 1.9 um away)
    def down_n():
        d.box('TM1', X_VN - 0.82, YK0 - 1.94, X_VN + 0.82, YK0 + 1.84)
        d.via(5, X_VN, YK0 - 1.2)
        d.box('M5', X_VN - 0.31, YK0 - 1.51, X_VN + 0.31, YK0 - 0.89)
        d.stack(X_VN, YK0 - 1.2, 3, 5)
        d.vline('M3', X_VN, YBUS, YK0 - 1.2, 0.38)

    def down_p():
        d.box('TM1', X_VP - 0.82, YK0 - 1.94, X_VP + 0.82, YKN + 1.84)
        d.box('TM1', bank_x()[0] - 1.0, YKN + 0.2, X_VP, YKN + 1.84)
        d.via(5, X_VP, YK0 - 1.2)
        d.box('M5', X_VP - 0.31, YK0 - 1.51, X_VP + 0.31, YK0 - 0.89)
        d.stack(X_VP, YK0 - 1.2, 3, 5)
        d.vline('M3', X_VP, YBUS, YK0 - 1.2, 0.38)

    draw_bank(d, YK0, down_n)
    draw_bank(d, YKN, down_p)

    # ---- vss spine, straps
    top = draw_dac(d)
    # vss spine: Metal1 3.3 um wide, grown outward (it carries this tile's and the neighbour's
    # return, 1.7 mA, at an assumed 1 mA per um)
    d.box('M1', X_SPINE - 2.8, 0.0, X_SPINE + 0.5, top)
    d.vtap(X_SPINE, 0.6, top - 0.6)
    d.vline('M4', X_TM, Y_TM - 0.6, top - 0.5, 0.8)
    d.vline('M4', X_TL, Y_TL - 0.6, top - 0.5, 0.4)
    return top


def draw_dac(d):
    """tails, DAC sinks and steering pairs in rows (tile frame); returns the tile's top"""
    pl, pd = LU + 0.38, LD + 0.38
    y = 37.4
    rows = []
    # -- tails: 136 fingers in rows of 27, 27, 27, 27, 28; tl takes the middle double strip of
    # every row (10 units), so that both tails see the same gradient
    tl_strips = {(0, 13), (1, 13), (2, 13), (3, 13), (4, 13)}
    for r, ng in enumerate(TAIL_ROWS):
        strips = []
        for k in range(ng + 1):
            if k % 2 == 0:
                strips.append(('vss', 'down'))
            else:
                strips.append(('ctl' if (r, k) in tl_strips else 'ctm', 'up'))
        tr = {'vss': ('M1', y - 1.3), 'ctm': ('M2', y + WU + 0.55), 'ctl': ('M2', y + WU + 0.97)}
        rows.append(('tail', y, WU, LU, ng, strips, ['down'] * ng, tr, {'down': y - 0.55}))
        y += 7.2
    # -- the cascodes over the tails (gate vdl), one row: the main one's 50 fingers from X_ROW
    # (strips ctm tm ctm ..., ctm down to its track under the row, tm up to the tm strap), the
    # latch one's 4 east of it (ctl tl ctl tl ctl); drawn by draw_cascodes
    y = y - 7.2 + Y_CASC
    CASC.append(y)
    y += 8.2 - 0.6          # the first steering row 8.2 um above (the formula below adds 0.6)
    # -- steering, bits 6 and 5
    y = y - 7.2 + 5.2 + 0.25 + 1.45 + 0.9
    for i, (j, ng) in enumerate(((6, 44), (6, 44), (6, 40), (5, 32), (5, 32))):
        rows.append(steer_row(j, ng, y, flip=i % 2 == 1))
        y += 3.8
    # -- unit sinks (sink_rows2)
    y = y - 3.8 + 1.95 + 0.25 + 1.75 + 0.2
    y = sink_rows2(rows, y)
    # steering of bits 0 to 4 above the sinks, bit 0 nearest (its strap the shortest)
    for i, (j, ng) in enumerate(((0, 2), (1, 4), (2, 8), (3, 16), (4, 32))):
        rows.append(steer_row(j, ng, y, flip=i % 2 == 1))
        y += 3.8
    top = y - 3.8 + 2.4
    # a last tie row on top (latch-up distance of the top steering rows)
    d.hline('M1', X_SPINE, WT, top + 0.75, 2.0)    # the top rail joins the next tile's
    d.ptap(X_ROW, X_ROW + 40, top + 0.75)
    uy = {}                # bit j: the y of its tracks and steering lines on its strap
    for kind, y0, wf, l, ng, strips, gates, tr, bars in rows:
        # steering rows centred on the u straps (their u lines as short as their rows)
        x0 = X_MID - ng * (l + 0.38) / 2 if kind == 'steer' else \
            (X_SINK2 if kind == 'sink' else X_ROW)
        sx, xpc = mosrow(d, x0, y0, wf, l, ng, strips, gates, tr, bars, dummies=kind != 'steer')
        for net, (lay, yt) in tr.items():
            xs = [sx[k] for k, (n, m) in enumerate(strips) if n == net]
            if lay == 'mid' or not xs:
                continue
            if lay == 'M1':
                d.hline('M1', X_SPINE, xs[-1] + 0.08, yt, 0.6)
                d.ptap(X_ROW, xs[-1], yt)
                continue
            xstrap = {'tm': X_TM, 'tl': X_TL, 'ctm': X_CTM, 'ctl': X_CTL}.get(net) or X_U[int(net[1])]
            d.hline('M2', min(xstrap, xs[0]) - 0.2, max(xstrap, xs[-1]) + 0.2, yt, 0.2)
            d.stack(xstrap, yt, 2, 4, skip=(2,))
            if net[0] == 'u':
                uy.setdefault(int(net[1]), []).append(yt)
        for side, yb in bars.items():
            d.hline('M3', 0.0, WT, yb, 0.3)
            if kind == 'steer':
                j = int(tr['u'][1][1])
                LINES.append(('f%d%s' % (j, 'p' if side == 'up' else 'n'), 'M3', yb))
            else:
                LINES.append(('gd' if kind == 'sink' else 'ib', 'M3', yb))
        if kind == 'steer':
            j = int(tr['u'][1][1])
            xu = [sx[k] for k, (n, m) in enumerate(strips) if m == 'mid']
            d.hline('M2', min(X_U[j], xu[0]) - 0.2, max(X_U[j], xu[-1]) + 0.2, y0 + wf / 2, 0.2)
            d.stack(X_U[j], y0 + wf / 2, 2, 4, skip=(2,))
            uy.setdefault(j, []).append(y0 + wf / 2)
    ytop = top + 2.05
    draw_cascodes(d, CASC[-1], rows[0][1] + WU + 0.55)
    # each u strap runs only between its own lowest and highest rows
    for j, ys in uy.items():
        d.vline('M4', X_U[j], min(ys) - 0.19, max(ys) + 0.19, 0.3)
    return ytop


# the cascodes (analog/ring.sp: w={wc} l={lc}, m=50 main and m=4 latch a stage)
WC, LC, M_CMAIN, M_CLATCH = 4.0, 0.45, 50, 4
Y_CASC = 7.8               # the cascode row's y above the last tail row's
X_CTM, X_CTL = 52.6, 53.6  # Metal4 straps of the tails' drains (ctm 0.8 um wide, ctl 0.4 um)
X_CL = 49.7                # the latch cascode's x
CASC = []                  # the cascode row's y (draw_dac)


def fat_stack(d, x, y, lo, hi, w=0.8):
    """2 x 2 vias a level from metal lo to hi at (x, y) on pads w wide (0.6 mA: four vias of
    0.19 um at 1 mA per um)"""
    for k in range(lo, hi):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                d.via(k, x + dx, y + dy)
    for k in range(lo, hi + 1):
        d.box(MET[k - 1], x - w / 2, y - 0.41, x + w / 2, y + 0.41)


def draw_cascodes(d, y, yctm0):
    """the cascode row at y: the main cascode (M_CMAIN fingers from X_ROW: strips ctm tm ctm ...,
    ctm down to a 0.8 um Metal2 track under the row, tm up to a 0.8 um track above it, each with
    2 x 2 vias a level at its strap: they carry the main tail's 0.60 mA) and the latch cascode
    (M_CLATCH fingers at X_CL: ctl tl ctl tl ctl, 0.2 um tracks, 38 uA); both gates on a poly bar
    under the row, contacted at each PCell's east end on the Metal3 line across the tile (vdl, to
    the strip's vdl line). The straps of the tails' drains (ctm at X_CTM, 0.8 um of Metal4; ctl at
    X_CTL) run from the first tail row's tracks (yctm0) to this row's."""
    y_tm, y_tl = y + WC + 0.95, y + WC + 1.8       # tracks above the row (tm 0.8 um, tl 0.2 um)
    y_ctm, y_ctl = y - 1.45, y - 2.3               # and under it, below the gate bar at y - 0.55
    sx, xpc = mosrow(d, X_ROW, y, WC, LC, M_CMAIN,
                     [('ctm', 'down') if k % 2 == 0 else ('tm', 'up') for k in range(M_CMAIN + 1)],
                     ['down'] * M_CMAIN, {'ctm': ('M2', y_ctm), 'tm': ('M2', y_tm)}, {'down': y - 0.55})
    d.hline('M2', sx[0] - 0.2, X_CTM + 0.4, y_ctm, 0.8)
    d.hline('M2', X_TM - 0.4, sx[-2] + 0.2, y_tm, 0.8)
    fat_stack(d, X_CTM, y_ctm, 2, 4)
    fat_stack(d, X_TM, y_tm, 2, 4)
    sxl, xpcl = mosrow(d, X_CL, y, WC, LC, M_CLATCH,
                       [('ctl', 'down') if k % 2 == 0 else ('tl', 'up') for k in range(M_CLATCH + 1)],
                       ['down'] * M_CLATCH, {'ctl': ('M2', y_ctl), 'tl': ('M2', y_tl)}, {'down': y - 0.55})
    d.hline('M2', sxl[0] - 0.2, X_CTL + 0.2, y_ctl, 0.2)
    d.hline('M2', X_TL - 0.2, sxl[-2] + 0.2, y_tl, 0.2)
    d.stack(X_CTL, y_ctl, 2, 4, skip=(2,))
    d.vline('M3', X_CTL, y - 2.3 - 0.53 - 0.19, y_ctl + 0.19, 0.38)   # onto the last tail row's pad
    d.stack(X_TL, y_tl, 2, 4, skip=(2,))
    d.hline('M3', 0.0, WT, y - 0.55, 0.3)
    LINES.append(('vdl', 'M3', y - 0.55))
    d.vline('M4', X_CTM, yctm0 - 0.6, y_ctm + 0.41, 0.8)
    d.vline('M4', X_CTL, yctm0 + 0.42 - 0.6, y_ctl + 0.19, 0.4)


SINK2_ROWS = 16
# the inner bit of each sink row (its two middle double strips; the outer two are bit 6's):
# bits 3 to 5 symmetric about the middle of rows 0..13, bit 2 in row 14, bits 1 and 0 in row 15
INNER2 = {0: 5, 2: 5, 4: 5, 6: 5, 7: 5, 9: 5, 11: 5, 13: 5, 1: 4, 5: 4, 8: 4, 12: 4, 3: 3, 10: 3,
          14: 2}
SINK2_PITCH = 6.6


def sink_rows2(rows, y):
    """the 127 unit sinks in 16 rows of 8 (the last 7) fingers of w=3.4u l=4u, a dummy at
    each row's end: a row is vss u6 vss ub vss ub vss u6 vss (ub its inner bit), so bit 6 holds
    the outer double strips of every row and bits 3 to 5 the inner ones of rows symmetric about
    the middle of rows 0..13 (the array's common centroid); the last two rows, next to the
    steering rows of bits 0 to 4, hold bit 2 and bits 1 and 0 (vss u6 vss u1 vss u6 vss u0), so
    their u straps stay short. Tracks: u6 0.55 um above the row, the inner bit 1.0 um (bit 0's
    beside bit 1's, past its strap). Returns the y after the rows."""
    for r in range(SINK2_ROWS):
        if r == SINK2_ROWS - 1:
            nets = ['vss', 'u6', 'vss', 'u1', 'vss', 'u6', 'vss', 'u0']
        else:
            b = 'u%d' % INNER2[r]
            nets = ['vss', 'u6', 'vss', b, 'vss', b, 'vss', 'u6', 'vss']
        ng = len(nets) - 1
        strips = [(n, 'down' if n == 'vss' else 'up') for n in nets]
        tr = {'vss': ('M1', y - 1.3)}
        for n in set(nets) - {'vss'}:
            tr[n] = ('M2', y + WD + (0.55 if n == 'u6' else 1.2))
        rows.append(('sink', y, WD, LD, ng, strips, ['down'] * ng, tr, {'down': y - 0.55}))
        y += SINK2_PITCH
    return y - SINK2_PITCH + WD + 1.2 + 0.1 + 0.25 + 1.45 + 0.2


def steer_row(j, ng, y, flip=False):
    """bit j's steering fingers: strips tm u tl u tm ..., gates p n n p p ...; tm's track above
    the row and tl's below it, or the other way round (flip), so that two rows next to each other
    face each other with the same tail's tracks"""
    strips, gates = [], []
    up, down = ('tl', 'tm') if flip else ('tm', 'tl')
    for k in range(ng + 1):
        if k % 2 == 1:
            strips.append(('u%d' % j, 'mid'))
        else:
            net = 'tm' if (k // 2) % 2 == 0 else 'tl'
            strips.append((net, 'up' if net == up else 'down'))
    for f in range(ng):
        e = f if f % 2 == 0 else f + 1
        gates.append('up' if (e // 2) % 2 == 0 else 'down')
    tr = {up: ('M2', y + WS + 1.25), down: ('M2', y - 1.25), 'u': ('mid', 'u%d' % j)}
    return ('steer', y, WS, LS, ng, strips, gates, tr, {'up': y + WS + 0.55, 'down': y - 0.55})



# ---- the top level -----------------------------------------------------------------------------
TRANS = {1: db.DCplxTrans(1, 0, False, -WT, 0), 2: db.DCplxTrans(1, 180, True, WT, 0),
         3: db.DCplxTrans(1, 180, False, WT, 0), 4: db.DCplxTrans(1, 0, True, -WT, 0)}
# stage k's (s_p, s_n) nets
OUTS = {1: ('xp', 'xn'), 2: ('s2p', 's2n'), 3: ('s3p', 's3n'), 4: ('op', 'on')}
XV0 = -WT - 1.0            # strip: first vertical line (Metal4), then every XVP um to the left
XVP = 2.0
VNETS = ['ib', 'gd'] + ['f%dp' % j for j in range(7)] + ['f%dn' % j for j in range(7)] + \
        ['bt%d' % i for i in range(7)] + ['vdl']
XV = {n: XV0 - XVP * k for k, n in enumerate(VNETS)}
Y_RES = -126.0             # pull-ups: bodies from here up (2 x 190 um in series each)
Y_VDDR = -128.2            # drivers' vddh rail (Metal1 on n-taps)
Y_NTOP = -138.0            # top of the drivers' and decoder's NMOS actives
Y_PTOP = -129.6            # top of the drivers' PMOS actives
Y_VSSR = -141.5            # their vss rail
Y_FP = -140.3              # fine-bit inputs f0..f6 (poly contacts over the vss rail, on Metal1)
Y_CIN = [-137.6, -137.15, -136.7]   # c0, c1, c2 input tracks (Metal2) over the decoder's NMOS
Y_BUS0 = -144.4            # output bus (Metal2, east to the strip's vertical lines), a track every
YBP = 2.5                 # YBP um down
Y_G1, Y_G2, Y_O1, Y_J = -136.9, -135.3, -134.2, -135.6
DCOL, KCOL = 14.5, 7.0     # column pitch of a driver and of a decoder gate
XD0 = XV[VNETS[-1]] - 2.0 - 7 * DCOL - 7 * KCOL


def hop(d, x0, y0, yl, x1, y1):
    """one output to the next stage's base: from its bus (Metal3 at (x0, y0)) down on Metal4 to a
    Metal5 lane at yl, along it to x1, and on Metal4 to the base contact at (x1, y1)"""
    d.stack(x0, y0, 3, 4)
    d.vline('M4', x0, min(yl, y0), max(yl, y0), 0.38)
    d.stack(x0, yl, 4, 5)
    d.hline('M5', min(x0, x1) - 0.15, max(x0, x1) + 0.15, yl, 0.3)
    d.stack(x1, yl, 4, 5)
    d.vline('M4', x1, min(yl, y1), max(yl, y1), 0.38)
    d.stack(x1, y1, 1, 4, flat=True)


def hop_h(d):
    """stage 1 -> 2 and 3 -> 4 (frame of the source; the next tile is its mirror image about
    x = WT): s_p to the next m1, s_n to the next m2, each down its drop to a lane under the row
    (s_p at Y_LP, s_n at Y_LN), across the centre line and up to the base. s_p's lane is 2.4 um
    shorter (its drop and base lie 1.2 um nearer the centre line) and 1.2 um lower: its Metal4
    drops are 2.4 um longer, so both wires are 33.1 um long"""
    hop(d, XD_P, YBUS, Y_LP, 2 * WT - XB_M1, YB)
    hop(d, XD_N, YBUS, Y_LN, 2 * WT - XB_M2, YB)


def hop_v(d, crossed):
    """stage 2 -> 3 and 4 -> 1 (frame of the source; the next tile is its mirror image in y):
    Metal4 down across the centre line into the next row. Stage 2 -> 3 goes across the axis
    (s_p to the next m1, its lane under the source's row; s_n to the next m2, its lane under the
    next row: the two are the same length); stage 4 -> 1 is crossed (on to m1, op to m2: the
    ring's odd inversion) and so stays on each side, an exact mirror image"""
    if crossed:
        hop(d, XD_P, YBUS, Y_LV, XB_M2, -YB)
        hop(d, XD_N, YBUS, Y_LV, XB_M1, -YB)
    else:
        hop(d, XD_P, YBUS, Y_LV, XB_M1, -YB)
        hop(d, XD_N, YBUS, -Y_LV, XB_M2, -YB)


def draw_top(ly, tile, ytop):
    top = ly.create_cell('ring')
    for k, t in TRANS.items():
        top.insert(db.DCellInstArray(tile.cell_index(), t))
    for k in (1, 3):
        hop_h(Draw(ly, top, TRANS[k]))
    hop_v(Draw(ly, top, TRANS[2]), False)
    hop_v(Draw(ly, top, TRANS[4]), True)
    d = Draw(ly, top)
    # ports: op/on on stage 4's Metal3 buses; xp/xn (the injection nodes) brought out at the
    # ring's east edge, the side that faces the injector, on Metal5: xn's lane of stage 1 -> 2
    # goes on past stage 2's bases to the edge under stage 2's row (y = Y_LN), xp's turns down
    # across the centre line past the last lane there and runs under stage 3's row (y = -Y_LN),
    # the mirror image of xn's, 7.4 um from it (45.95 and 47.35 um from the lanes' ends)
    dk = Draw(ly, top, TRANS[4])
    dk.label('M3', XM2 + 2.0, YBUS, OUTS[4][0])
    dk.label('M3', XM1 - 2.0, YBUS, OUTS[4][1])
    g = Draw(ly, top)
    x_edge = WT - X_SPINE + 2.8          # the ring's east edge (stage 2's vss spine)
    x_p, x_n = WT - XB_M1, WT - XB_M2    # where the lanes end (stage 2's bases)
    x_turn = WT - XD_N + 0.95            # past stage 2 -> 3's s_n drop and stage 3 -> 4's lanes
    g.hline('M5', x_n - 0.15, x_edge, Y_LN, 0.3)
    g.hline('M5', x_p - 0.15, x_turn + 0.15, Y_LP, 0.3)
    g.vline('M5', x_turn, -Y_LN - 0.15, Y_LP + 0.15, 0.3)
    g.hline('M5', x_turn - 0.15, x_edge, -Y_LN, 0.3)
    g.label('M5', x_edge - 0.3, Y_LN, 'xn')
    g.label('M5', x_edge - 0.3, -Y_LN, 'xp')

    # ---- strip: vertical lines joining both halves' lines, down to the output bus
    ybus = {}
    for m, n in enumerate([n for n in VNETS if n not in ('ib', 'gd', 'vdl')]):
        ybus[n] = Y_BUS0 - YBP * m
    for n, x in XV.items():
        ys = [y for (nn, lay, y) in LINES if nn == n]
        ylo = min(ybus.get(n, Y_BUS0 + 1.0 if n == 'ib' else -max(ys)), -max(ys))
        if n == 'ib':                    # down to the reference under tile 4
            ylo = min(ylo, -ytop - 6.0 - 0.75)
        d.vline('M4', x, ylo - 0.2, max(ys) + 0.2, 0.3)
        for (nn, lay, y) in LINES:
            if nn != n:
                continue
            for yy in (y, -y):
                d.hline(lay, x - 0.2, -WT, yy, 0.3 if lay == 'M3' else 0.2)
                d.stack(x, yy, 2 if lay == 'M2' else 3, 4, skip=(2,) if lay == 'M2' else ())
    # ---- shields on vss between the strip's lines: a Metal4 line between every two vertical
    # lines, over their whole height, its ends down to Metal1 rails to the tile spine; a Metal2
    # track between every two bus tracks (and beyond the outer ones), its east end down on the
    # spine. Without them a fine line's load depended on what its neighbours did at a step
    # (up to 75 fF between two lines next to each other), so no trim of the lines could hold at
    # every carry (docs/failures/ring-fine-line-coupling.md)
    ysh = max(abs(y) for (n, lay, y) in LINES) + 1.2
    xsh = [XV0 - XVP * (k + 0.5) for k in range(len(VNETS) - 1)]
    for x in xsh:
        d.vline('M4', x, -ysh - 0.19, ysh + 0.19, 0.3)
        for s in (1, -1):
            d.stack(x, s * ysh, 1, 4)
    for s in (1, -1):
        d.hline('M1', min(xsh) - 0.3, -WT + X_SPINE, s * ysh, 0.5)
    for m in range(len(ybus) + 1):
        y = Y_BUS0 + YBP / 2 - YBP * m
        d.hline('M2', XD0, -WT + X_SPINE + 0.19, y, 0.2)
        d.stack(-WT + X_SPINE, y, 1, 2)
    # ---- reference mref (10 tail units, drain = gate = ib) beside the ib line, under tile 4
    xm = -WT + 10.0
    ym = -ytop - 6.0
    sx, xpc = mosrow(d, xm, ym, WU, LU, 10, [('vss', 'down') if k % 2 == 0 else ('ib', 'up')
                                              for k in range(11)], ['down'] * 10,
                     {'vss': ('M1', ym - 1.3), 'ib': ('M2', ym + WU + 0.55)}, {'down': ym - 0.55},
                     dummies=True)
    d.hline('M1', -WT + X_SPINE, sx[-1] + 0.08, ym - 1.3, 0.6)
    d.ptap(xm, sx[-1], ym - 1.3)
    d.hline('M2', XV['ib'] - 0.2, sx[-1] + 0.2, ym + WU + 0.55, 0.2)
    d.stack(XV['ib'], ym + WU + 0.55, 2, 4, skip=(2,))
    d.hline('M3', XV['ib'] - 0.2, xpc, ym - 0.55, 0.3)
    d.stack(XV['ib'], ym - 0.55, 3, 4)
    d.label('M2', xm + 3.0, ym + WU + 0.55, 'ib')
    # the tile spines reach down to the reference's rail
    d.vline('M1', -WT + X_SPINE, min(Y_VSSR, ym - 1.6), -ytop + 0.5, 1.0)
    global YTOP2
    YTOP2 = ytop
    draw_strip(d, ybus)
    return top, None


def pullup(d, x0, node_y):
    """one 380 um pull-up: two 190 um rppd in series (joined at the top), the second one's foot
    on the vddh rail, the first one's foot down on Metal2 to its node at node_y (returned x)"""
    seg = RP_L / 2
    for u in (0.5, 2.0):
        d.place('rppd', x0 + u, Y_RES, w=um(RP_W), l=um(seg), b=0)
    d.box('M1', x0 + 0.52, Y_RES + seg + 0.13, x0 + 2.48, Y_RES + seg + 0.43)
    d.vline('M1', x0 + 2.25, Y_VDDR, Y_RES - 0.13, 0.3)
    d.stack(x0 + 0.75, Y_RES - 0.28, 1, 2)
    d.vline('M2', x0 + 0.75, node_y, Y_RES - 0.28, 0.3)
    return x0 + 0.75


# the fine-bit drivers: lv CMOS on vdl, bit j's four inverters k_j times a unit
K2 = [3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8]
# (name, input's y, unit NMOS w, unit PMOS w): i1 fj -> aj, i2 aj -> bj, dp aj -> fjp, dn bj -> fjn
INV2 = [('i1', -136.9, 0.48, 0.96), ('i2', -136.1, 0.48, 0.96), ('dp', -136.1, 1.25, 2.5),
        ('dn', -135.3, 1.25, 2.5)]
Y_A2, Y_B2 = -136.1, -135.3          # the aj and bj lines (Metal2)
LINE_MIM2 = {0: (3.4, 4.43), 1: (3.4, 3.71), 2: (2.75, 2.75)}   # xcljp/xcljn: cap_cmim w x l (um)
MIM_PITCH = 8.4                      # the loads' pitch up a column (TopMetal1 space)
PIN_MIM2 = {0: 2.41, 1: 2.41, 2: 2.41, 3: 2.41, 4: 2.26, 5: 1.84}   # xcij


def mim(d, x, y, side, ytv, l=None):
    """a cap_cmim of side `side` (x) by l (y; l=None: square) at (x, y) (MIM's corner): its top plate through TopMetal1 and a
    TopVia1 below the bottom plate at (x + side / 2, ytv) onto Metal5 and down to Metal4 there;
    its bottom plate (Metal5, 0.6 um beyond the MIM) through a Via4 in its right margin down to
    Metal1 at (x + side + 0.3, y + side / 2). Returns the two points."""
    l = side if l is None else l
    d.place('cmim', x, y, w=um(side), l=um(l))
    xc = x + side / 2
    d.box('TM1', xc - 0.82, ytv - 0.82, xc + 0.82, y + min(l, 1.8))
    d.via(5, xc, ytv)
    d.box('M5', xc - 0.31, ytv - 0.31, xc + 0.31, ytv + 0.31)
    d.stack(xc, ytv, 4, 5)
    xb, yb = x + side + 0.3, y + l / 2
    d.stack(xb, yb, 1, 5)
    return (xc, ytv), (xb, yb)


def drivers2(d, ybus):
    """seven columns: bit j's inverters side by side (NMOS under the vss... vdl rows of the strip),
    the gates on poly contacts left of each device (lv fingers leave no room between strips), aj
    and bj on Metal2; above the vdl rail each column's cap_cmim loads: the pin's (fj) and, for bits
    0 to 2, the lines' (fjp, fjn), their bottom plates on a vss rail above them"""
    y_mvss = Y_VDDR + 28.0
    d.hline('M1', XD0, -WT + X_SPINE, y_mvss, 0.6)
    d.ptap(XD0 + 0.2, XD0 + 7 * DCOL - 0.4, y_mvss)
    for j, k in enumerate(K2):
        x0 = XD0 + DCOL * j
        xs = []
        X = x0 + 0.6
        for i, (name, yg, un, up) in enumerate(INV2):
            wn, wp = un * k, up * k
            # fingers: PMOS at most 4 um, NMOS at most 2 um a finger (the rows' heights)
            ng = max(1, math.ceil(wp / 4.0 - 1e-9), math.ceil(wn / 2.0 - 1e-9))
            wnf, wpf = round(wn / ng, 2), round(wp / ng, 2)      # a finger on the 10 nm grid
            wn, wp = wnf * ng, wpf * ng                          # (analog/ring.sp the same)
            pl = 0.13 + 0.38
            d.place('pmos', X, Y_PTOP - wpf, w=um(wp), l=um(0.13), ng=ng)
            d.place('nmos', X, Y_NTOP - wnf, w=um(wn), l=um(0.13), ng=ng)
            for sg in range(0, ng + 1, 2):       # sources: PMOS up to vdl, NMOS down to vss
                d.vline('M1', X + 0.15 + pl * sg, Y_PTOP, Y_VDDR, 0.16)
                d.vline('M1', X + 0.15 + pl * sg, Y_VSSR, Y_NTOP - wnf, 0.16)
            xdr = X + 0.15 + pl
            for sg in range(1, ng + 1, 2):       # the drains (the inverter's output), joined
                d.vline('M1', X + 0.15 + pl * sg, Y_NTOP, Y_PTOP - wpf, 0.16)
            if ng > 2:
                d.hline('M1', xdr - 0.08, X + 0.15 + pl * (ng if ng % 2 else ng - 1) + 0.08, Y_O1, 0.2)
            for f in range(ng):
                gx = X + 0.34 + pl * f
                d.box('GatPoly', gx, Y_NTOP + 0.1, gx + 0.13, Y_PTOP - wpf - 0.1)
            d.box('GatPoly', X - 0.35, yg - 0.15, X + 0.34 + pl * (ng - 1) + 0.13, yg + 0.15)
            d.pcont(X - 0.2, yg)
            xs.append((X - 0.2, xdr))
            X += max(2.6, pl * ng + 1.6)
        (g1, a), (g2, b), (g3, fp), (g4, fn) = xs
        d.label('M1', g1, INV2[0][1], 'f%d' % j)
        d.stack(a, Y_A2, 1, 2)
        d.via(1, g2, Y_A2)
        d.via(1, g3, Y_A2)
        d.hline('M2', a - 0.19, g3 + 0.19, Y_A2, 0.2)
        d.stack(b, Y_B2, 1, 2)
        d.via(1, g4, Y_B2)
        d.hline('M2', g4 - 0.19, b + 0.19, Y_B2, 0.2) if g4 < b else \
            d.hline('M2', b - 0.19, g4 + 0.19, Y_B2, 0.2)
        bus_out(d, fp, Y_O1, 'f%dp' % j, ybus)
        bus_out(d, fn, Y_O1, 'f%dn' % j, ybus)
        # loads above the vdl rail, one above the other, each centred on its node's own Metal4
        # riser: the pin's (fj), then the lines' (fjp, fjn) for bits 0 to 2
        loads = []
        if j in PIN_MIM2:
            loads.append((g1, INV2[0][1], (PIN_MIM2[j], PIN_MIM2[j])))
        if j in LINE_MIM2:
            loads.append((fp, Y_O1, LINE_MIM2[j]))
            loads.append((fn, Y_O1, LINE_MIM2[j]))
        for n, (xn, yn, (side, ll)) in enumerate(loads):
            ym = Y_VDDR + 4.0 + MIM_PITCH * n
            (xt, yt), (xb, yb) = mim(d, xn - side / 2, ym, side, ym - 1.3, ll)
            d.vline('M1', xb, yb, y_mvss, 0.3)
            d.stack(xn, yn, 1, 4)
            d.vline('M4', xn, yn, yt, 0.3)


def free_y(y0, y1, step=0.1, gap=0.7):
    """a y in [y0, y1] at least `gap` from every line of LINES (either half): for a Metal3 wire
    across the strip's vertical lines"""
    used = [abs(y) for (n, lay, y) in LINES] + [-abs(y) for (n, lay, y) in LINES]
    y = y0
    while y <= y1:
        if all(abs(y - u) >= gap for u in used):
            return y
        y += step
    raise SystemExit('no free y for a wire across the strip between %g and %g' % (y0, y1))


# vdl's decoupling xcdl: one lv NMOS gate, w=10u l=2u m=150 (drain, source and body on vss)
CDL_W, CDL_L, CDL_M, CDL_ROWS = 10.0, 2.0, 150, 5
CDL_PITCH = 13.0           # row pitch (um): active, vss rail with its tie, the next gate bar


def decap(d, x0, y0, x_vss, x_vdl, to_vdl=True):
    """xcdl in CDL_ROWS rows of CDL_M / CDL_ROWS fingers from (x0, y0) up: every strip up to its
    row's vss rail (Metal1 on a substrate tie, east to the tile's spine), every finger's gate down
    to a poly bar under the row with a contact under each finger and a Metal1 strap over them, the
    straps joined by a Metal3 bar at the rows' east end and on Metal3 to vdl's spine at x_vdl"""
    ng = CDL_M // CDL_ROWS
    p = CDL_L + 0.38
    ybars = []
    for r in range(CDL_ROWS):
        y = y0 + CDL_PITCH * r
        yv, yg = y + CDL_W + 1.3, y - 0.55
        d.place('nmos', x0, y, w=um(CDL_W * ng), l=um(CDL_L), ng=ng)
        for k in range(ng + 1):
            d.vline('M1', x0 + 0.15 + k * p, y + CDL_W, yv, 0.16)
        d.hline('M1', x0 - 0.3, x_vss, yv, 0.6)
        d.ptap(x0 - 0.3, x0 + 0.3 + ng * p + 0.38, yv)
        for f in range(ng):
            gx = x0 + 0.34 + f * p
            d.box('GatPoly', gx, yg - 0.15, gx + CDL_L, y - 0.1)
            d.pcont(gx + CDL_L / 2, yg)
        xe = x0 + 0.34 + ng * p + 0.4
        d.box('GatPoly', x0 + 0.34, yg - 0.15, xe + 0.15, yg + 0.15)
        d.pcont(xe, yg)
        d.hline('M1', x0 + 0.34 + CDL_L / 2 - 0.155, xe + 0.155, yg, 0.31)
        d.stack(xe, yg, 1, 3)
        ybars.append((xe, yg))
    xe = ybars[0][0]
    d.vline('M3', xe, ybars[0][1] - 0.2, ybars[-1][1] + 0.2, 0.6)
    for r in ((1, 3) if to_vdl else ()):       # two Metal3 wires on to vdl's spine
        yg = ybars[r][1]
        d.hline('M3', xe, x_vdl + 0.2, yg, 0.3)
        d.stack(x_vdl, yg, 3, 4)
    return xe, ybars[0][1], ybars[-1][1]


# more of xcdl west of the strip: CDL_WEST blocks of CDL_M fingers, one above the other from the
# main block's rows down (each its own CDL_ROWS rows), their vss rails on a Metal1 bar at their
# west end down to the drivers' load rail, their gate bars on one Metal3 bar at their east end,
# which the top block's two Metal3 wires take to vdl's spine over the main block
CDL_WEST = 2               # 2 x 150 more fingers: 108 pF in all (analog/ring.sp says why)
X_CDLW = -80.0             # the west blocks' x0 from XD0
CDL_BLOCK = CDL_PITCH * CDL_ROWS + 1.0


def bias2(d, xvd, ytop):
    """the DAC's bias and its 1.2 V rail, above the decoder's pull-ups (the strip's free top-left):
    row A mdr (the units' reference diode, gd), mcp (pd) and mbl (vdl's bias), gates on ib;
    row B mrp (vgr over nr) and the follower mfl (vddh -> vdl); row C the hv PMOS mirror pd, po1,
    po2 (one n-well on vddh); rpr (rppd, 2 x 73 um in series) at the west edge; the decouplings
    above (cdl the lv NMOS gate, cgr 25 um and cgd 10 um of cap_cmim). Each net has a Metal4 spine at the
    block's east side; vdl goes down to the drivers' rail on Metal5 west of the strip, ib and gd
    across the strip's lines on Metal3 to theirs, vddh on the Metal5 line from the strip's rail,
    vss on Metal1 rails to the tile's spine"""
    x_vss = -WT + X_SPINE                        # the tile's vss spine
    nets = ['ib', 'gd', 'pd', 'vgr', 'nr', 'vdl']
    xs_ = {n: xvd - 2.0 - 0.8 * i for i, n in enumerate(nets)}
    y_lo, y_hi = Y_RES + RP_L / 2 + 4.0, ytop - 40.0
    for n, x in xs_.items():
        d.vline('M4', x, y_lo, ytop - 1.0, 0.3)
    # vddh: the strip's Metal5 line on up
    d.vline('M5', xvd, Y_VDD_HI, ytop - 1.0, 0.6)
    xb0 = XD0 + 4.5

    def track(net, y, x0):
        """a Metal2 track at y from x0 east to its net's spine (vddh: to the Metal5 line)"""
        xe = xvd if net == 'vddh' else xs_[net]
        d.hline('M2', x0 - 0.2, xe + 0.2, y, 0.2)
        d.stack(xe, y, 2, 5 if net == 'vddh' else 4, skip=(2,))

    def gate_to(net, xpc, yb, ytr=None):
        """a row's gate bar contact (Metal3 at (xpc, yb)) to its net: along Metal3 to the spine,
        or (a diode) on Metal3 to its own track at ytr"""
        if ytr is None:
            d.hline('M3', xpc - 0.2, xs_[net] + 0.2, yb, 0.3)
            d.stack(xs_[net], yb, 3, 4)
        else:
            d.vline('M3', xpc, min(yb, ytr), max(yb, ytr), 0.3)
            d.stack(xpc, ytr, 2, 3, skip=(2,))

    def vss_rail(y, x0, x1):
        d.hline('M1', x0, x_vss, y, 0.6)
        d.ptap(xb0 - 0.3, x1, y)           # inside the block's thick-oxide region

    # ---- row A: mdr (gd), mcp (pd), mbl (vdl); sources on the vss rail
    ya = y_lo + 2.0
    vss_rail(ya - 1.3, XD0, xb0 + 80.0)
    rows = [('mdr', xb0, WD, LD, 12, ['vss', 'gd'], 'gd', 0.55),
            ('mcp', xb0 + 56.0, WU, LU, 3, ['vss', 'pd'], 'ib', 0.55),
            ('mbl', xb0 + 63.0, WU, LU, 6, ['vss', 'vdl'], 'ib', 1.0)]
    for name, x0, wf, l, ng, (sn, dn), gn, dy in rows:
        strips = [(sn if k % 2 == 0 else dn, 'down' if k % 2 == 0 else 'up') for k in range(ng + 1)]
        tr = {sn: ('M1', ya - 1.3), dn: ('M2', ya + wf + dy)}
        sx, xpc = mosrow(d, x0, ya, wf, l, ng, strips, ['down'] * ng, tr, {'down': ya - 0.55})
        track(dn, ya + wf + dy, sx[1])
        gate_to(gn, xpc, ya - 0.55, ya + wf + dy if gn == dn else None)
    # ---- row B: mrp (vgr = drain = gate, source nr), mfl (drain vddh, source vdl, gate vgr)
    yb = ya + 10.0
    vss_rail(yb - 2.6, XD0, xb0 + 40.0)
    rows = [('mrp', xb0, 10.0, 0.45, 6, ['nr', 'vgr'], 'vgr', -1.3),
            ('mfl', xb0 + 9.0, 10.0, 0.45, 12, ['vdl', 'vddh'], 'vgr', -1.75)]
    for name, x0, wf, l, ng, (sn, dn), gn, ys_ in rows:
        strips = [(sn if k % 2 == 0 else dn, 'down' if k % 2 == 0 else 'up') for k in range(ng + 1)]
        tr = {sn: ('M2', yb + ys_), dn: ('M2', yb + wf + (0.55 if name == 'mrp' else 1.0))}
        sx, xpc = mosrow(d, x0, yb, wf, l, ng, strips, ['down'] * ng, tr, {'down': yb - 0.55})
        track(sn, yb + ys_, sx[0] if sn != 'nr' else XD0 + 1.05)
        track(dn, tr[dn][1], sx[1])
        gate_to(gn, xpc, yb - 0.55, tr[dn][1] if gn == dn else None)
    # ---- rpr: nr -> 2 x 73 um rppd in series -> vss, west of the rows
    seg = 73.0
    for u in (0.5, 2.0):
        d.place('rppd', XD0 + 0.3 + u, ya, w=um(0.5), l=um(seg), b=0)
    d.box('M1', XD0 + 0.82, ya + seg + 0.13, XD0 + 2.78, ya + seg + 0.43)
    d.vline('M1', XD0 + 2.55, ya - 1.3, ya - 0.13, 0.3)          # second foot on the vss rail
    d.stack(XD0 + 1.05, ya - 0.28, 1, 3)
    d.vline('M3', XD0 + 1.05, ya - 0.28, yb - 1.3, 0.3)
    d.stack(XD0 + 1.05, yb - 1.3, 2, 3, skip=(2,))
    # ---- row C: pd + po1 (one PCell, strips pd vddh gd), po2 (vddh vgr); gates pd; n-well on vddh
    yc = yb + 16.0
    x0 = xb0 + 2.0
    pw, pl_ = 16.0, 2.0
    sx, xpc = mosrow(d, x0, yc, pw, pl_, 2, [('pd', 'down'), ('vddh', 'up'), ('gd', 'down')],
                     ['down'] * 2, {'pd': ('M2', yc - 1.3), 'vddh': ('M2', yc + pw + 0.55),
                                    'gd': ('M2', yc - 1.75)}, {'down': yc - 0.55}, kind='pmosHV')
    track('pd', yc - 1.3, sx[0])
    track('vddh', yc + pw + 0.55, sx[1])
    track('gd', yc - 1.75, sx[2])
    gate_to('pd', xpc, yc - 0.55, yc - 1.3)
    x2 = xpc + 2.0
    sx2, xpc2 = mosrow(d, x2, yc, pw, pl_, 1, [('vddh', 'up'), ('vgr', 'down')], ['down'],
                       {'vddh': ('M2', yc + pw + 0.55), 'vgr': ('M2', yc - 2.2)},
                       {'down': yc - 0.55}, kind='pmosHV')
    track('vgr', yc - 2.2, sx2[1])
    gate_to('pd', xpc2, yc - 0.55, yc - 1.3)
    d.hline('M2', xpc - 0.2, xpc2 + 0.2, yc - 1.3, 0.2)
    xe = xpc2 + 0.8
    d.box('NW', x0 - 1.2, yc - 0.9, xe + 0.9, yc + pw + 2.7)
    d.box('pSD', x0 - 0.3, yc - 0.45, xpc2 - 0.2, yc + pw + 0.45)
    d.ntap(x0 - 0.5, xe, yc + pw + 1.6)
    d.vline('M1', sx[1], yc + pw + 0.55, yc + pw + 1.6, 0.16)
    # one thick-oxide region over the block's hv devices
    d.box('TGO', XD0 + 3.8, ya - 2.0, xb0 + 82.0, yc + pw + 3.1)
    # ---- decoupling above the rows: cdl, the lv NMOS gate on vdl, then cgr (25 um) and cgd
    # (10 um) of cap_cmim east of it
    ym0 = yc + pw + 6.0
    decap(d, XD0 + 4.0, ym0 + 1.0, x_vss, xs_['vdl'])
    if CDL_WEST:
        xw0 = XD0 + X_CDLW
        tops = []
        for b in range(CDL_WEST):
            tops.append(decap(d, xw0, ym0 + 1.0 - CDL_BLOCK * b, xw0 + 0.5, xs_['vdl'], to_vdl=b == 0))
        xe_w = tops[0][0]
        d.vline('M3', xe_w, tops[-1][1] - 0.2, tops[0][2] + 0.2, 0.6)
        y_mvss = Y_VDDR + 28.0
        d.vline('M1', xw0 - 0.45, y_mvss - 0.3, ym0 + 1.0 + CDL_PITCH * (CDL_ROWS - 1) + CDL_W + 1.6, 0.6)
        d.hline('M1', xw0 - 0.75, XD0 + 0.3, y_mvss, 0.6)
    caps = [(XD0 + 91.0, ym0 + 2.0, 25.0, 'vgr'), (XD0 + 91.0, ym0 + 32.0, 10.0, 'gd')]
    for x, y, side, net in caps:
        (xt, yt), (xb_, yb_) = mim(d, x, y, side, y - 1.3)
        d.stack(xt, yt, 3, 4)
        d.hline('M3', xt - 0.2, xs_[net] + 0.2, yt, 0.3)
        d.stack(xs_[net], yt, 3, 4)
        d.hline('M1', xb_ - 0.2, x_vss, yb_, 0.6)
    # ---- ib, gd and vdl across the strip's lines to their own (Metal3, where no line runs)
    for n in ('ib', 'gd', 'vdl'):
        # (vdl's at ya + 15, clear of the bias block's Metal3 between its spine and its line)
        y = free_y(ya + 3.0 + {'ib': 0.0, 'gd': 3.0, 'vdl': 12.0}[n], ytop - 2.0)
        d.hline('M3', xs_[n] - 0.2, XV[n] + 0.2, y, 0.3)
        d.stack(xs_[n], y, 3, 4)
        d.stack(XV[n], y, 3, 4)
        d.vline('M4', XV[n], 0.0, y + 0.2, 0.3)       # the strip's line on up to it
    # ---- vdl: Metal5 west of the strip down to the drivers' rail
    xw = XD0 - 2.5
    yv = ya + 3.0
    d.stack(xs_['vdl'], yv, 4, 5)
    d.hline('M5', xw - 0.5, xs_['vdl'] + 0.2, yv, 0.6)
    d.vline('M5', xw, Y_VDDR, yv + 0.3, 1.0)
    d.hline('M1', xw - 0.3, XD0 + 0.5, Y_VDDR, 0.5)
    d.stack(xw, Y_VDDR, 1, 5)
    d.label('M5', xw, yv - 10.0, 'vdl')


def bus_out(d, x, y, net, ybus):
    """a node (Metal1 at (x, y)) to its vertical line: Metal3 down to its bus track, Metal2 east"""
    d.stack(x, y, 1, 3)
    d.vline('M3', x, ybus[net], y, 0.3)
    d.stack(x, ybus[net], 2, 3, skip=(2,))
    d.hline('M2', x - 0.2, XV[net] + 0.2, ybus[net], 0.2)
    d.stack(XV[net], ybus[net], 2, 4, skip=(2,))


def draw_strip(d, ybus):
    """pull-ups over their circuits: seven fine-bit drivers, then the band decoder's seven gates"""
    xe = XD0 + 7 * DCOL + 7 * KCOL
    xd = XD0 + 7 * DCOL                      # the decoder's first column
    # the drivers' rail is vdl (lv CMOS), the decoder's vddh
    d.hline('M1', XD0, xd - 0.6, Y_VDDR, 0.5)
    d.hline('M1', xd + 0.2, XV[VNETS[-1]] - 0.6, Y_VDDR, 0.5)
    d.ntap(XD0 + 0.2, XD0 + 7 * DCOL - 0.4, Y_VDDR)
    d.box('NW', XD0 - 0.3, Y_PTOP - 4.0 - 0.7, XD0 + 7 * DCOL - 0.1, Y_VDDR + 0.7)
    d.hline('M1', XD0, -WT + X_SPINE, Y_VSSR, 0.5)
    d.ptap(XD0 + 0.2, xe - 0.2, Y_VSSR)
    # one thick-oxide region over the decoder (the strip's hv devices), one pSD over the drivers'
    # PMOS row
    d.box('TGO', xd + 0.4, Y_VSSR + 0.75, xe + 0.6, Y_PTOP + 0.62)
    d.box('pSD', XD0 + 0.1, Y_PTOP - 4.4, XD0 + 7 * DCOL - 0.5, Y_PTOP + 0.4)
    # vddh: the rail up to the tiles' Metal5 rails
    xvd = XV[VNETS[-1]] - 1.0
    d.stack(xvd, Y_VDDR, 1, 5)
    d.vline('M5', xvd, Y_VDDR, -Y_VDD_LO, 0.6)
    # the two halves' vddh rails joined over the strip's lines (1.7 mA a half)
    d.box('M5', xvd - 1.1, -Y_VDD_HI, xvd + 1.1, Y_VDD_HI)
    for sgn in (1, -1):
        d.box('M5', xvd - 1.1, sgn * Y_VDD_LO, -WT + 0.5, sgn * Y_VDD_HI)
    d.label('M5', xvd, 0.0, 'vddh')
    d.label('M1', -WT + X_SPINE - 1.0, 0.0, 'vss')
    drivers2(d, ybus)
    bias2(d, xvd, YTOP2)
    # -- band decoder: bt_k pulled down while the code exceeds k
    for m, ci in enumerate(Y_CIN):
        d.hline('M2', XD0 + 7 * DCOL, xe, ci, 0.2)
        d.label('M2', XD0 + 7 * DCOL + 1.0, ci, 'c%d' % m)
    for k in range(7):
        x0 = XD0 + 7 * DCOL + KCOL * k
        pullup(d, x0, Y_J)
        u = x0 + 1.2
        bts = [x0 + 0.75]
        for br in DEC[k]:
            ng = len(br)
            d.place('nmosHV', u, Y_NTOP - 1.0, w=um(1.0 * ng), l=um(LS), ng=ng)
            d.vline('M1', u + 0.15, Y_NTOP, Y_J, 0.16)
            bts.append(u + 0.15)
            d.vline('M1', u + 0.15 + 0.83 * ng, Y_VSSR, Y_NTOP - 1.0, 0.16)
            for f, c in enumerate(br):
                gx = u + 0.34 + 0.83 * f
                yc = Y_CIN[int(c[1])]
                d.box('GatPoly', gx, Y_NTOP - 0.1, gx + LS, yc + 0.15)
                d.pcont(gx + LS / 2, yc)
                d.via(1, gx + LS / 2, yc)
            u += 0.3 + 0.83 * ng + 0.6
        d.hline('M1', min(bts) - 0.08, max(bts) + 0.08, Y_J, 0.2)
        d.stack(x0 + 0.75, Y_J, 1, 2)
        bus_out(d, max(bts), Y_J, 'bt%d' % k, ybus)


YTOP2 = 0.0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tile', action='store_true', help='the stage tile alone (DRC while drawing)')
    ap.add_argument('--out', default='build/gds/ring.gds')
    ap.add_argument('--png', help='also a picture of the layout (the kit layer colours)')
    a = ap.parse_args()
    ly = db.Layout()
    ly.dbu = 0.001
    tile = ly.create_cell('ring_stage')
    ytop = draw_tile(ly, tile)
    top = tile if a.tile else draw_top(ly, tile, ytop)[0]
    top.flatten(-1, True)
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            pass
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    ly.write(a.out, db.SaveLayoutOptions())
    print('wrote', a.out, top.name, top.dbbox())
    if a.png:
        picture(a.out, a.png)


def picture(gds, png):
    """a picture of the layout in the kit's layer colours, the PCells' text layer hidden"""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lv.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    it = lv.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer in (63, 51, 52):      # TEXT, HeatTrans, HeatRes
            node.visible = False
        it.next()
    lv.max_hier()
    lv.zoom_fit()
    lv.set_config('background-color', '#ffffff')
    lv.set_config('grid-visible', 'false')
    os.makedirs(os.path.dirname(png) or '.', exist_ok=True)
    lv.save_image(png, 760, 1000)
    print('wrote', png, os.path.getsize(png), 'bytes')


if __name__ == '__main__':
    main()
