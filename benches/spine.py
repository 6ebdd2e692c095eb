"""Bench spine: duty cycle and skew at the eight spine taps, on the whole output path.

The deck holds the output path as the top level wires it (analog/emilc_top.sp): both CML
dividers, the CML-to-CMOS converter, the spine with its tap loads, and the first TSPC chain on the
converter's output, with the same estimated wire loads between them, all biased by the bandgap.
The first divider is fed at the ring's frequency by a stand-in of the ring's output stage (see
DRIVER). signoff runs it once per corner and mismatch sample (the header's mismatch sections
and seed) and once without a seed.

Each path run is on ngspice's KLU solver (benchlib.klu_session). Seed 1, both runs, KLU against
the sparse solver side by side on the same header and cells (schematic, 2026-12-20): 73.6 against
80.6 CPU-seconds at tt, 53.1 against 64.0 at slow, 59.0 against 69.8 at fast; every duty the same
within 1e-4 points and the skew within 1 fs. Where KLU finds no operating point, the run starts
again from its beginning on the sparse solver (the output says so); where the converter's gates'
start fails on both, the plain start follows as before. `signoff sim signoff/emilc.toml spine
--corner slow,fast --samples 2` and `--corner tt` (its ten samples and the plain run) on KLU
(2026-12-20): all 34 runs on KLU, 0.7 to 1.2 CPU minutes a sample (8.4 for the eleven at tt), the
tt figures the CI rehearsal's (duty 49.26 to 50.88 %, skew up to 7.39 ps).
"""

import os
import re

import numpy as np

from benchlib import (BenchError, Corner, bench_main, klu_session, meas, operating_point_failed, run_many,
                      top_wire_load)

import noise  # noqa: E402  (meas/ is on the path through benchlib)

# The ring's two ends of the output range, one transient each (run side by side). The taps' duty
# is taken at the ends of three successive windows of WINDOW_PERIODS tap periods each, after
# SETTLE, and extrapolated to its settled value (see START).
FREQUENCIES = [3.2e9, 2.4e9]
SETTLE, WINDOW_PERIODS = 2.5e-9, 4
DUTY_PERIODS = 2              # whole periods at each window's end that give its duty (see window_duties)
SETTLE_PLAIN = 12.5e-9        # without the gates' start (see START)
STEP = 5e-12                  # 62 steps a ring cycle at 3.2 GHz
EDGE = 50e-12                 # the stand-in's base drive edges
TAPS = [f"t{k}" for k in range(8)]
TINY = 0.003                  # points: three window means within this of each other count as settled
LARGEST_CORRECTION = 0.5      # points: a longer extrapolation than this from the last window fails the run
EXTRA_WINDOWS = 3             # windows a run may add where the first three fail the settling test (see START)
MARGIN = 0.1e-9               # simulated past a window's end

DRIVER = """
* ---- DRIVER: a stand-in of the ring's output stage (bench, not a block). An npn13G2 Nx=2 pair,
* as the ring's main pair, with the ring's rppd loads (w=2u l=2.54u, about 365 ohm) to vddh, on a
* 1.1 mA tail (an rppd from the emitters to vss, about 1.45 kohm), gives the ring's CML levels (high about vddh, 0.40 V swing) through the ring's
* output impedance; each output carries the ring's fixed and one switched band capacitor
* (cap_cmim 4.16 and 4.2 um square, about 26 fF each) and its 8 fF of wire. The pair's bases are
* driven at CML levels by PWL sources with 50 ps edges through 50 ohm. Self-heating is off in
* this stand-in alone (selft=0): with it, some mismatch samples' operating points failed (NaN in
* the pair's thermal node); the blocks keep the kit's default.
xqa rn bp tail 0 npn13G2 Nx=2 selft=0
xqb rp bn tail 0 npn13G2 Nx=2 selft=0
xrt tail 0 0 rppd w=2u l=10.5u b=0
xrp vddh rp 0 rppd w=2u l=2.54u b=0
xrn vddh rn 0 rppd w=2u l=2.54u b=0
xcpf rp 0 cap_cmim w=4.16u l=4.16u
xcnf rn 0 cap_cmim w=4.16u l=4.16u
xcpu rp 0 cap_cmim w=4.2u l=4.2u
xcnu rn 0 cap_cmim w=4.2u l=4.2u
cwrp rp 0 8f
cwrn rn 0 8f
rbp bp0 bp 50
rbn bn0 bn 50
"""

