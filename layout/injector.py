"""EMILC injector (analog/injector.sp) drawn on KLayout's module with the kit's PCells.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/injector.py [build/gds/injector.gds] [docs/img/injector_layout.png]

Magic's npn13G2 generator gives GDS that the kit's DRC deck refuses, so the block is drawn here:
every device is a PCell of the kit's SG13_dev library, and the wires are rectangles drawn below.

Floorplan (x to the right, y up; um; the ring's stage 1 lies above the top edge):

    top edge   xn pad   xp pad              vddh rail (Metal2) ----------+
             [ q3c ]  [ q1c ]  [ q2 ]       | vtop bar: rcm  rla  rlb     |
               === e bar (Metal2, 3 um) === |           rla  rlb          |  cv (cap_cmim,
             | |  e plate (Metal2)          |  bb, ba lines (Metal1)     |  Metal5/TopMetal1)
             | rt (rppd 8 x 11.8)           |  mna  mnb (hv NMOS)        |  over the predriver
             +-- vss rail (Metal1) over the row's top: the dummies' gates, the HBTs' ties --------
    rb  D mt x20 mtp x4 D mref D mtp x4 mt x20 D      (one row of 53 fingers, D: dummy)
    g strap (Metal1) over the gate bars; vss strap (Metal2) over the sources; substrate ties
    ([ ]: each HBT inside its contacted p+ ring)

- The three HBTs sit in one row with their emitters on one Metal2 bar (e), 3 um wide and some
  20 um long: it carries the tail's 2 mA from q1c or q2 into rt right under q3c, short and wide.
- Substrate ties of the HBTs: contacts and Metal1 on each npn13G2 PCell's own p+ ring (the
  PCell draws it without contacts), tied to vss down the left of rt. Each emitter's nearest tie
  contact is 2.88 um away (below it; 2.9 um to the ring's sides, 3.33 um above), where the ties
  along the bottom edge were 29.2 um away (the GDS, 2026-12-21).
- Their collectors face the top edge: xp (q1c) and xn (q3c) end in Metal2 pads on that edge, the
  side that faces the ring's stage 1; q2's collector goes straight up into the vddh rail. The
  collectors leave their strips by Via1 and cross the rings' contacted top sides on Metal2; q1c's
  and q2's bases go down across the rings' bottom sides on Metal1, where those sides' contacts
  and Metal1 leave a gap.
- The tail: rt right under the e bar, mt under rt (its drains on two Metal2 straps, et, one for
  each half, joined on Metal3 over sp's strap). The mirror's three devices (mref, mt, mtp) share
  one row (one active), one finger size (10 x 0.5 um) and one gate strap (g), so that their ratios
  hold. Their order, left to right: dummy, mt x20, mtp x4, dummy, mref, dummy, mtp x4, mt x20,
  dummy: the reference in the middle and each output in two halves mirror-symmetric about it, so
  that all three share one centroid (a linear gradient along the row leaves the 1:40:8 ratios),
  and every finger has a gate beside it on both sides (the end dummies). The dummies' gates are on
  vss (the vss rail over the row); the dummy right of mref shares mref's drain stripe (g). rb at
  the row's left end feeds g from ib.
- The predriver (mna, mnb, their loads rla, rlb, rcm) stands in a column right of the HBTs, above
  the right half of the row: ba and bb run from q1c's and q2's bases to it on Metal1, under the e
  bar's Metal2; sp goes from mtp's strap in the middle of the row up and right to it on Metal2.
- cv (the predriver's supply capacitor, 12 x 12 um) lies over the predriver on Metal5/TopMetal1,
  its top plate (vtop) dropped to the vtop bar, its bottom plate to the vss strap.
- Fill: none drawn (the kit's density rules are a chip-level matter; signoff runs them only on
  cells with density = true).

Metal widths: the kit gives no current-density rule in a form read here, so 1 um of Metal1 or
Metal2 per mA is taken (conservative); the 2 mA tail path (collectors, e bar, rt's heads, et, the
vss strap) is at least 2 um wide everywhere, the vddh rail 2.6 um (2.4 mA), the predriver's
0.4 mA paths at least 0.5 um.

Judged (signoff run signoff/injector.toml --only drc,lvs,pex, 2026-12-21, this layout): DRC clean
in the kit's KLayout deck, LVS 16 devices and 7 ports matched (the schematic's 14 and its two lines
of mirror dummies), 56.15 x 36.67 um (injector.area_um2 2059, as before the ties and the row),
167.1 fF of wiring (injector.wiring_fF; 1.73 fF of it on xp, 1.74 fF on xn), where the layout
signed off on 2026-12-20 had 152.6 fF and 1.64 / 1.65 fF.
Bench injx (benches/injx.py, unchanged) on the extraction of this layout and of the layout of
d164dca, run by hand with the environment that `signoff sim signoff/injector.toml injx --corner C`
gives it, one ngspice run at a time in the machine-wide pool (2026-12-21; extracted; the row
inj_charge_extracted, charge_fc, min 100 fC):
                                   tt      slow    fast
  charge_fc (fC), this layout      181.06  164.95  166.20
  charge_fc (fC), d164dca          182.07  165.38  167.56
  q1c_fc (fC), this layout         186.67  169.93  169.79   (d164dca 187.74 / 170.40 / 171.20)
  vddh current (mA), this layout   2.702   2.489   2.945    (d164dca 2.702 / 2.489 / 2.945)
  node_cap_ff 30.48 / 33.53 / 28.00 in both (the ring's stage-1 node, analog/ring.sp of the day).
`signoff run signoff/injector.toml -j 1` on the layout of 7cc4d46 (2026-12-21): SIGNOFF PASS
(DRC, LVS, extraction, the row at tt, slow and fast with the same charge_fc as above to the last
digit, the fault injector_dummy_base_via caught by LVS).
The charge is 0.3 to 0.8 % lower with the same tail current; the layout adds 1.8 fF on e, 7.7 fF
on et and 4.7 fF on sp (the Metal3 join, the longer sp route): not separated run by run.
"""

