"""EMILC measurements: what the benches compute from ngspice's output.

Every function raises MeasureError when its input is missing, garbled or too short to answer;
a measurement that cannot be made never returns a number.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


# ---- reading ngspice output -------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_vecnames and wr_singlescale.

    Returns {name: array}; the first column is the scale (time or frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if any(_is_number(word) for word in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale column does not increase")
    return {name: data[:, i] for i, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def figures_from_log(text, names):
    """Values printed by ngspice as 'name = value' (meas or print), for each of names."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2:
            key = parts[0].strip().lower()
            words = parts[1].split()
            if key in names and words and _is_number(words[0]):
                found[key] = float(words[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# ---- edges and frequency ----------------------------------------------------------------------

def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs two equal-length columns of at least two points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    d = v - level
    if edge == "rise":
        index = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        index = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    t0, t1, d0, d1 = t[index], t[index + 1], d[index], d[index + 1]
    return t0 + (t1 - t0) * (-d0) / (d1 - d0)


def frequency(t, v, level=0.0, after=0.0, cycles=8):
    """Mean frequency of v from its rising crossings after time `after`, over at least `cycles`."""
    edges = crossings(t, v, level)
    edges = edges[edges >= after]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole cycles after {after:g} s; {cycles} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_frequencies(t, v, windows, level=0.0, cycles=4):
    """[Hz] of v in each (start, stop) window: whole cycles between its first and last rising
    crossing of level inside the window, at least `cycles` of them. Windows must have start < stop
    and lie inside the waveform; raises MeasureError otherwise, or when a window holds too few."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform empty, of unequal lengths, or holding nan or inf")
    edges = crossings(t, v, level)
    out = []
    for start, stop in windows:
        if not start < stop or start < t[0] or stop > t[-1] * (1 + 1e-9):
            raise MeasureError(f"window {start:g} .. {stop:g} s empty or outside {t[0]:g} .. {t[-1]:g} s")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < cycles + 1:
            raise MeasureError(f"only {max(inside.size - 1, 0)} whole cycles in {start:g} .. {stop:g} s; "
                               f"{cycles} needed")
        out.append((inside.size - 1) / (inside[-1] - inside[0]))
    return out


def window_means(t, x, windows):
    """[time-weighted mean] of x over each (start, stop) window (trapezoids on the samples inside;
    at least two samples a window). Raises MeasureError as window_frequencies does."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.size < 2 or t.size != x.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("waveform empty, of unequal lengths, or holding nan or inf")
    out = []
    for start, stop in windows:
        if not start < stop or start < t[0] or stop > t[-1] * (1 + 1e-9):
            raise MeasureError(f"window {start:g} .. {stop:g} s empty or outside {t[0]:g} .. {t[-1]:g} s")
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples in {start:g} .. {stop:g} s")
        ti, xi = t[inside], x[inside]
        out.append(float(np.sum((xi[1:] + xi[:-1]) * np.diff(ti)) / 2 / (ti[-1] - ti[0])))
    return out


def duty_cycle(t, v, level, after=0.0):
    """Mean high time over period, from rising and falling crossings of level after `after`."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises, falls = rises[rises >= after], falls[falls >= after]
    if rises.size < 3 or falls.size < 2:
        raise MeasureError("fewer than two whole periods to judge a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs))


# ---- tuning curves ----------------------------------------------------------------------------

def fine_curves(table, bands=8, fines=128):
    """{band: (codes, frequencies)} of a tuning table, each sorted by fine code.

    table maps (band, fine) to a frequency in Hz. A sampled table holds only some fine codes; every
    band must hold at least its two ends, 0 and fines - 1, and no code outside 0..fines - 1 or
    outside bands 0..bands - 1. Raises MeasureError otherwise, or for a frequency that is not a
    positive finite number.
    """
    if not table:
        raise MeasureError("no codes in the tuning table")
    curves = {b: [] for b in range(bands)}
    for key, value in table.items():
        try:
            band, fine = key
        except (TypeError, ValueError):
            raise MeasureError(f"the key {key!r} is not a (band, fine) pair") from None
        if band not in curves or not isinstance(fine, (int, np.integer)) or not 0 <= fine < fines:
            raise MeasureError(f"the code {key!r} lies outside {bands} bands of {fines} fine codes")
        try:
            f = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"the frequency of {key!r} is not a number: {value!r}") from None
        if not math.isfinite(f) or f <= 0:
            raise MeasureError(f"the frequency of {key!r} is not a positive number: {value!r}")
        curves[band].append((int(fine), f))
    out = {}
    for band, points in curves.items():
        codes = {c for c, _ in points}
        missing = [c for c in (0, fines - 1) if c not in codes]
        if missing:
            raise MeasureError(f"band {band} has no frequency at fine code {missing[0]} (both ends are needed)")
        points.sort()
        out[band] = (np.array([c for c, _ in points]), np.array([f for _, f in points]))
    return out


def check_monotonic(curves):
    """Raises MeasureError unless every band's frequency rises from each sampled fine code to the
    next (curves as fine_curves gives them). Figures read from the sampled codes (the band ends)
    stand for the whole curve only when it is monotonic."""
    for band, (codes, freqs) in sorted(curves.items()):
        steps = np.diff(freqs)
        bad = np.nonzero(steps <= 0)[0]
        if bad.size:
            i = int(bad[0])
            raise MeasureError(f"band {band} is not monotonic: {freqs[i] / 1e9:.6f} GHz at fine {codes[i]}, "
                               f"{freqs[i + 1] / 1e9:.6f} GHz at fine {codes[i + 1]}")


def tune_figures(table, bands=8, fines=128):
    """fmin, fmax and the least adjacent-band overlap (% of the lower band's fine range).

    table maps (band, fine) to a frequency in Hz: every fine code, or a sample that holds both ends
    of each band (fine_curves). Each band must rise monotonically over its sampled codes
    (check_monotonic), or MeasureError is raised: the figures come from the band ends. The overlap
    of bands k and k+1 is f_max(k) - f_min(k+1), as a share of band k's fine range
    f_max(k) - f_min(k); the figure is the least over k.
    """
    curves = fine_curves(table, bands, fines)
    check_monotonic(curves)
    low = np.array([curves[b][1][0] for b in range(bands)])
    high = np.array([curves[b][1][-1] for b in range(bands)])
    overlaps = []
    for k in range(bands - 1):
        span = high[k] - low[k]
        overlaps.append(100.0 * (high[k] - low[k + 1]) / span)
    return {"fmin_ghz": low.min() / 1e9, "fmax_ghz": high.max() / 1e9,
            "overlap_pct_of_fine": min(overlaps), "overlaps_pct": overlaps,
            "codes_per_band": [len(curves[b][0]) for b in range(bands)]}


def fine_steps(table, bands=8, fines=128):
    """The fine DAC's steps, % of the frequency at the lower code: for each pair of adjacent
    sampled codes (c, c + 1) of a band, 100 (f(c + 1) - f(c)) / f(c). Returns the largest and the
    smallest step with their (band, fine c) and the number of pairs; raises MeasureError when the
    table holds no adjacent pair or a band is not monotonic."""
    curves = fine_curves(table, bands, fines)
    check_monotonic(curves)
    steps = []
    for band, (codes, freqs) in sorted(curves.items()):
        for i in np.nonzero(np.diff(codes) == 1)[0]:
            steps.append((100.0 * (freqs[i + 1] - freqs[i]) / freqs[i], band, int(codes[i])))
    if not steps:
        raise MeasureError("no two adjacent fine codes in the table")
    worst, best = max(steps), min(steps)
    return {"lsb_max_pct": worst[0], "lsb_max_at": worst[1:], "lsb_min_pct": best[0],
            "lsb_min_at": best[1:], "pairs": len(steps)}


def band_steps(table, bands=8, fines=128):
    """The band bank's steps, % of the lower band's frequency, at the bottom of each band: for
    each k, 100 (f(k + 1, 0) - f(k, 0)) / f(k, 0) (fine code 0, which every table holds:
    fine_curves). Returns {"steps_pct": [k = 0 .. bands - 2], "least_pct", "least_at": k}. A band
    no faster than the one below gives a step of 0 or less. Raises MeasureError as fine_curves."""
    curves = fine_curves(table, bands, fines)
    bottom = [curves[b][1][0] for b in range(bands)]
    steps = [100.0 * (bottom[k + 1] - bottom[k]) / bottom[k] for k in range(bands - 1)]
    least = min(range(bands - 1), key=lambda k: (steps[k], k))
    return {"steps_pct": steps, "least_pct": steps[least], "least_at": least}


def nearest_code(table, target):
    """The (band, fine) whose frequency lies nearest the target, and that frequency."""
    if not table:
        raise MeasureError("no codes to choose from")
    code = min(table, key=lambda key: (abs(table[key] - target), key))
    return code, table[code]


# ---- lock -------------------------------------------------------------------------------------

def wrap(x):
    """x wrapped into [-0.5, 0.5)."""
    return (np.asarray(x, float) + 0.5) % 1.0 - 0.5


def ring_phase(ref_edges, ring_edges, n):
    """Per reference period i: the ring's rising edges counted in [r_i, r_i+1), and the ring's
    phase against the reference at edge r_i, in ring UI, just before that edge acts: the last
    ring edge before r_i, less r_i, over the ideal ring period (r_i+1 - r_i) / n, wrapped into
    [-0.5, 0.5). nan where no ring edge comes before r_i.
    """
    ref_edges, ring_edges = np.asarray(ref_edges, float), np.asarray(ring_edges, float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    if n < 1:
        raise MeasureError("the ratio must be at least 1")
    counts, phases = [], []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        inside = ring_edges[(ring_edges >= start) & (ring_edges < stop)]
        counts.append(int(inside.size))
        before = ring_edges[ring_edges < start]
        if before.size == 0:
            phases.append(math.nan)
        else:
            phases.append(float(wrap((before[-1] - start) / ((stop - start) / n))))
    return np.array(counts), np.array(phases)


def lock_figures(ref_edges, ring_edges, n, last=20, settle_ui=0.01, start_ui=0.25):
    """The specification's lock: exactly n ring cycles in each of the last `last` reference
    periods, and the ring's phase against the reference moving by at most settle_ui from one of
    those periods to the next. Also the phase error of the first period against the settled
    phase, which must be at least start_ui for the run to count as a lock from a phase error.
    """
    counts, phases = ring_phase(ref_edges, ring_edges, n)
    if counts.size < last + 1:
        raise MeasureError(f"{counts.size} reference periods; {last + 1} needed")
    tail_counts, tail_phases = counts[-last:], phases[-last:]
    settled = float(tail_phases[-1])
    if np.any(np.isnan(tail_phases)):
        steps = math.inf
    else:
        steps = float(np.max(np.abs(wrap(np.diff(tail_phases)))))
    errors = wrap(phases - settled)
    start_error = float(abs(errors[0])) if not math.isnan(errors[0]) else math.nan
    counted = bool(np.all(tail_counts == n))
    locked = counted and steps <= settle_ui and start_error >= start_ui
    return {"locked": 1 if locked else 0, "counts_ok": counted, "max_step_ui": steps,
            "start_error_ui": start_error, "settled_phase_ui": settled,
            "phase_error_ui": errors, "counts": counts}


# ---- spectrum ---------------------------------------------------------------------------------

def spur_dbc(t, v, carrier, offset, after=0.0):
    """Level of the tone at carrier + offset (the larger of the two sidebands) against the
    carrier, in dBc, from a Hann-windowed FFT of v resampled evenly over a whole number of
    offset periods after `after`.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 16:
        raise MeasureError("a waveform needs two equal-length columns of at least 16 points")
    if carrier <= 0 or offset <= 0 or offset >= carrier:
        raise MeasureError("need 0 < offset < carrier")
    periods = math.floor((t[-1] - after) * offset)
    if periods < 4:
        raise MeasureError(f"{periods} periods of the offset after {after:g} s; 4 needed")
    span = periods / offset
    start = t[-1] - span
    points = int(2 ** math.ceil(math.log2(span * carrier * 32)))
    grid = start + np.arange(points) * (span / points)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    freqs = np.fft.rfftfreq(points, span / points)

    def tone(f):
        k = int(round(f * span))
        window = spectrum[max(k - 2, 0):k + 3]
        return float(np.sqrt(np.sum(window ** 2)))

    c = tone(carrier)
    if c <= 0 or freqs[-1] < carrier + offset:
        raise MeasureError("no carrier in the spectrum")
    side = max(tone(carrier + offset), tone(carrier - offset))
    return 20.0 * math.log10(max(side, 1e-300) / c)