PATH = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* the bias outputs that the path does not use, into diode-connected loads as the top level's spares
xl0 ib0 ib0 0 0 sg13_hv_nmos w=4u l=1u m=10
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
* ---- the main output path, with the top level's wire loads (the ring-to-divider wire is the
* top level's parameter cw_ring_div, defined in analog/emilc_top.sp, which every deck includes)
cwrpl rp 0 {cw_ring_div}
cwrnl rn 0 {cw_ring_div}
xd1 vddh 0 ib4 rp rn d1p d1n cmldiv2
cwd1p d1p 0 {Cwd1pm}
cwd1n d1n 0 {Cwd1nm}
xd2 vddh 0 ib5 d1p d1n d2p d2n cmldiv2
cwd2p d2p 0 {Cwd2pm}
cwd2n d2n 0 {Cwd2nm}
xcv vddh vdd 0 ib8 d2p d2n ck4 cml2cmos
cwck4 ck4 0 {Cwck4m}
xspine vdd 0 ck4 t0 t1 t2 t3 t4 t5 t6 t7 spine
xt1 vdd 0 ck4 q1 q1b tspc_div2
cwq1 q1 0 {Cwq1m}
xt2 vdd 0 q1 q2 q2b tspc_div2
cwq2 q2 0 {Cwq2m}
xt3 vdd 0 q2 ckm ckmb tspc_div2
cwckm ckm 0 {Cwckm}
* the logic's counter input
cckm ckm 0 5f
"""



def path_circuit():
    """PATH with the top level's own wire estimates in place of its {CwNAME} marks
    (benchlib.top_wire_load): the path is loaded as analog/emilc_top.sp loads it."""
    return re.sub(r"\{(Cw\w+)\}", lambda m: top_wire_load(m.group(1)), PATH)

def drive(corner, freq, t_stop):
    """PWL sources at the stand-in pair's bases: complementary CML levels with EDGE edges at
    freq, a whole number of ring cycles up to at least t_stop. Both bases start at the middle
    level (the pair balanced at the operating point, which then always converges) and take
    their first levels in the first edge."""
    high, low = corner.vddh - 0.05, corner.vddh - 0.45
    mid = (high + low) / 2
    p_pts, n_pts = [(0.0, mid), (EDGE, high)], [(0.0, mid), (EDGE, low)]
    cycles = int(np.ceil(t_stop * freq))
    for i in range(1, 2 * cycles):
        t = i * 0.5 / freq
        p_now, n_now = p_pts[-1][1], n_pts[-1][1]
        p_pts += [(t, p_now), (t + EDGE, n_now)]
        n_pts += [(t, n_now), (t + EDGE, p_now)]
    pwl = lambda points: " ".join(f"{a:.6e} {b:.6g}" for a, b in points)  # noqa: E731
    return f"vbp bp0 0 pwl({pwl(p_pts)})\nvbn bn0 0 pwl({pwl(n_pts)})\n"


# Start. At the operating point both dividers sit at their balanced (metastable) state, near
# their running waveform's mean, and a 50 ps push on each divider's outputs at t = 0 (bench
# sources, once) tips them off it. The converter's output is held low for the operating point,
# where the spine's inverters would otherwise all sit at their trip points. The converter's
# AC-coupled inputs (analog/cml2cmos.sp: coupling capacitors into self-biased inverters, gate
# nodes g1p/g1n) start at vdd/2 (the mean of its first inverters' rail-to-rail outputs, which
# the feedback resistors make the gates' mean) and settle from there as one exponential of about
# 6.5 to 8.4 ns (tt, slow; 800 and 600 MHz), from up to 1 point of duty away in some mismatch
# samples, with a duty sensitivity of about 0.15 points per mV of gate bias at slow (scratch runs
# of this bench, 30 ns long). A faithful settled value would need about 30 ns a frequency, so
# each tap's duty at the ends of three successive windows is extrapolated to its limit instead
# (noise.geometric_limit); the extrapolation must stay within LARGEST_CORRECTION of the last
# window, and the three values must approach it with one ratio. Where the converter's output or
# a tap fails that test (it did at slow, sample 4, where the duty started within a few hundredths
# of a point of its settled value and a start-up mode of the first few ns outweighed the gates'
# slow one: docs/failures/spine-bench-settling.md), the transient, paused at the third window's end,
# resumes for one window at a time, up to EXTRA_WINDOWS, and the last three windows are judged
# by the same test; a run still unsettled then fails. The
# gates' start uses the converter's inner node names and is left out (with a comment) for a
# converter that has no such nodes. Where the operating point with the gates held fails (it did
# in some mismatch samples, see docs/failures/spine-bench-op-start.md), the run is made once
# more from the plain operating point with SETTLE_PLAIN of settling.
#
# The TSPC chain. With its clock held low, a TSPC stage's output node z (analog/tspc_div2.sp:
# the third stage's output, between MP4, off with y precharged high, and MN4, off with the clock
# low) has no DC path: only the leakage of two off devices sets it, and the operating point's
# Newton iterates ran away there (nan at every node; docs/failures/spine-bench-tspc-floating-node.md).
# Each stage's z is therefore held high for the operating point alone, so that its q is low and
# the next stage's clock low as well: every node of the chain is then driven. The divider has
# only two states, both on its cycle, and toggles from the first rising clock edge whatever z
# holds at t = 0. The hold uses the divider's inner node name and is left out (with a comment)
# for a divider that has no node z.
START = """
.ic v(ck4)=0{gates}{tspc}
ikd1 d1n d1p pulse(0 0.3m 0 10p 10p 50p 1)
ikd2 d2n d2p pulse(0 0.3m 0 10p 10p 50p 1)
"""
GATES = ["v(xcv.g1p)", "v(xcv.g1n)"]
TSPC_HOLDS = ["v(xt1.z)", "v(xt2.z)", "v(xt3.z)"]


def subckt_nodes(corner, name, nodes):
    """True when the netlist's subcircuit `name` names every one of `nodes` outside comments."""
    text = corner.netlist.read_text(errors="replace")
    block = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not block:
        return False
    body = "\n".join(re.split(r"[;$]", line)[0] for line in block[1].splitlines() if not line.lstrip().startswith("*"))
    return all(re.search(rf"(?i)(?<![\w.]){node}(?![\w.])", body) for node in nodes)


