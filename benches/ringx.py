"""Bench ringx: the reach of the drawn ring (row ring_reach_extracted of signoff/ring.toml).

The drawn and extracted ring alone ($SIGNOFF_NETLIST holds only it), at band 7 and fine 127 (its
highest frequency), free-running in its loop loads: biased through its ib pin by a 50 uA bench
source (the bandgap's role), stage 1 (xp/xn) loaded by an idle injector (analog/injector.sp, pp
low, pn high, its ib from a 50 uA source), the outputs (op/on) by the wire to the first divider
(cw_ring_div, as analog/emilc_top.sp gives it) and the first divider (analog/cmldiv2.sp, its ib
from a 50 uA source) with the load its own outputs carry in the top level
(benchlib.first_divider_load). The injector and the divider are their schematics.

The frequency is the tune bench's measurement (benchlib.FreeRing): one transient of RING_STOP at
RING_STEP after a small current kick, the mean frequency from the rising zero crossings of
v(op) - v(on) after RING_SETTLE, over at least 4 whole cycles. The session runs on KLU, and where
an operating point fails, again on the sparse solver (benchlib.klu_session). Prints fmax_ghz, and
as a comment the frequency over the second half of that window (how settled it is).
"""

import re

from benchlib import (RING_SETTLE, RING_STOP, ROOT, BenchError, Corner, FreeRing, bench_main,
                      code_sources, first_divider_load, klu_session, meas)

BAND, FINE = 7, 127
BIAS_A = 50e-6


def top_param(top_text, name):
    """The value of `.param NAME=...` in the top level's text (analog/emilc_top.sp), e.g. '8.4f'
    for cw_ring_div; exactly one such line and a number of fF, else BenchError."""
    found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", top_text)
    if len(found) != 1:
        raise BenchError(f"analog/emilc_top.sp: {len(found)} lines '.param {name}=...', one expected")
    if not re.fullmatch(r"[0-9]+(\.[0-9]*)?f", found[0], re.I):
        raise BenchError(f"analog/emilc_top.sp: {name} is {found[0]!r}, not a number of fF")
    return found[0]


def circuit(cw, divider_load, cw_inj):
    """The deck's circuit: the ring (a subcircuit `ring` from the netlist), its loads and sources,
    at band BAND and fine FINE (code_sources, so that FreeRing's alters find vc*/vf*)."""
    return f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
* 50 uA bench sources in the bandgap's role
iib vddh ib dc {BIAS_A:g}
iibi vddh ibi dc {BIAS_A:g}
iibd vddh ibd dc {BIAS_A:g}
xring vddh 0 ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
* stage 1's load: the idle injector (pp low, pn high) and the wire to it, as in the top level
xinj vddh 0 ibi 0 vdd xp xn injector
cwxp xp 0 {cw_inj}
cwxn xn 0 {cw_inj}
* the outputs' load: the wire to the first divider, the divider and what its outputs carry
cwop op 0 {cw}
cwon on 0 {cw}
xd1 vddh 0 ibd op on d1p d1n cmldiv2
cw1p d1p 0 {divider_load}
cw1n d1n 0 {divider_load}
* a start: a 0.5 mA, 100 ps current kick out of one side of stage 1
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
{code_sources(BAND, FINE)}
"""


def deck(corner):
    top = ROOT / "analog" / "emilc_top.sp"
    if not top.is_file():
        raise BenchError(f"{top} is missing")
    text = top.read_text()
    cw, cw_inj = top_param(text, "cw_ring_div"), top_param(text, "cw_inj_ring")
    lines = ["EMILC ringx: the drawn ring, extracted, band 7 fine 127, in its loop loads",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'analog' / 'injector.sp'}", f".include {ROOT / 'analog' / 'cmldiv2.sp'}",
             circuit(cw, first_divider_load(), cw_inj), ".end", ""]
    return "\n".join(lines)


def late_frequency(data, stop=RING_STOP):
    """The mean frequency over the second half of the window after RING_SETTLE (at least 3 whole
    cycles): the ring's late frequency, for the comment on how settled the figure is."""
    start = RING_SETTLE + (stop - RING_SETTLE) / 2
    return meas.frequency(data["time"], data["ringd"], 0.0, after=start, cycles=3)


def main():
    corner = Corner()
    folder = corner.dir / "ringx"

    def body(spice):
        ring = FreeRing(corner, spice)
        f = ring.measure(BAND, FINE)
        data = meas.read_wrdata(spice.folder / f"ring_{ring.count - 1:03d}.txt")
        return f, late_frequency(data)

    # "long": the configurations run side by side, and this bench's one short run must not wait
    # behind the models configuration's sample runs (benchlib's pool, its classes)
    f, f_late = klu_session(folder, deck(corner), body, priority="long")
    print(f"* ringx at {corner.name}: the extracted ring at band {BAND} fine {FINE}, ngspice; "
          f"{f / 1e9:.4f} GHz over {RING_SETTLE * 1e9:g} to {RING_STOP * 1e9:g} ns, "
          f"{f_late / 1e9:.4f} GHz over its second half")
    print(f"fmax_ghz = {f / 1e9:.4f}")


if __name__ == "__main__":
    bench_main("ringx", main)
