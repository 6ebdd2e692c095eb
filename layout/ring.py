#!/usr/bin/env python3
"""EMILC ring (analog/ring.sp) drawn on KLayout's module with the kit's PCells.

Run: $PYTHON_EXE layout/ring.py [--png docs/img/ring_layout.png]   (writes build/gds/ring.gds)

Floorplan (um; x to the right, y up; the origin is the centre of the four stage tiles):

    driver strip |  tile 1 (stage 1)      |  tile 2 (stage 2, mirrored in x)
    (drivers,    |  DAC rows ... (y > 33) |  DAC rows
     decoder,    |  band banks p, n       |  band banks
     vertical    |  loads, HBT row  -> lane -> HBT row          (y = 0 is the centre line)
     bit lines)  |  tile 4 (stage 4, mirrored in y) | tile 3 (stage 3, turned by 180 degrees)

- The four stages are equal tiles (one cell, ring_stage) around the centre, so every stage's
  output wire is the same short hop across one tile edge: stage 1 -> 2 and 3 -> 4 cross the
  vertical centre line in a Metal5 lane between the HBT rows and the centre line, stage 2 -> 3 and
  4 -> 1 cross the horizontal centre line on Metal4 straight down (or up) into the next HBT row.
- In its own frame a tile has its inner corner at (WT, 0): the HBT row sits in that corner, its
  collectors on two short buses (s_n Metal3, s_p Metal4) right above it, the two loads at the
  buses' outer end, the band banks (caps on Metal5 / MIM / TopMetal1, their switches under them)
  above the buses, and the DAC and tails above the banks: the tail nodes tm/tl and the DAC's u
  nodes are slow and may be long. Bit lines (Metal3, at each steering row's gate bars) and band
  gates (Metal2, above each bank row) run across both tiles of a half to the driver strip on the
  left, whose vertical Metal4 lines join the upper and the lower half.
"""
import argparse
import os
import sys

import klayout.db as db

P = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [P, P + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# ---- sizes, named as in analog/ring.sp ---------------------------------------------------------
WU, LU = 4.0, 1.0          # tail unit (and mref unit)
WD, LD = 0.85, 1.0         # DAC unit sink
WS, LS = 0.5, 0.45         # steering switch per unit
CB = [4.15, 3.87, 3.68, 3.26, 3.04, 2.88, 2.47]   # band units cb0..cb6 (square cap_cmim sides)
WB = [3.9, 3.4, 3.1, 2.4, 2.1, 1.9, 1.4]          # band switches wb0..wb6 (l = LS)
M_MAIN, M_LATCH = 112, 7   # tail units of the main and latch tails
RL_W, RL_L = 2.0, 3.7      # loads rppd
RP_W, RP_L = 0.5, 380.0    # pull-ups of drivers and decoder (drawn as 4 x 95 um in series)
NSEG = 4
# fine-bit drivers: (pmos w, nmos w) of both inverters for bit j
DRV = [(1, 0.5)] * 4 + [(2, 1), (4, 2), (8, 4)]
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
def mosrow(d, x0, y0, wf, l, ng, strips, gates, tracks, bars, kind='nmosHV'):
    """One PCell of ng fingers (wf each) at (x0, y0), wired as the rows of the DAC are:
    strips[k] = (net, 'up' | 'down' | 'mid'): strip k runs up or down to its net's track (a Metal2
    line, or a Metal1 rail for vss), or lands in the middle of the active on a Metal2 line;
    gates[f] = 'up' | 'down': finger f's poly joins the poly bar above or below the active, whose
    contact at the row's right end lands on a Metal3 line (drawn by the caller).
    tracks: {net: ('M1' | 'M2', y)}; bars: {'up': y, 'down': y}. Returns the strips' x and the
    bar contacts' x."""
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
    return sx, xpc


# ---- the stage tile ----------------------------------------------------------------------------
WT = 55.0                  # tile width
X_SPINE = 0.8              # vss Metal1 spine (1.0 wide) at the tile's outer edge
X_TM, X_TL = 2.0, 2.7      # Metal4 straps of the tail nodes
X_U = [3.4 + 0.7 * j for j in range(7)]   # Metal4 straps of the DAC's u nodes
X_ROW = 8.5                # DAC rows start here
YH = 5.6                   # HBT row centre
YC, YB = YH + 1.13, YH - 1.14   # collector and base strips
YBN, YBP = YH + 2.3, YH + 3.1   # s_n (Metal3) and s_p (Metal4) buses
Y_TM, Y_TL = YH + 4.2, YH + 4.7  # tm (Metal2) and tl (Metal5) runs to the straps
HX = [WT - 4.0, WT - 10.3, WT - 16.6, WT - 22.9]   # HBTs m1, l1, l2, m2 from the inner edge
XR_N, XR_P = 25.0, 22.0    # loads (left edge of the body)
Y_VDD = YBN + 0.28 + RL_L + 0.28   # the loads' top heads: the vddh Metal5 rail
YK0 = 14.3                 # band bank p (MIM bottom)
YKN = YK0 + 9.6            # band bank n
X_VP = 47.8                # bank p's down via to the s_p bus
X_VN = WT - 1.78           # bank n's down via (TopMetal1 strip on the tile's inner edge)
LANE_N, LANE_P = 0.7, 1.6  # Metal5 lane tracks (stage 1 -> 2, 3 -> 4)


def bank_x():
    """right edges of the band units' MIMs, unit 0 (largest) nearest the inner edge"""
    xr, out = WT - 6.6, []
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
        d.place('nmosHV', xs, yb0 + 0.3, w=um(WB[i]), l=um(LS), ng=1)
        xsd, xdd = xs + 0.15, xs + 0.98
        d.vline('M1', xdd, yb0 - 0.3, yb0 + 0.3, 0.16)       # drain down into the plate margin
        d.stack(xdd, yb0 - 0.3, 1, 5)
        d.vline('M1', xsd, yb0 - 1.0, yb0 + 0.3, 0.16)       # source to the vss rail
        yl = yb0 + 5.3 + 0.42 * i                             # band line bt_i
        gx = xs + 0.34
        d.box('GatPoly', gx, yb0 + 0.3 + WB[i] + 0.1, gx + LS, yl + 0.15)
        d.pcont(gx + LS / 2, yl)
        d.via(1, gx + LS / 2, yl)
    # TopMetal1 bar over all seven MIMs
    d.box('TM1', xr[6] - CB[6] + 0.185, yb0 + 0.2, xr[0] - 0.185, yb0 + 1.84)
    # vss rail and its tie under the bank, band lines above it (full tile width)
    d.hline('M1', X_SPINE, WT, yb0 - 1.0, 0.5)
    d.ptap(xr[6] - CB[6] - 0.6, xr[0] + 0.6, yb0 - 1.0)
    for i in range(7):
        d.hline('M2', 0.0, WT, yb0 + 5.3 + 0.42 * i, 0.2)
    tm1_down()


def draw_tile(ly, cell):
    d = Draw(ly, cell)
    # ---- HBT row: m1, l1, l2, m2 from the inner edge
    for x in HX:
        d.place('npn13G2', x, YH, Nx=1)
    xm1, xl1, xl2, xm2 = HX
    # s_n = C(m1), C(l1), B(l2) on the Metal3 bus; s_p = C(m2), C(l2), B(l1) on the Metal4 bus
    for x, y in ((xm1 - 0.75, YC), (xl1 - 0.75, YC), (xl2 - 0.75, YB)):
        d.stack(x, y, 1, 3, flat=True)
        d.vline('M3', x, y, YBN, 0.38)
    for x, y in ((xm2 + 0.75, YC), (xl2 + 0.75, YC), (xl1 + 0.75, YB)):
        d.stack(x, y, 1, 4, flat=True)
        d.vline('M4', x, y, YBP, 0.38)
    d.hline('M3', XR_N + 0.8, WT - 1.0, YBN, 0.4)
    d.hline('M4', XR_P + 0.8, WT - 1.2, YBP, 0.4)
    # loads: bottom heads on the buses, top heads on the vddh rail
    for xr, hi in ((XR_N, 3), (XR_P, 4)):
        d.place('rppd', xr, YBN + 0.28, w=um(RL_W), l=um(RL_L), b=0)
        d.stack(xr + 1.0, YBN, 1, hi)
        d.stack(xr + 1.0, Y_VDD, 1, 5)
    d.vline('M4', XR_P + 1.0, YBN, YBP, 0.38)
    d.hline('M5', 0.0, WT, Y_VDD, 0.6)
    # tails: tm = E(m1), E(m2) by Metal2 up to the tm run; tl = E(l1)-E(l2) bar, Metal5 up
    for x in (xm1, xm2):
        d.vline('M2', x, YH, Y_TM, 0.3)
    d.hline('M2', X_TM - 0.2, xm1 + 0.15, Y_TM, 0.4)
    d.stack(X_TM, Y_TM, 2, 4)
    d.hline('M2', xl2, xl1, YH, 0.4)
    xt = (xl1 + xl2) / 2
    d.stack(xt, YH, 2, 5)
    d.vline('M5', xt, YH, Y_TL, 0.4)
    d.hline('M5', X_TL - 0.2, xt + 0.2, Y_TL, 0.4)
    d.stack(X_TL, Y_TL, 4, 5)

    # ---- band banks
    def down_p():
        d.box('TM1', X_VP - 0.82, YK0 - 1.94, X_VP + 0.82, YK0 + 1.84)
        d.via(5, X_VP, YK0 - 1.2)
        d.box('M5', X_VP - 0.31, YK0 - 1.51, X_VP + 0.31, YK0 - 0.89)
        d.stack(X_VP, YK0 - 1.2, 4, 5)
        d.vline('M4', X_VP, YBP, YK0 - 1.2, 0.38)

    def down_n():
        d.box('TM1', X_VN - 0.82, YK0 - 1.94, X_VN + 0.82, YKN + 1.84)
        d.box('TM1', bank_x()[0] - 1.0, YKN + 0.2, X_VN, YKN + 1.84)
        d.via(5, X_VN, YK0 - 1.2)
        d.box('M5', X_VN - 0.31, YK0 - 1.51, X_VN + 0.31, YK0 - 0.89)
        d.stack(X_VN, YK0 - 1.2, 3, 5)
        d.vline('M3', X_VN, YBN, YK0 - 1.2, 0.38)

    draw_bank(d, YK0, down_p)
    draw_bank(d, YKN, down_n)

    # ---- vss spine, straps
    top = draw_dac(d)
    d.vline('M1', X_SPINE, 0.0, top, 1.0)
    d.vtap(X_SPINE, 0.6, top - 0.6)
    d.vline('M4', X_TM, Y_TM, top - 0.5, 0.3)
    d.vline('M4', X_TL, Y_TL, top - 0.5, 0.3)
    return top


def draw_dac(d):
    """tails, DAC sinks and steering pairs in rows (tile frame); returns the tile's top"""
    pl, pd = LU + 0.38, LD + 0.38
    y = 34.8
    rows = []
    # -- tails: 119 fingers in rows of 30, 30, 30, 29; tl takes three double strips and the last
    # single one (7 units), spread over the rows so that both tails see the same gradient
    tl_strips = {(0, 15), (1, 15), (2, 15), (3, 29)}
    for r, ng in enumerate((30, 30, 30, 29)):
        strips = []
        for k in range(ng + 1):
            if k % 2 == 0:
                strips.append(('vss', 'down'))
            else:
                strips.append(('tl' if (r, k) in tl_strips else 'tm', 'up'))
        tr = {'vss': ('M1', y - 1.3), 'tm': ('M2', y + WU + 0.55), 'tl': ('M2', y + WU + 0.97)}
        rows.append(('tail', y, WU, LU, ng, strips, ['down'] * ng, tr, {'down': y - 0.55}))
        y += 7.2
    # -- steering, bits 6 and 5
    y = y - 7.2 + 5.2 + 0.25 + 1.45 + 0.9
    for j, ng in ((6, 44), (6, 44), (6, 40), (5, 32), (5, 32)):
        rows.append(steer_row(j, ng, y))
        y += 3.8
    # -- unit sinks: 127 units in rows of 32, 32, 32, 31, bits interleaved over the 63 double
    # drain strips (strip i of 1..63 serves bit 6 - trailing zeros of i: bit 6 on every other
    # strip, bit 5 on every fourth, ..., bit 1 in the middle) and bit 0 on the last single one
    y = y - 3.8 + 1.95 + 0.25 + 1.75 + 0.2
    idx = 0
    for r, ng in enumerate((32, 32, 32, 31)):
        strips = []
        for k in range(ng + 1):
            if k % 2 == 0:
                strips.append(('vss', 'down'))
            elif r == 3 and k == ng:
                strips.append(('u0', 'up'))
            else:
                idx += 1
                tz = (idx & -idx).bit_length() - 1
                strips.append(('u%d' % (6 - tz), 'up'))
        tr = {'vss': ('M1', y - 1.3)}
        for j in range(7):
            tr['u%d' % j] = ('M2', y + WD + 0.55 + 0.42 * j)
        rows.append(('sink', y, WD, LD, ng, strips, ['down'] * ng, tr, {'down': y - 0.55}))
        y += 6.2
    y = y - 6.2 + 4.2 + 0.25 + 1.45 + 0.2
    for j, ng in ((4, 32), (3, 16), (2, 8), (1, 4), (0, 2)):
        rows.append(steer_row(j, ng, y))
        y += 3.8
    top = y - 3.8 + 2.4
    # a last tie row on top (latch-up distance of the top steering rows)
    d.hline('M1', X_SPINE, X_ROW + 40, top, 0.5)
    d.ptap(X_ROW, X_ROW + 40, top)
    for kind, y0, wf, l, ng, strips, gates, tr, bars in rows:
        sx, xpc = mosrow(d, X_ROW, y0, wf, l, ng, strips, gates, tr, bars)
        for net, (lay, yt) in tr.items():
            xs = [sx[k] for k, (n, m) in enumerate(strips) if n == net]
            if lay == 'mid' or not xs:
                continue
            if lay == 'M1':
                d.hline('M1', X_SPINE, xs[-1] + 0.08, yt, 0.6)
                d.ptap(X_ROW, xs[-1], yt)
                continue
            xstrap = {'tm': X_TM, 'tl': X_TL}.get(net) or X_U[int(net[1])]
            d.hline('M2', xstrap - 0.2, xs[-1] + 0.2, yt, 0.2)
            d.stack(xstrap, yt, 2, 4, skip=(2,))
        for side, yb in bars.items():
            d.hline('M3', 0.0, WT, yb, 0.3)
        if kind == 'steer':
            j = int(tr['u'][1][1])
            xu = [sx[k] for k, (n, m) in enumerate(strips) if m == 'mid']
            d.hline('M2', X_U[j] - 0.2, xu[-1] + 0.2, y0 + wf / 2, 0.2)
            d.stack(X_U[j], y0 + wf / 2, 2, 4, skip=(2,))
    ytop = top + 0.3
    ybot = 34.8 + 0.0
    for x in X_U:
        d.vline('M4', x, 60.0, ytop - 0.8, 0.3)
    return ytop


def steer_row(j, ng, y):
    """bit j's steering fingers: strips tm u tl u tm ..., gates p n n p p ..."""
    strips, gates = [], []
    for k in range(ng + 1):
        if k % 2 == 1:
            strips.append(('u%d' % j, 'mid'))
        else:
            strips.append(('tm', 'up') if (k // 2) % 2 == 0 else ('tl', 'down'))
    for f in range(ng):
        e = f if f % 2 == 0 else f + 1
        gates.append('up' if (e // 2) % 2 == 0 else 'down')
    tr = {'tm': ('M2', y + WS + 1.25), 'tl': ('M2', y - 1.25), 'u': ('mid', 'u%d' % j)}
    return ('steer', y, WS, LS, ng, strips, gates, tr, {'up': y + WS + 0.55, 'down': y - 0.55})


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tile', action='store_true', help='the stage tile alone (DRC while drawing)')
    ap.add_argument('--out', default='build/gds/ring.gds')
    a = ap.parse_args()
    ly = db.Layout()
    ly.dbu = 0.001
    tile = ly.create_cell('ring_stage')
    draw_tile(ly, tile)
    top = tile if a.tile else draw_top(ly, tile)
    top.flatten(-1, True)
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            pass
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    ly.write(a.out, db.SaveLayoutOptions())
    print('wrote', a.out, top.name, top.dbbox())


if __name__ == '__main__':
    main()