def converter_gates(corner):
    """True when the converter's netlist has the coupling-capacitor gate nodes g1p and g1n."""
    return subckt_nodes(corner, "cml2cmos", ["g1p", "g1n"])


def tspc_outputs(corner):
    """True when the TSPC divider's netlist has the dynamic output node z."""
    return subckt_nodes(corner, "tspc_div2", ["z"])


def start_lines(corner, gates, tspc=None):
    """The START lines, with the converter's gates at vdd/2 when it has them, and the TSPC
    stages' z held high when the divider has that node (looked up when tspc is None)."""
    if tspc is None:
        tspc = tspc_outputs(corner)
    return START.format(gates="".join(f" {node}={corner.vdd / 2:.5f}" for node in GATES) if gates else "",
                        tspc="".join(f" {node}={corner.vdd:.5f}" for node in TSPC_HOLDS) if tspc else "")


SAVED = ["v(ck4)"] + [f"v({tap})" for tap in TAPS]


def guide_lines(corner):
    """A .nodeset of the stand-in's nodes near their balanced operating point, and of the two
    dividers' follower collector node fc about 0.33 V under vddh (analog/cmldiv2.sp): a guide for
    Newton. Without the fc guess three of the ten tt samples found no operating point in the
    sign-off run of 781524b (NaN at the stand-in's pair; with it, sample 3's converged at fc =
    vddh - 0.345 V: ngspice op on that run's deck, 2026-12-20, schematic)."""
    mid = corner.vddh - 0.25
    fc = corner.vddh - 0.33
    return (f".nodeset v(tail)={mid - 0.85:.3f} v(rp)={corner.vddh - 0.2:.3f} v(rn)={corner.vddh - 0.2:.3f} "
            f"v(xd1.fc)={fc:.3f} v(xd2.fc)={fc:.3f}\n")


