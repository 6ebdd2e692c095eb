"""The reference spur by mechanism: the time error of every edge within a reference period along
the main output path of the whole loop (the ring's stage 4, the first and second dividers, the
CML-to-CMOS converter, tap t0), the f_ref sideband that each point's pattern makes, and the tap's
pattern split into the ring's three mechanisms and what the output path adds.

Method.
1. Edge pattern of a point (edge_pattern): its rising crossings (differential CML outputs at 0 V,
   CMOS outputs at vdd / 2) over the judged reference periods [refs[0], refs[-1]). Locked, a point
   with p = N / D edges a reference period (D its division from the ring) has exactly p edges a
   period; any other count raises MeasureError. A straight line through the edges against their
   index (least squares) is the mean period, which is removed: the error of edge g is
   t_g - (a + b g). The errors are folded over a pattern cycle of L reference periods (L the
   smallest whole number of periods that holds a whole number of edges at every point: 1 at
   N = 16) and averaged over the cycles; edge 0 of the pattern is the first edge of the point at
   or after refs[0]. The spread (largest standard deviation over the cycles of any edge) says how
   periodic the pattern is.
2. Sideband of a pattern (pattern_sideband_dbc): x_k, k = 0 .. M - 1 over L periods, carrier
   f_c = p f_ref. Its f_ref component is X = sum x_k exp(-2 pi i L k / M), of amplitude
   E = 2 |X| / M (s, peak); a carrier whose edges move by E cos(2 pi f_ref t) has phase modulation
   of index beta = 2 pi f_c E and sidebands at f_c +- f_ref of beta / 2 against the carrier:
   20 log10(pi f_c E) dBc, the same on both sides. For a sawtooth of M edges a period, each
   interval s longer than the mean and the last absorbing the rest, E = s / sin(pi / M)
   (sawtooth_dbc). This is the sideband of the timing alone: a square wave of those edges on both
   its edges has cos(pi f_ref / (2 f_c)) of it (-0.69 dB at 4 edges a period, -0.04 dB at 16), and
   the waveform's own spectrum (emilc_meas.spur_dbc, the larger sideband, also given for every
   point) adds its amplitude modulation.
3. Ring split (ring_split), on the ring's pattern (M = N edges a period), in intervals
   u_k = x_(k+1) - x_k (k = M - 1 wraps to edge 0; they sum to zero): the injected interval j is
   the one of largest |u|; the injection is taken to act on the intervals j - 1 .. j + 2 (the
   injected cycles: the one before it, where the pulse may land, and two after it, where the
   kicked stage's bias and amplitude return: on the rehearsal's whole runs the interval after the
   largest one was still 4 to 5 ps off and the next some 0.3 ps), the other M - 4 are the later
   cycles, of mean a.
   - detuning: every interval a, the injected one -(M - 1) a: the sawtooth that the ring's
     detuning between injections makes (its free period T_ref / N + a, a relative frequency
     -a / (T_ref / N + a); N dT a period is (M - 1) |a|);
   - relaxation: the later cycles' intervals less a (the curvature of their errors: zero for a
     ring whose period does not move between injections), the injected ones 0;
   - injected shape: the rest, u - detuning - relaxation, nonzero on the injected cycles only:
     how the injection's correction is shared out over them beyond the one step of the sawtooth.
   Each made into edge errors (running sum, mean removed); the three sum to the ring's pattern
   exactly, and their sidebands add as phasors (not in dB).
4. Path (path_map, loop_split): each stage's output edge is read against the input's rising edge
   just before it (the input point's pattern at that edge): ring -> div1 -> div2 -> converter ->
   tap. A stage whose output follows the input's falling edge is so read against the rising edge
   half a cycle before, and that half cycle's own error is counted as the stage's. The stage's
   addition is its output pattern less its input's pattern at the mapped edges (mean removed).
   At the tap the decomposition is exact: the tap's pattern = each ring mechanism's pattern at the
   ring edges mapped through the chain + the path's addition (tap less the mapped ring pattern).
   Each is given as its sideband at the tap (dBc against the tap's carrier).
"""

import math
import re
from fractions import Fraction
from pathlib import Path

import numpy as np

from emilc_meas import MeasureError, crossings, spur_dbc