import os
import sys
from pathlib import Path

KLAYOUT_PY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KLAYOUT_PY), str(KLAYOUT_PY / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parents[1]

# ---- sizes, named as in analog/injector.sp -----------------------------------------------------
FINGER_W = 10.0          # every mirror finger: the schematic's unit w=10u l=0.5u
MIRROR_L = 0.5
SIZES = {
    "xmref": {"w": 10.0, "l": MIRROR_L, "m": 1},
    "xmt": {"w": 10.0, "l": MIRROR_L, "m": 40},
    "xmtp": {"w": 10.0, "l": MIRROR_L, "m": 8},
    "xmna": {"w": 20.0, "l": 0.45},            # hv, drawn as 4 fingers of 5 um
    "xmnb": {"w": 20.0, "l": 0.45},
    "xrb": {"w": 1.0, "l": 11.5},
    "xrt": {"w": 8.0, "l": 11.8},
    "xrcm": {"w": 4.0, "l": 1.0},
    "xrla": {"w": 1.0, "l": 4.7},
    "xrlb": {"w": 1.0, "l": 4.7},
    "xcv": {"w": 12.0, "l": 12.0},
    "xq1c": {"Nx": 2}, "xq2": {"Nx": 2}, "xq3c": {"Nx": 2},
}
HV_FINGERS = 4
HV_LOW, HV_HIGH = (0.4, 2.3), (2.7, 4.6)    # the hv pair's source and drain bands

# ---- layers (GDS number, datatype) -------------------------------------------------------------
ACTIV, GATPOLY, CONT, THICKOX = (1, 0), (5, 0), (6, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), \
    (66, 0), (67, 0), (125, 0), (126, 0)
METAL_NUMBER = {M1: 8, M2: 10, M3: 30, M4: 50, M5: 67, TM1: 126}

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("injector")


def um(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    """A rectangle on a layer, corners in um in any order."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(ly.layer(*layer)).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))


def cuts(layer, x0, y0, x1, y1, size, space, margin):
    """An array of square cuts (contacts or vias) inside a box, margin from its edges."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# via (cut layer, lower metal, upper metal, size, space in arrays, metal enclosure)
VIAS = [(V1, M1, M2, 0.19, 0.29, 0.06), (V2, M2, M3, 0.19, 0.29, 0.06), (V3, M3, M4, 0.19, 0.29, 0.06),
        (V4, M4, M5, 0.19, 0.29, 0.06), (TV1, M5, TM1, 0.42, 0.42, 0.45)]
ORDER = [M1, M2, M3, M4, M5, TM1]


def via(lower, upper, x0, y0, x1, y1):
    """Metal on every level from lower to upper over the box, and the vias between them."""
    levels = ORDER[ORDER.index(lower):ORDER.index(upper) + 1]
    for layer in levels:
        rect(layer, x0, y0, x1, y1)
    for cut, bottom, upper_metal, size, space, margin in VIAS:
        if bottom in levels and upper_metal in levels:
            cuts(cut, x0, y0, x1, y1, size, space, margin)


def label(layer, text, x0, y0, x1, y1):
    """A port: its text on the metal's label purpose, a pin shape over the metal."""
    number = METAL_NUMBER[layer]
    rect(layer, x0, y0, x1, y1)
    rect((number, 2), x0, y0, x1, y1)
    top.shapes(ly.layer(number, 25)).insert(pya.Text(text, pya.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))


def place(pcell, params, x, y):
    """A kit PCell, its origin at (x, y) um."""
    cell = ly.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


# ---- MOS: one PCell of ng fingers; its stripes alternate source (even) / drain (odd) ------------
LV_PITCH, HV_PITCH = 0.88, 0.83     # finger pitch of the kit's PCells at l = 0.5 um and 0.45 um
STRIPE_X = 0.15                     # a stripe's centre from the device's left edge


def mos(pcell, x, y, fingers, width, length, pitch):
    place(pcell, {"w": f"{fingers * width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    stripes = [x + STRIPE_X + k * pitch for k in range(fingers + 1)]
    gates = (x + STRIPE_X + 0.19, x + STRIPE_X + 0.19 + (fingers - 1) * pitch + length)
    return stripes, gates


def stripe_vias(stripes, y0, y1):
    """Via1 columns on stripes (each widened to 0.29 um of Metal1 there) from y0 to y1."""
    for sx in stripes:
        rect(M1, sx - 0.145, y0, sx + 0.145, y1)
        cuts(V1, sx - 0.145, y0, sx + 0.145, y1, 0.19, 0.29, 0.05)


def gate_bar(gates, y_edge, below=True, thick=False):
    """A poly bar that joins the fingers' ends (below the active or above it), with contacts and a
    Metal1 strap over them; returns the strap's box."""
    x0, x1 = gates
    if below:
        p0, p1 = y_edge - 0.78, y_edge - 0.18
    else:
        p0, p1 = y_edge + 0.18, y_edge + 0.78
    rect(GATPOLY, x0, p0, x1, p1)
    cy = (p0 + p1) / 2
    cuts(CONT, x0, cy - 0.08, x1, cy + 0.08, 0.16, 0.20, 0.07)
    strap = (x0, cy - 0.13, x1, cy + 0.13)
    rect(M1, *strap)
    if thick:
        rect(THICKOX, x0 - 0.3, min(p0, y_edge) - 0.3, x1 + 0.3, max(p1, y_edge) + 0.3)
    return strap


# ==== bottom row: the mirror (rb, then one row of 53 fingers) ===================================
# Fingers 10 um tall from y = 0; the sources' vias on the lower band, the drains' on the upper.
# One PCell of 53 fingers (one active, so that every finger sees the same surroundings), in the
# order (left to right; D: a dummy, gate on vss):
#     D  mt x20  mtp x4  D  mref  D  mtp x4  mt x20  D
# mref in the middle, mtp's two halves and mt's two halves mirror images about it: each device's
# centroid on mref's, so that a gradient along the row moves the three alike (common centroid),
# and each device's end fingers see a neighbour finger, never the active's edge (the row's end
# dummies). The dummy right of mref shares mref's drain stripe (g): it is the one dummy not shorted
# (drain g, gate, source and body vss). Off, it takes 3.9 nA out of g at tt, 23.9 nA at slow and
# 4.6 nA at fast with 0.4 V on its drain, at most 0.05 % of ib's 50 uA (scripts/devsim on a scratch
# deck of that one device, its drain swept 0.3 to 0.6 V, 2026-12-21; model).
ROW_H = FINGER_W
LOW = (0.4, 4.6)          # vss strap (Metal2) band
HIGH = (5.4, 9.6)         # drain straps (Metal2) band

RB_X = 0.0
ROW_X = 3.0
HALF_MT, HALF_MTP = SIZES["xmt"]["m"] // 2, SIZES["xmtp"]["m"] // 2
ROW_ORDER = (["dummy"] + ["xmt"] * HALF_MT + ["xmtp"] * HALF_MTP + ["dummy", "xmref", "dummy"]
             + ["xmtp"] * HALF_MTP + ["xmt"] * HALF_MT + ["dummy"])
DRAIN = {"xmt": "et", "xmtp": "sp", "xmref": "g"}
row_s, _ = mos("nmos", ROW_X, 0, len(ROW_ORDER), FINGER_W, MIRROR_L, LV_PITCH)
ROW_END = ROW_X + len(ROW_ORDER) * LV_PITCH + 0.30


def finger_x(k):
    """Finger k's gate (poly) extent in x."""
    x0 = ROW_X + STRIPE_X + 0.19 + k * LV_PITCH
    return x0, x0 + MIRROR_L


# each stripe's net: walking the row, a finger between vss and its drain; a dummy next to vss has
# vss on both sides, the one after mref's drain has g on its left
STRIPE_NET = ["vss"]
for k, dev in enumerate(ROW_ORDER):
    left = STRIPE_NET[-1]
    if dev == "dummy":
        STRIPE_NET.append("vss")
    elif left == "vss":
        STRIPE_NET.append(DRAIN[dev])
    else:
        if left != DRAIN[dev]:
            raise SystemExit(f"mirror row: finger {k} ({dev}) between {left} and vss")
        STRIPE_NET.append("vss")
assert STRIPE_NET[-1] == "vss" and STRIPE_NET.count("g") == 1


def stripes_on(net, lo=0, hi=len(ROW_ORDER)):
    return [row_s[k] for k in range(lo, hi + 1) if STRIPE_NET[k] == net]


MID = ROW_ORDER.index("xmref")
stripe_vias(stripes_on("vss"), *LOW)
stripe_vias(stripes_on("et") + stripes_on("sp"), *HIGH)
VSS_X1 = ROW_END + 4.0
rect(M2, RB_X, LOW[0], VSS_X1, LOW[1])                    # vss: 4.2 um for the 2.45 mA of the block
ET_L = (stripes_on("et", 0, MID)[0] - 0.145, HIGH[0], stripes_on("et", 0, MID)[-1] + 0.145, HIGH[1])
ET_R = (stripes_on("et", MID)[0] - 0.145, HIGH[0], stripes_on("et", MID)[-1] + 0.145, HIGH[1])
SP_ROW = (stripes_on("sp")[0] - 0.145, HIGH[0], stripes_on("sp")[-1] + 0.145, HIGH[1])
rect(M2, *SP_ROW)          # sp (bottom): across mref's stripes, which have no via in this band
# et: the two halves' drain straps (1 mA each), joined on Metal3 over sp's strap
via(M2, M3, *ET_L)
via(M2, M3, *ET_R)
rect(M3, ET_L[2] - 1.0, HIGH[0] + 1.1, ET_R[0] + 1.0, HIGH[1] - 1.1)

# gate strap g: a poly bar under each run of the mirror's fingers (the dummies' gates left out),
# one Metal1 strap under the whole row
runs, start = [], None
for k, dev in enumerate(ROW_ORDER + ["dummy"]):
    if dev != "dummy" and start is None:
        start = k
    elif dev == "dummy" and start is not None:
        runs.append((start, k - 1))
        start = None
for k0, k1 in runs:
    gate_bar((finger_x(k0)[0], finger_x(k1)[1]), 0.0)
G_STRAP = (RB_X, -0.61, ROW_END, -0.35)
rect(M1, *G_STRAP)
XG = stripes_on("g")[0]
rect(M1, XG - 0.08, G_STRAP[1], XG + 0.08, 0.2)       # mref's drain into g (diode)

# vss rail over the row's top (Metal1): every vss stripe up into it, the dummies' gates (poly
# carried up past the active to a contact under it), and the HBTs' substrate ties (below)
VSS_TOP = (ROW_X, 10.25, ROW_END, 10.75)
rect(M1, *VSS_TOP)
for sx in stripes_on("vss"):
    rect(M1, sx - 0.08, 9.9, sx + 0.08, VSS_TOP[1] + 0.05)
for k, dev in enumerate(ROW_ORDER):
    if dev == "dummy":
        x0, x1 = finger_x(k)
        rect(GATPOLY, x0, 10.0, x1, 10.78)
        cuts(CONT, x0, 10.42, x1, 10.58, 0.16, 0.20, 0.07)

# rb: from g (its bottom head on the strap) up to the ib port
place("rppd", {"w": f"{SIZES['xrb']['w']:g}u", "l": f"{SIZES['xrb']['l']:g}u", "b": 0}, RB_X, 0.0)
rect(M1, RB_X + 0.02, -0.61, RB_X + 0.98, -0.13)
RB_TOP = SIZES["xrb"]["l"]
label(M1, "ib", RB_X + 0.02, RB_TOP + 0.13, RB_X + 0.98, RB_TOP + 0.43)

# substrate ties along the bottom edge, on the vss strap through Metal2 drops
TIE_Y = -2.2
TIES = [(RB_X, 3.0), (ROW_X + 6.5, 10.0), (ROW_X + 20.5, 10.0), (ROW_X + 40.0, 8.0)]
for x, w in TIES:
    place("ptap1", {"w": f"{w:g}u", "l": "1u"}, x, TIE_Y)
    via(M1, M2, x + 0.1, TIE_Y + 0.1, x + w - 0.1, TIE_Y + 0.9)
    rect(M2, x + 0.1, TIE_Y + 0.1, x + min(w, 3.0) - 0.1, LOW[0] + 0.5)
label(M2, "vss", RB_X, LOW[0], RB_X + 1.5, LOW[1])

# ==== the tail resistor rt, right above mt ======================================================
RT_X = 15.0
RT_Y = 11.5
RT_W, RT_L = SIZES["xrt"]["w"], SIZES["xrt"]["l"]
place("rppd", {"w": f"{RT_W:g}u", "l": f"{RT_L:g}u", "b": 0}, RT_X, RT_Y)
# its lower head onto et: Via1 along the head, Metal2 down to the left half of mt's drain strap
# (8 um wide above the row, 5.9 um where it meets the strap, left of sp's)
via(M1, M2, RT_X + 0.02, RT_Y - 0.43, RT_X + RT_W - 0.02, RT_Y - 0.13)
rect(M2, RT_X + 0.02, HIGH[1] + 0.25, RT_X + RT_W - 0.02, RT_Y - 0.13)
rect(M2, RT_X + 0.02, HIGH[0], ET_L[2], RT_Y - 0.13)
RT_TOP = RT_Y + RT_L

# ==== HBT row: q3c (xn), q1c (xp), q2 (vddh) =====================================================
NPN_PITCH = 8.55                    # the Nx=2 PCell's width: the substrate rings side by side
QX = RT_X + 2.65                    # q3c's origin: its inner ring right over rt
QY = RT_TOP + 0.61 + 0.6 + 3.33     # the rings' lower edge 0.6 um over rt's implant
Q = {"xq3c": QX, "xq1c": QX + NPN_PITCH, "xq2": QX + 2 * NPN_PITCH}
for name, x in Q.items():
    place("npn13G2", {"Nx": SIZES[name]["Nx"]}, x, QY)
E_LEFT, E_RIGHT = -0.925, 2.775         # emitter pad's x extent (Metal2) in the PCell
B_LEFT, B_RIGHT = -0.975, 2.825         # base strip (Metal1), y -1.26 .. -1.02
C_LEFT, C_RIGHT = -0.925, 2.775         # collector strip (Metal1), y 1.02 .. 1.46

# e: one Metal2 bar over the three emitters, 3 um tall (down over the base strips), and a plate
# from q3c down to rt's upper head
rect(M2, QX + E_LEFT, QY - 2.2, Q["xq2"] + E_RIGHT, QY + 0.77)
rect(M2, RT_X + 0.02, RT_TOP + 0.13, RT_X + RT_W - 0.02, QY)
via(M1, M2, RT_X + 0.02, RT_TOP + 0.13, RT_X + RT_W - 0.02, RT_TOP + 0.43)
# q3c's base on e (the dummy is off): Via1 along its base strip
cuts(V1, QX + B_LEFT, QY - 1.26, QX + B_RIGHT, QY - 1.02, 0.19, 0.29, 0.025)

# collectors up: xp and xn pads on the top edge, q2's into the vddh rail
PAD_Y = (QY + 4.0, QY + 5.0)
for name, port in (("xq3c", "xn"), ("xq1c", "xp"), ("xq2", None)):
    x = Q[name]
    # the collector strip up on Metal1 to a row of Via1 1.2 um over the e bar (Metal2 right above
    # the bar put 0.5 fF more between xp and e), then Metal2 up over the ring's contacted top side
    rect(M1, x + C_LEFT, QY + 1.02, x + C_RIGHT, QY + 2.55)
    cuts(V1, x + C_LEFT, QY + 2.0, x + C_RIGHT, QY + 2.55, 0.19, 0.29, 0.05)
    rect(M2, x + C_LEFT, QY + 2.0, x + C_RIGHT, PAD_Y[1])
    if port:
        label(M2, port, x + C_LEFT, PAD_Y[0], x + C_RIGHT, PAD_Y[1])

# bases of q1c (ba) and q2 (bb) down under the e bar, then to the predriver on Metal1
BA_Y = (QY - 6.0, QY - 5.4)
BB_Y = (QY - 5.0, QY - 4.4)
for name, (y0, y1) in (("xq1c", BA_Y), ("xq2", BB_Y)):
    x = Q[name]
    rect(M1, x + 0.4, QY - 1.26, x + 1.45, y0)
BASE_LINES = {"xq1c": (0.4, 1.45), "xq2": (0.4, 1.45)}

# substrate ties of the HBTs: contacts and Metal1 on each npn13G2 PCell's own p+ ring (Activ 0.5 um
# wide, x -3.15 .. 5.0, y -3.13 .. 3.58 about the first emitter; the two emitters' centres at x 0
# and 1.85), so that each HBT is ringed by a contacted tie at the PCell's own distance: 2.9 um from
# the outer emitters' centres in x, 2.88 um below them and 3.33 um above. The bottom sides of q1c
# and q2 leave a gap (0.2 um each side) where their base lines cross on Metal1. The ring's Metal1
# goes to vss by a 1 um Metal1 line left of rt down to the vss rail over the mirror row. No current
# but the substrate's: the widths are the contacts' own.
RING_X, RING_Y = (-3.15, 5.0), (-3.13, 3.58)
RING_W = 0.5


def cont_row(x0, y0, x1, y1):
    """contacts (0.16 um, 0.36 um pitch) along a horizontal or vertical line of the ring, 0.12 um
    in from its ends, under a Metal1 strip 0.26 um wide"""
    if abs(y1 - y0) < 1e-9:
        rect(M1, x0 + 0.07, y0 - 0.13, x1 - 0.07, y0 + 0.13)
        cuts(CONT, x0 + 0.04, y0 - 0.08, x1 - 0.04, y0 + 0.08, 0.16, 0.20, 0.08)
    else:
        rect(M1, x0 - 0.13, y0 + 0.07, x0 + 0.13, y1 - 0.07)
        cuts(CONT, x0 - 0.08, y0 + 0.04, x0 + 0.08, y1 - 0.04, 0.16, 0.20, 0.08)


yb, yt = QY + RING_Y[0] + RING_W / 2, QY + RING_Y[1] - RING_W / 2
for name, x in Q.items():
    xl, xr = x + RING_X[0] + RING_W / 2, x + RING_X[1] - RING_W / 2
    cont_row(x + RING_X[0], yt, x + RING_X[1], yt)                      # top side
    pieces = [(x + RING_X[0], x + RING_X[1])]
    if name in BASE_LINES:
        b0, b1 = BASE_LINES[name]
        pieces = [(x + RING_X[0], x + b0 - 0.2), (x + b1 + 0.2, x + RING_X[1])]
    for p0, p1 in pieces:
        cont_row(p0, yb, p1, yb)                                           # bottom side
    for xs in (xl, xr):                                                    # left and right sides
        cont_row(xs, yb + 0.25, xs, yt - 0.25)
        rect(M1, xs - 0.13, yb - 0.13, xs + 0.13, yt + 0.13)
# the top sides joined across the 0.4 um gaps between the rings
rect(M1, QX + RING_X[0] + 0.07, yt - 0.13, Q["xq2"] + RING_X[1] - 0.07, yt + 0.13)
# to vss: a Metal1 line from q3c's ring down the left of rt (0.3 um off its heads) to the vss rail
HBT_TIE_X = (RT_X - 1.3, RT_X - 0.3)
rect(M1, HBT_TIE_X[0], VSS_TOP[1], HBT_TIE_X[1], yt + 0.13)
rect(M1, HBT_TIE_X[0], yb - 0.13, QX + RING_X[0] + RING_W / 2 + 0.13, yt + 0.13)

# ==== predriver column, right of the HBTs and above mtp ==========================================
HV_Y = 12.6
MNA_X = Q["xq2"] + 5.2 + 2.0
MNB_X = MNA_X + 4.0
HV_W = SIZES["xmna"]["w"] / HV_FINGERS
mna_s, mna_g = mos("nmosHV", MNA_X, HV_Y, HV_FINGERS, HV_W, SIZES["xmna"]["l"], HV_PITCH)
mnb_s, mnb_g = mos("nmosHV", MNB_X, HV_Y, HV_FINGERS, HV_W, SIZES["xmnb"]["l"], HV_PITCH)
stripe_vias(mna_s[0::2] + mnb_s[0::2], HV_Y + HV_LOW[0], HV_Y + HV_LOW[1])
stripe_vias(mna_s[1::2] + mnb_s[1::2], HV_Y + HV_HIGH[0], HV_Y + HV_HIGH[1])
# sp: both pairs' sources on one Metal2 strap, down to mtp's drains
SP = (mna_s[0] - 0.145, HV_Y + HV_LOW[0], mnb_s[-1] + 0.145, HV_Y + HV_LOW[1])
rect(M2, *SP)
SP_UP = stripes_on("sp", MID)            # up from the right half of mtp's strap, then right
rect(M2, SP_UP[0] - 0.145, HIGH[0], SP_UP[-1] + 0.145, SP[3])
rect(M2, SP_UP[0] - 0.145, SP[1], SP[0], SP[3])
# gates: mna's (pn) bar below its fingers, mnb's (pp) above; both lines out to the right edge
RIGHT_EDGE = MNB_X + 10.0
pn = gate_bar(mna_g, HV_Y, below=True, thick=True)
pp = gate_bar(mnb_g, HV_Y + HV_W, below=False, thick=True)
rect(M1, pn[0], pn[1], RIGHT_EDGE, pn[3])
rect(M1, pp[0], pp[1], RIGHT_EDGE, pp[3])
label(M1, "pn", RIGHT_EDGE - 1.0, pn[1], RIGHT_EDGE, pn[3])
label(M1, "pp", RIGHT_EDGE - 1.0, pp[1], RIGHT_EDGE, pp[3])

# loads rla (over mna's drain) and rlb (over mnb's), from the vtop bar down to ba and bb
RL_L = SIZES["xrla"]["l"]
VTOP_Y = (QY + 1.6, QY + 2.64)
RL_Y = VTOP_Y[0] - 0.13 - RL_L
XA, XB = mna_s[1], mnb_s[1]
for x, (y0, y1) in ((XA, BA_Y), (XB, BB_Y)):
    place("rppd", {"w": "1u", "l": f"{RL_L:g}u", "b": 0}, x - 0.5, RL_Y)
    via(M1, M2, x - 0.48, RL_Y - 0.43, x + 0.48, RL_Y - 0.13)             # lower head
    rect(M2, x - 0.4, HV_Y + HV_HIGH[0], x + 0.4, RL_Y - 0.13)              # to the drain band
    rect(M2, x - 0.145, HV_Y + HV_HIGH[0], x + 2 * HV_PITCH + 0.145, HV_Y + HV_HIGH[1])
    rect(M1, Q["xq1c"] + 0.4 if (y0, y1) == BA_Y else Q["xq2"] + 0.4, y0, x + 0.48, y1)
    via(M1, M2, x - 0.48, y0, x + 0.48, y1)
# vtop: the bar over rla's and rlb's upper heads and rcm's lower head
RCM_X = XB + 2.0
RCM_W, RCM_L = SIZES["xrcm"]["w"], SIZES["xrcm"]["l"]
RCM_Y = VTOP_Y[1] + 0.13 - 0.26 + 0.43 - 0.30      # its lower head on the bar
rect(M1, XA - 0.5, VTOP_Y[0], RCM_X + RCM_W, VTOP_Y[1])
place("rppd", {"w": f"{RCM_W:g}u", "l": f"{RCM_L:g}u", "b": 0}, RCM_X, RCM_Y)
# vddh: q2's collector pad and rcm's upper head on one Metal2 rail along the top edge, 2.6 um
# tall: between the port (right end) and rcm it carries the tail's 2 mA and the predriver's 0.4 mA
VDDH = (Q["xq2"] + C_LEFT, PAD_Y[0], RIGHT_EDGE, PAD_Y[1] + 1.6)
rect(M2, *VDDH)
via(M1, M2, RCM_X + 0.02, RCM_Y + RCM_L + 0.13, RCM_X + RCM_W - 0.02, RCM_Y + RCM_L + 0.43)
rect(M2, RCM_X + 0.02, RCM_Y + RCM_L + 0.13, RCM_X + RCM_W - 0.02, VDDH[1])
label(M2, "vddh", RIGHT_EDGE - 1.5, VDDH[1], RIGHT_EDGE, VDDH[3])

# ==== cv over the predriver: bottom plate (Metal5) to vss, top plate (TopMetal1) to vtop ========
CV_X, CV_Y = MNA_X - 1.0, HV_Y
place("cmim", {"w": f"{SIZES['xcv']['w']:g}u", "l": f"{SIZES['xcv']['l']:g}u"}, CV_X, CV_Y)
# vss: a Metal5 strip from the plate down to a via stack on the vss strap's right end
rect(M5, VSS_X1 - 3.0, LOW[0], VSS_X1, CV_Y)
via(M2, M5, VSS_X1 - 3.0, LOW[0], VSS_X1, LOW[1])
# vtop: a TopMetal1 strip from the top plate up to a stack down onto the vtop bar
TV_X = (RCM_X - 1.2, RCM_X + 1.0)
rect(TM1, TV_X[0], CV_Y + 11.0, TV_X[1], VTOP_Y[1])
via(M1, TM1, TV_X[0], VTOP_Y[1] - 2.2, TV_X[1], VTOP_Y[1])


LAYER_PROPS = KLAYOUT_PY.parent / "tech" / "sg13g2.lyp"


def picture(gds, png, pixels=900):
    """A PNG of the written layout in the kit's layer colours, for the docs (under 150 kB)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPS.is_file():
        view.load_layer_props(str(LAYER_PROPS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.bbox().to_dtype(ly.dbu)
    height = int(pixels * box.height() / box.width())
    view.save_image(str(png), pixels, height)


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "injector.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    box = top.bbox().to_dtype(ly.dbu)
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um")
    if len(sys.argv) > 2:
        png = Path(sys.argv[2])
        png.parent.mkdir(parents=True, exist_ok=True)
        picture(out, png)
        print(f"wrote {png}: {png.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