def path_run(corner, freq, gates, settle=SETTLE):
    """One transient of the output path at one ring frequency, paused after three measurement
    windows from `settle`. Where the converter's output or a tap fails the settling test
    (settling_problem), the transient resumes for one window more, up to EXTRA_WINDOWS, and the
    last three windows are judged again. Returns its waveforms, the three judged windows and a
    note on the start."""
    length = WINDOW_PERIODS * 4 / freq
    ends = [settle + (k + 1) * length for k in range(3 + EXTRA_WINDOWS)]
    t_stop = ends[-1] + MARGIN
    body = DRIVER + drive(corner, freq, t_stop) + path_circuit() + start_lines(corner, gates) + guide_lines(corner)
    folder = corner.dir / f"path_{freq / 1e9:.1f}g" / ("gates" if gates else "plain")
    deck = corner.deck(f"EMILC spine bench: the output path at {freq / 1e9:.1f} GHz", body)
    saved = " ".join(SAVED)

    def session(spice):
        k, first = 2, None
        spice.do(f"save {saved}", f"stop when time > {ends[k] + MARGIN:.6e}", f"tran {STEP:g} {t_stop:.6e}",
                 f"wrdata spine.txt {saved}", pause=True)
        while True:
            data = meas.read_wrdata(spice.folder / "spine.txt")
            windows = [(ends[j] - length, ends[j]) for j in (k - 2, k - 1, k)]
            if data["time"][-1] < windows[-1][1]:
                raise meas.MeasureError(f"{spice.folder}: the transient ended at {data['time'][-1]:.4g} s, before "
                                        f"its window's end at {windows[-1][1]:.4g} s")
            problem = settling_problem(window_duties(data, corner.vdd / 2, windows, 4 / freq))
            if problem is None:
                return data, windows, k, first, spice.solver
            first = first or problem
            if k + 1 >= len(ends):
                raise meas.MeasureError(f"not settled in {k + 1} windows from {settle * 1e9:.1f} ns: {problem}")
            k += 1
            spice.do("delete all", f"stop when time > {ends[k] + MARGIN:.6e}", "resume",
                     f"wrdata spine.txt {saved}", pause=True)

    try:
        # on KLU; where its operating point fails, the whole run again on the sparse solver
        data, windows, k, first, solver = klu_session(folder, deck, session)
    except BenchError as error:
        # the gates' .ic has made some operating points fail (on the sparse solver too): the run is
        # made once more from the plain operating point, with a longer settling time
        if not gates or not operating_point_failed(error):
            raise
        data, windows, _ = path_run(corner, freq, False, SETTLE_PLAIN)
        return data, windows, (f"the operating point with the gates at vdd/2 failed on both solvers; run again from the "
                               f"plain one (its log: {folder / 'sparse' / 'run.log'})")
    note = ("gates started at vdd/2" if gates else "started from the operating point") + f", {solver} solver"
    if k > 2:
        note += f"; windows {k - 1} to {k + 1} judged, {k - 2} more than three (windows 1 to 3: {first})"
    return data, windows, note


def window_duties(data, level, windows, period):
    """{node: [duty in each window]} for the converter's output and every tap (period: the tap
    period). A window's duty is taken over the DUTY_PERIODS whole periods (rising edge to rising
    edge) that end at its last rising edge: an even count, so that the alternation that the
    first TSPC stage's toggling load puts on alternate periods (about 0.06 points at the taps,
    slow) cancels, and the window's latest periods, the furthest from the start. A missing edge
    or a glitch raises (no more windows mend that)."""
    t = data["time"]
    out = {}
    for node in SAVED:
        rises = meas.crossings(t, data[node], level, "rise")
        duties = []
        for a, b in windows:
            last = np.nonzero(rises <= b)[0]
            if last.size == 0 or last[-1] < DUTY_PERIODS or rises[last[-1] - DUTY_PERIODS] < a:
                raise meas.MeasureError(f"{node}: no {DUTY_PERIODS} whole periods in {a:g} .. {b:g} s")
            start, end = rises[last[-1] - DUTY_PERIODS], rises[last[-1]]
            duties.append(noise.duty_pct(t, data[node], level, start - period / 4, end + period / 4, DUTY_PERIODS))
        out[node] = duties
    return out