# the main output path: (name, vector in loop.txt, division from the ring, level: "diff" at 0 V,
# "cmos" at vdd / 2)
POINTS = (("ring", "ringd", 1, "diff"), ("div1", "div1d", 2, "diff"), ("div2", "div2d", 4, "diff"),
          ("conv", "v(xtop.ck4m)", 4, "cmos"), ("tap", "v(t0)", 4, "cmos"))
MECHANISMS = ("detune", "inject", "relax")
FLOOR_DBC = -200.0          # a pattern with no f_ref component (a mechanism the tap does not see)
INJECTED = (-1, 0, 1, 2)    # the injected cycles: intervals from the largest one j (step 3)


def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not a one-dimensional array of finite numbers")
    return values


def cycle_periods(per_periods):
    """The smallest whole number of reference periods L that holds a whole number of edges of
    every point (per_periods: Fractions, edges a reference period)."""
    cycle = 1
    for p in per_periods:
        p = Fraction(p)
        if p <= 0:
            raise MeasureError(f"{p} edges a period: must be positive")
        cycle = cycle * p.denominator // math.gcd(cycle, p.denominator)
    return cycle


def edge_pattern(edges, refs, per_period, cycle=1):
    """Step 1: the pattern of one point. edges: its rising edge times (s), increasing; refs: the
    judged reference edges (len = periods + 1), increasing; per_period: edges a reference period
    (Fraction or int); cycle: L. Returns {"errors" (M,), "spread", "place" (M,: each edge's mean
    time after the reference edge that starts its cycle), "first" (index into edges of
    pattern edge 0), "period" (fitted, s), "period_ppm" (against T_ref / p), "per_period", "cycle",
    "count"}."""
    edges, refs = _finite("edges", edges), _finite("reference edges", refs)
    if refs.size < 2 or np.any(np.diff(refs) <= 0):
        raise MeasureError("the reference edges must be two or more, increasing")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges must be two or more, increasing")
    per_period = Fraction(per_period)
    periods = (refs.size - 1) // cycle * cycle
    if periods < 2 * cycle:
        raise MeasureError(f"{refs.size - 1} reference periods: two pattern cycles of {cycle} needed")
    start, stop = refs[0], refs[periods]
    inside = np.nonzero((edges >= start) & (edges < stop))[0]
    expected = per_period * periods
    if inside.size != expected:
        raise MeasureError(f"{inside.size} edges in {periods} reference periods, {expected} expected "
                           f"({per_period} a period): not locked")
    count = int(expected)
    m = int(per_period * cycle)
    t = edges[inside]
    g = np.arange(count)
    slope, offset = np.polyfit(g, t, 1)
    err = t - (offset + slope * g)
    folded = err.reshape(count // m, m)
    t_ref = (stop - start) / periods
    # each pattern edge's place: its time after the reference edge that starts its pattern cycle
    ref_index = np.searchsorted(refs, t, side="right") - 1
    place = (t - refs[(ref_index // cycle) * cycle]).reshape(count // m, m).mean(axis=0)
    return {"errors": folded.mean(axis=0) - folded.mean(), "spread": float(folded.std(axis=0).max()),
            "place": place,
            "first": int(inside[0]), "period": float(slope),
            "period_ppm": float(1e6 * (slope / (t_ref / float(per_period)) - 1)), "per_period": per_period,
            "cycle": cycle, "count": count}


def pattern_sideband_dbc(errors, cycle, carrier):
    """Step 2: the f_ref sideband (dBc, either side) that a pattern of edge errors (s) over `cycle`
    reference periods makes on a carrier of `carrier` Hz."""
    x = _finite("pattern", errors)
    if x.size < 2:
        raise MeasureError("a pattern needs two or more edges")
    if not (carrier > 0 and math.isfinite(carrier)):
        raise MeasureError(f"carrier {carrier!r} Hz: must be positive")
    if x.size < 2 * cycle:
        raise MeasureError(f"{x.size} edges over {cycle} periods: under two edges a period")
    k = np.arange(x.size)
    amplitude = 2.0 * abs(np.sum(x * np.exp(-2j * math.pi * cycle * k / x.size))) / x.size
    return max(20.0 * math.log10(max(math.pi * carrier * amplitude, 1e-300)), FLOOR_DBC)


def sawtooth_dbc(step, m, carrier):
    """The analytic sideband of a sawtooth of m edges a period, each interval `step` s off the mean
    (the last absorbing the rest): 20 log10(pi f_c |step| / sin(pi / m))."""
    return 20.0 * math.log10(math.pi * carrier * abs(step) / math.sin(math.pi / m))


def _errors_from_intervals(u):
    x = np.concatenate(([0.0], np.cumsum(u[:-1])))
    return x - x.mean()


def ring_split(errors):
    """Step 3 on the ring's pattern (one reference period, M edges): returns {"injected" (index j
    of the injected interval), "later_mean" (a, s), "detune_rel" (the free ring's relative
    frequency offset between injections: positive above N f_ref), "intervals" (M,), and the
    patterns "detune", "inject", "relax" (M,), which sum to the ring's pattern}."""
    x = _finite("ring pattern", errors)
    m = x.size
    if m < 8:
        raise MeasureError(f"{m} ring edges a period: 8 or more needed for the split")
    u = np.diff(np.concatenate((x, x[:1])))
    j = int(np.argmax(np.abs(u)))
    injected = {(j + d) % m for d in INJECTED}
    later = np.array([k for k in range(m) if k not in injected])
    a = float(np.mean(u[later]))
    u_saw = np.full(m, a)
    u_saw[j] = -(m - 1) * a
    u_rel = np.zeros(m)
    u_rel[later] = u[later] - a
    u_inj = u - u_saw - u_rel
    base = x - x.mean()
    parts = {"detune": _errors_from_intervals(u_saw), "relax": _errors_from_intervals(u_rel),
             "inject": _errors_from_intervals(u_inj)}
    if not np.allclose(sum(parts.values()), base, atol=1e-18 + 1e-9 * np.max(np.abs(base))):
        raise MeasureError("the ring split does not sum to the ring's pattern")
    return {"injected": j, "later_mean": a, "intervals": u, **parts}


def path_map(out_edges, out_first, out_m, out_count, in_edges, in_first, in_m):
    """Step 4's mapping of one stage: for each of the output's pattern edges (out_m of them, the
    cycles of the judged window), the input pattern index of the input's rising edge just before
    it, over the output's out_count edges of the judged window from out_first. Returns (index array (out_m,), the mean delay (s), the number of output edges whose mapped
    index differs from the most common one over the cycles)."""
    out_edges, in_edges = _finite("output edges", out_edges), _finite("input edges", in_edges)
    if in_edges.size < 2 or out_edges.size < 1:
        raise MeasureError("a stage needs input and output edges")
    mapped, delays, odd = [], [], 0
    for k in range(out_m):
        picks = []
        for n in range(out_first + k, min(out_first + out_count, out_edges.size), out_m):
            g = int(np.searchsorted(in_edges, out_edges[n], side="right")) - 1
            if g < 0:
                continue
            picks.append((g - in_first) % in_m)
            delays.append(out_edges[n] - in_edges[g])
        if not picks:
            raise MeasureError(f"output edge {k} of the pattern has no input edge before it")
        values, counts = np.unique(picks, return_counts=True)
        mapped.append(int(values[np.argmax(counts)]))
        odd += len(picks) - int(counts.max())
    return np.array(mapped), float(np.mean(delays)), odd


def loop_split(data, refs, n, vdd, f_ref, points_spec=POINTS):
    """The whole split from a whole run's columns (data: {vector: array}, with "time" and the
    POINTS' vectors; points_spec another path of the same form, its first the ring, its last the
    tap), the judged reference edges `refs`, the ring's N, the corner's vdd and f_ref.
    Returns {"points": {name: {"rise", "fall" (edge_pattern), "carrier", "sideband_dbc" (its rising
    edges' pattern), "fft_dbc", and past the ring "delay", "odd", "from" (the input's edge it
    follows)}}, "ring": ring_split of the ring's edges that the chain reads, "ring_edge" (rise or
    fall), "detune_rel", "tap_parts": {mechanism or "path": pattern at the tap}, "tap_dbc",
    "ring_dbc", "stage_dbc": {stage: what it adds, as a sideband at its output}, "without_dbc"}.

    Each stage's output edge (rising, or falling for the chain's composition) is read against the
    input's edge of either direction just before it: the nearer of the two directions' mappings
    (its mean delay the shorter), so that an inverting stage or a divider clocked on its input's
    falling edge is read against the edge that clocks it."""
    if "time" not in data:
        raise MeasureError("no time column")
    t = _finite("time", data["time"])
    refs = _finite("reference edges", refs)
    if len(points_spec) < 2:
        raise MeasureError("a path needs the ring and at least one more point")
    per = {name: Fraction(n, div) for name, _, div, _ in points_spec}
    cycle = cycle_periods(per.values())
    points, edges = {}, {}
    for name, vector, div, kind in points_spec:
        if vector not in data:
            raise MeasureError(f"no column {vector} ({name}) in the whole run's data")
        v = _finite(vector, data[vector])
        if v.shape != t.shape:
            raise MeasureError(f"{vector}: {v.size} points against {t.size} times")
        level = 0.0 if kind == "diff" else vdd / 2
        edges[name] = {e: crossings(t, v, level, e) for e in ("rise", "fall")}
        carrier = float(per[name]) * f_ref
        points[name] = {e: edge_pattern(edges[name][e], refs, per[name], cycle) for e in ("rise", "fall")}
        points[name].update(carrier=carrier, fft_dbc=spur_dbc(t, v, carrier, f_ref, after=refs[0]),
                            sideband_dbc=pattern_sideband_dbc(points[name]["rise"]["errors"], cycle, carrier))
    names = [p[0] for p in points_spec]
    ring_name, tap_name = names[0], names[-1]
    # each stage's mapping, for both directions of its output edges
    maps, stage_dbc = {}, {}
    for prev, name in zip(names, names[1:]):
        maps[name] = {}
        for out in ("rise", "fall"):
            po = points[name][out]
            options = []
            for inp in ("rise", "fall"):
                pi = points[prev][inp]
                idx, delay, odd = path_map(edges[name][out], po["first"], po["errors"].size, po["count"],
                                           edges[prev][inp], pi["first"], pi["errors"].size)
                options.append((delay, inp, idx, odd))
            delay, inp, idx, odd = min(options, key=lambda o: o[0])
            maps[name][out] = (inp, idx, delay, odd)
        inp, idx, delay, odd = maps[name]["rise"]
        points[name].update(delay=delay, odd=odd, **{"from": inp})
        added = points[name]["rise"]["errors"] - points[prev][inp]["errors"][idx]
        stage_dbc[name] = pattern_sideband_dbc(added - added.mean(), cycle, points[name]["carrier"])
    # the chain from the tap's rising edges back to the ring's edges
    edge, chain = "rise", np.arange(points[tap_name]["rise"]["errors"].size)
    for name in reversed(names[1:]):
        inp, idx, _, _ = maps[name][edge]
        chain, edge = idx[chain], inp
    ring_m = int(per[ring_name])
    ring_pattern = points[ring_name][edge]["errors"]
    split = ring_split(ring_pattern.reshape(cycle, ring_m).mean(axis=0))
    t_cycle = points[ring_name][edge]["period"]
    detune_rel = -split["later_mean"] / (t_cycle + split["later_mean"])
    ring_tiled = {k: np.tile(split[k], cycle) for k in MECHANISMS}
    tap = points[tap_name]
    tap_parts = {k: ring_tiled[k][chain] - ring_tiled[k][chain].mean() for k in MECHANISMS}
    path = tap["rise"]["errors"] - ring_pattern[chain]
    tap_parts["path"] = path - path.mean()
    tap_dbc = {k: pattern_sideband_dbc(v, cycle, tap["carrier"]) for k, v in tap_parts.items()}
    ring_dbc = {k: pattern_sideband_dbc(ring_tiled[k], cycle, points[ring_name]["carrier"]) for k in MECHANISMS}
    # the tap's pattern sideband with one mechanism taken away (the others' phasor sum)
    without = {k: pattern_sideband_dbc(tap["rise"]["errors"] - tap_parts[k], cycle, tap["carrier"])
               for k in tap_parts}
    return {"points": points, "ring": split, "ring_edge": edge, "chain": chain, "detune_rel": float(detune_rel),
            "cycle": cycle, "n": n, "tap_parts": tap_parts, "tap_dbc": tap_dbc, "ring_dbc": ring_dbc,
            "stage_dbc": stage_dbc, "without_dbc": without, "names": names}


def largest(split):
    """The mechanism (detune, inject, relax, path) of the largest sideband at the tap."""
    return max(split["tap_dbc"], key=lambda k: split["tap_dbc"][k])


def figures(split):
    """The printed figures [(name, dBc)]: each point's pattern sideband, each mechanism's at the tap."""
    out = [(f"spur_{name}_dbc", split["points"][name]["sideband_dbc"]) for name in split["names"]]
    out += [(f"spur_{k}_dbc", split["tap_dbc"][k]) for k in ("detune", "inject", "relax", "path")]
    return out


def report_lines(split, label, tap_fft=None):
    """Lines that say what was measured, where and how."""
    pts, ring = split["points"], split["ring"]
    m = ring["intervals"].size
    lines = [f"spur split at {label}: pattern sidebands (timing alone, 20 log10(pi f_c E)) / waveform FFT "
             "(larger sideband), dBc: " + ", ".join(
                 f"{name} {pts[name]['sideband_dbc']:.2f} / {pts[name]['fft_dbc']:.2f}" for name in split["names"])
             + (f"; ref_spur_dbc {tap_fft:.2f}" if tap_fft is not None else "")]
    for name in split["names"]:
        p = pts[name]["rise"]
        extra = (f", {pts[name]['delay'] * 1e12:.1f} ps after the previous point's {pts[name]['from']} edge, stage adds "
                 f"{split['stage_dbc'][name]:.2f} dBc, {pts[name]['odd']} edges off the common mapping"
                 if name != split["names"][0] else "")
        lines.append(f"  {name}: rising edge errors (ps) " + " ".join(f"{v * 1e12:+.2f}" for v in p["errors"])
                     + f"; spread {p['spread'] * 1e12:.2f} ps; mean period {p['period_ppm']:+.1f} ppm from "
                     f"T_ref/{p['per_period']}" + extra)
    lines.append(f"  ring ({split['ring_edge']} edges, those the chain to the tap reads): injected interval {ring['injected']} of {m} ("
                 f"{ring['intervals'][ring['injected']] * 1e12:+.2f} ps), later cycles {ring['later_mean'] * 1e12:+.3f} ps "
                 f"each (the free ring {100 * split['detune_rel']:+.3f} % from {m} f_ref between injections, "
                 f"N dT {(m - 1) * abs(ring['later_mean']) * 1e12:.2f} ps a period); intervals (ps) "
                 + " ".join(f"{v * 1e12:+.2f}" for v in ring["intervals"]))
    lines.append("  mechanisms at the ring (dBc): " + ", ".join(f"{k} {split['ring_dbc'][k]:.2f}" for k in MECHANISMS))
    lines.append("  mechanisms at the tap (dBc, add as phasors): " + ", ".join(
        f"{k} {split['tap_dbc'][k]:.2f}" for k in ("detune", "inject", "relax", "path"))
        + f"; largest: {largest(split)}; the tap's pattern sideband without each: " + ", ".join(
        f"{k} {split['without_dbc'][k]:.2f}" for k in ("detune", "inject", "relax", "path")))
    return lines


def run_data(folder):
    """A loop bench's run folder (SIGNOFF_DIR of one corner): the whole run's loop.txt (whole/, or
    whole/sparse/ where the run went to the sparse solver) and the corner's vdd from its
    header.spice. Returns (data, vdd, path of loop.txt)."""
    from emilc_meas import read_wrdata
    folder = Path(folder)
    for path in (folder / "whole" / "sparse" / "loop.txt", folder / "whole" / "loop.txt"):
        if path.is_file():
            break
    else:
        raise MeasureError(f"no whole/loop.txt (or whole/sparse/loop.txt) in {folder}")
    header = folder / "header.spice"
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text() if header.is_file() else "", re.M)
    if not found:
        raise MeasureError(f"no .param vdd in {header}")
    return read_wrdata(path), float(found[1]), path


def judged_refs(data, vdd, t_en=8e-9, judged=20):
    """The loop bench's judged reference edges: the reference's rising crossings at vdd / 2 after
    T_EN (8 ns), the last judged + 1 of them."""
    refs = crossings(data["time"], data["v(ref)"], vdd / 2)
    refs = refs[refs > t_en]
    if refs.size < judged + 1:
        raise MeasureError(f"{refs.size} reference edges after {t_en:g} s; {judged + 1} needed")
    return refs[-(judged + 1):]


def main(argv=None):
    """python3 meas/spur_split.py RUN_FOLDER [N]: the split from a loop bench's run folder (the
    corner's SIGNOFF_DIR, e.g. build/loop_tt/spec/loop/tt), N 16 unless given, printed as the
    bench prints it."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        raise SystemExit(main.__doc__)
    data, vdd, path = run_data(args[0])
    n = int(args[1]) if len(args) == 2 else 16
    split = loop_split(data, judged_refs(data, vdd), n, vdd, 200e6)
    for line in report_lines(split, str(path)):
        print(line)
    for name, value in figures(split):
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