def settled_from(means):
    """(settled duty, last window's duty) from three successive windows' duty cycles: their
    geometric limit, which must lie within LARGEST_CORRECTION of the last window; raises
    MeasureError otherwise."""
    limit, _ = noise.geometric_limit(*means, tiny=TINY)
    if abs(limit - means[-1]) > LARGEST_CORRECTION:
        raise meas.MeasureError(f"duty {means[0]:.3f}, {means[1]:.3f}, {means[2]:.3f} % in three windows: settled "
                                f"value {limit:.3f} % lies too far beyond them")
    return limit, means[-1]


def settling_problem(duties):
    """None when every node's three window duties pass settled_from, else the first failure as
    text. A duty that is not finite raises."""
    for node, means in duties.items():
        if len(means) != 3 or not all(np.isfinite(means)):
            raise meas.MeasureError(f"{node}: window duties {means}: three finite values needed")
        try:
            settled_from(means)
        except meas.MeasureError as error:
            return f"{node}: {error}"
    return None


def main():
    corner = Corner()
    half = corner.vdd / 2
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"* spine at {corner.name}, mismatch seed {seed} ({corner.views}, ngspice): output path fed by a stand-in "
          "of the ring's output stage; duty and edges at vdd/2")
    gates = converter_gates(corner)
    if not gates:
        print("* the converter has no nodes g1p/g1n: its coupling capacitors start from the operating point")
    if not tspc_outputs(corner):
        print("* the TSPC divider has no node z: its stages are not held for the operating point")
    results = run_many(FREQUENCIES, lambda freq: path_run(corner, freq, gates, SETTLE if gates else SETTLE_PLAIN))
    duties, skews = {}, []
    for freq, (data, windows, note) in zip(FREQUENCIES, results):
        print(f"* {freq / 1e9:.1f} GHz: {note}")
        t, tag = data["time"], f"{freq / 1e9:.1f}G"
        in_windows = window_duties(data, half, windows, 4 / freq)
        corrections = {}
        for tap in TAPS:
            duties[f"{tap}@{tag}"], last = settled_from(in_windows[f"v({tap})"])
            corrections[tap] = duties[f"{tap}@{tag}"] - last
        largest = max(corrections.values(), key=abs)
        start, stop = windows[1][0], windows[2][1]
        edges = [noise.rising_edges(t, data[f"v({tap})"], half, start, stop) for tap in TAPS]
        skew, offsets = noise.tap_skew(edges, 4 / freq)
        skews.append(skew)
        low, low_tap, high, high_tap = noise.duty_extremes({k: v for k, v in duties.items() if k.endswith(tag)})
        in_duty, _ = settled_from(in_windows["v(ck4)"])
        print(f"* ring {freq / 1e9:.1f} GHz, taps at {freq / 4e6:.0f} MHz, windows from {windows[0][0] * 1e9:.1f} to "
              f"{stop * 1e9:.2f} ns: settled duty {low:.3f} % ({low_tap.split('@')[0]}) .. {high:.3f} % "
              f"({high_tap.split('@')[0]}), largest extrapolation beyond the last window {largest:+.3f} points; "
              f"converter output {in_duty:.3f} %; skew {skew * 1e12:.2f} ps (last two windows); tap offsets from t0 "
              + " ".join(f"{o * 1e12:+.2f}" for o in offsets) + " ps")
    low, low_name, high, high_name = noise.duty_extremes(duties)
    print(f"* lowest duty at {low_name}, highest at {high_name}")
    print(f"duty_min_pct = {low:.4f}")
    print(f"duty_max_pct = {high:.4f}")
    print(f"skew_ps = {max(skews) * 1e12:.3f}")


if __name__ == "__main__":
    bench_main("spine", main)
