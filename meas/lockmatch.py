"""Measurements and search decisions of the lockrange and match benches.

The searches are pure functions of what has been measured so far: a bench measures the code or the
reference frequency that a function names, adds the result, and asks again until it answers None
(or the bench's count limit ends the search). Every function raises MeasureError (the one of
emilc_meas, which the benches catch) when its input is missing, garbled or cannot give an answer;
a measurement that cannot be made never returns a number.
"""

import math

import numpy as np

from emilc_meas import MeasureError, crossings, ring_phase, wrap


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise MeasureError(f"{what} must be positive, not {value!r}")
    return value


def _table(points, what):
    """{int code: positive frequency}, checked."""
    if not isinstance(points, dict):
        raise MeasureError(f"{what}: a table of code -> frequency is needed")
    table = {}
    for code, freq in points.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"{what}: code {code!r} is not an integer")
        table[int(code)] = _positive(freq, f"{what}: the frequency of code {code}")
    return table


# ---- band search: binary, at one fine code, as the logic does it ------------------------------

def _band_sar(tried, target, bits):
    target = _positive(target, "the target frequency")
    if not isinstance(bits, int) or bits < 1:
        raise MeasureError(f"bits must be a positive integer, not {bits!r}")
    tried = _table(tried, "band search")
    code = 0
    for bit in reversed(range(bits)):
        candidate = code | (1 << bit)
        if candidate not in tried:
            return None, candidate
        if tried[candidate] <= target:
            code = candidate
    return code, None


def band_next(tried, target, bits=3):
    """The next band to measure in the binary band search, or None when it is done.

    From the most significant bit down, the bit is set and the band measured; the bit stays set
    when that band runs at or below the target. tried maps band -> Hz measured so far.
    """
    return _band_sar(tried, target, bits)[1]


def band_result(tried, target, bits=3):
    """The band that the binary search ends at: the highest band whose frequency (at the search's
    fine code) does not exceed the target, or band 0 when every band measured runs above it."""
    band, missing = _band_sar(tried, target, bits)
    if band is None:
        raise MeasureError(f"the band search is not finished: band {missing} was not measured")
    return band


# ---- fine search: the code nearest a target on a rising curve ---------------------------------

def _sorted_rising(table, what):
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        if table[high] <= table[low]:
            raise MeasureError(f"{what}: the curve does not rise from code {low} ({table[low]:.6g} Hz) "
                               f"to code {high} ({table[high]:.6g} Hz)")
    return codes


def fine_next(points, target, lo=0, hi=127, slope=None, start=None):
    """The next fine code to measure in a search for the code whose frequency lies nearest the
    target, or None when the search is done.

    points maps code -> Hz measured so far on one ring at one band and temperature; the curve must
    rise with the code. Done when two adjacent codes bracket the target, or when the target lies
    beyond a measured end code (lo or hi). The next code is interpolated linearly between the
    nearest measured codes on either side of the target; with one side only it is extrapolated
    with the slope of the two nearest codes, else with `slope` (Hz per code), else it is the end
    code. With nothing measured it is `start`, else the middle code.
    """
    table = _table(points, "fine search")
    target = _positive(target, "the target frequency")
    if not (isinstance(lo, int) and isinstance(hi, int) and 0 <= lo < hi):
        raise MeasureError(f"the code range {lo!r}..{hi!r} is not valid")
    if any(code < lo or code > hi for code in table):
        raise MeasureError(f"a measured code lies outside {lo}..{hi}")
    if not table:
        if start is None:
            return (lo + hi + 1) // 2
        if not lo <= start <= hi:
            raise MeasureError(f"start code {start!r} lies outside {lo}..{hi}")
        return int(start)
    codes = _sorted_rising(table, "fine search")
    below = [code for code in codes if table[code] < target]
    above = [code for code in codes if table[code] >= target]
    if below and above:
        b, a = below[-1], above[0]
        if a - b <= 1:
            return None
        guess = b + (target - table[b]) / (table[a] - table[b]) * (a - b)
        return int(min(max(round(guess), b + 1), a - 1))
    if below:
        b = below[-1]
        if b == hi:
            return None
        step = _slope(table, below[-2:], slope)
        guess = hi if step is None else b + (target - table[b]) / step
        return int(min(max(round(guess), b + 1), hi))
    a = above[0]
    if a == lo:
        return None
    step = _slope(table, above[:2], slope)
    guess = lo if step is None else a - (table[a] - target) / step
    return int(max(min(round(guess), a - 1), lo))


def _slope(table, codes, hint):
    if len(codes) == 2:
        return (table[codes[1]] - table[codes[0]]) / (codes[1] - codes[0])
    if hint is None:
        return None
    return _positive(hint, "the slope hint")


def fine_best(points, target):
    """The measured code whose frequency lies nearest the target (the lower code on a tie)."""
    table = _table(points, "fine search")
    target = _positive(target, "the target frequency")
    if not table:
        raise MeasureError("no fine code was measured")
    return min(table, key=lambda code: (abs(table[code] - target), code))


def local_slope(points, code):
    """Hz per code of a measured rising curve near `code`: between the two measured codes nearest
    to it (at least two are needed)."""
    table = _table(points, "slope")
    if len(table) < 2:
        raise MeasureError("a slope needs two measured codes")
    _sorted_rising(table, "slope")
    near = sorted(sorted(table, key=lambda c: (abs(c - code), c))[:2])
    return (table[near[1]] - table[near[0]]) / (near[1] - near[0])


# ---- offset trim and tracking -----------------------------------------------------------------

def tracked_code(replica_code, offset, lo=0, hi=127):
    """The main ring's fine code that the drift tracking applies: replica code plus the stored
    offset, held inside lo..hi. Returns (code, clipped)."""
    for value, what in ((replica_code, "replica code"), (offset, "offset")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasureError(f"the {what} {value!r} is not an integer")
    if not lo <= replica_code <= hi:
        raise MeasureError(f"the replica code {replica_code} lies outside {lo}..{hi}")
    code = int(replica_code) + int(offset)
    held = min(max(code, lo), hi)
    return held, held != code


def residual(pairs):
    """The largest |f_main - f_replica| / f_main, in %, over labelled pairs.

    pairs maps a label (for example a temperature) to (f_main, f_replica) in Hz. Returns
    (worst %, its label, {label: %}).
    """
    if not isinstance(pairs, dict) or not pairs:
        raise MeasureError("no frequency pairs to compare")
    each = {}
    for label, pair in pairs.items():
        try:
            f_main, f_replica = pair
        except (TypeError, ValueError):
            raise MeasureError(f"{label}: a pair (f_main, f_replica) is needed, not {pair!r}") from None
        f_main = _positive(f_main, f"{label}: f_main")
        f_replica = _positive(f_replica, f"{label}: f_replica")
        each[label] = 100.0 * abs(f_main - f_replica) / f_main
    worst = max(each, key=lambda label: each[label])
    return each[worst], worst, each


# ---- lock range -------------------------------------------------------------------------------

def judge_lock(ref_edges, ring_edges, n, judged=4, settle_ui=0.01):
    """Lock in the last `judged` reference periods: each holds exactly n ring cycles, and the
    ring's phase against the reference (emilc_meas.ring_phase) moves by at most settle_ui from one
    of those periods to the next. Returns {locked, counts, max_step_ui, phase_ui} (the judged
    periods' counts and phases)."""
    if not isinstance(judged, int) or judged < 2:
        raise MeasureError("at least two judged periods are needed")
    settle_ui = _positive(settle_ui, "settle_ui")
    counts, phases = ring_phase(ref_edges, ring_edges, n)
    if counts.size < judged:
        raise MeasureError(f"{counts.size} reference periods; {judged} judged periods needed")
    counts, phases = counts[-judged:], phases[-judged:]
    if np.any(np.isnan(phases)):
        step = math.inf
    else:
        step = float(np.max(np.abs(wrap(np.diff(phases)))))
    locked = bool(np.all(counts == n)) and step <= settle_ui
    return {"locked": locked, "counts": counts.tolist(), "max_step_ui": step, "phase_ui": phases.tolist()}


def bisect_next(results, high, steps):
    """The next detuning to try on one side of the free-running frequency, or None when done.

    Bisection of 0..high (in % of the output frequency) with a count limit of `steps`: the
    detuning 0 counts as locked and `high` as unlocked, each test halves the bracket. results
    maps each tried detuning to True (locked) or False.
    """
    return _bisect(results, high, steps)[2]


def bisect_edge(results, high, steps):
    """(last locked, first unlocked) detuning of a finished bisection: the one-sided range lies
    between them; the first is the figure (0 when no tried detuning locked)."""
    low, top, missing = _bisect(results, high, steps)
    if missing is not None:
        raise MeasureError(f"the bisection is not finished: {missing:g} % was not tried")
    return low, top


def _bisect(results, high, steps):
    high = _positive(high, "the bisection's upper end")
    if not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"steps must be a positive integer, not {steps!r}")
    if not isinstance(results, dict):
        raise MeasureError("results must map a detuning to locked (True) or not (False)")
    tried = []
    for x, locked in results.items():
        if not isinstance(locked, (bool, np.bool_)):
            raise MeasureError(f"the result at {x!r} % is not True or False: {locked!r}")
        tried.append((_finite(x, "a detuning"), bool(locked)))
    low, top = 0.0, high
    for _ in range(steps):
        middle = (low + top) / 2
        found = [locked for x, locked in tried if abs(x - middle) <= 1e-9 * high]
        if not found:
            return low, top, middle
        if found[0]:
            low = middle
        else:
            top = middle
    return low, top, None


def range_figures(up, down, high, steps):
    """The lock-range figures of two finished bisections (up: reference above the free-running
    frequency, down: below): range_pct is the smaller one-sided range; each side's first
    unlocked detuning and the resolution (high / 2**steps) come beside it."""
    up_low, up_top = bisect_edge(up, high, steps)
    down_low, down_top = bisect_edge(down, high, steps)
    return {"range_pct": min(up_low, down_low), "up_pct": up_low, "down_pct": down_low,
            "up_unlocked_pct": up_top, "down_unlocked_pct": down_top, "resolution_pct": high / 2 ** steps}


def stepped_periods(period_from, period_to, before, ramp, hold):
    """Reference periods: `before` at period_from, `ramp` periods stepping evenly towards period_to
    (the k-th of them k / (ramp + 1) of the way), then `hold` at period_to."""
    period_from = _positive(period_from, "the first period")
    period_to = _positive(period_to, "the last period")
    for value, what in ((before, "before"), (ramp, "ramp"), (hold, "hold")):
        if not isinstance(value, int) or value < 0:
            raise MeasureError(f"{what} must be a count, not {value!r}")
    if hold < 1:
        raise MeasureError("at least one period at the final frequency is needed")
    steps = [period_from + (period_to - period_from) * (k + 1) / (ramp + 1) for k in range(ramp)]
    return [period_from] * before + steps + [period_to] * hold


def clock_pwl(first, periods, high, edge=50e-12):
    """(time, volt) points of a 0/high clock: a rising edge at `first` and after each period of
    `periods` (the last period ends the clock), each high for half its period, with linear edges
    of `edge` (0 to 100 %)."""
    first = _finite(first, "the first edge")
    high = _positive(high, "the high level")
    edge = _positive(edge, "the edge time")
    if first < 0:
        raise MeasureError("the first edge must not come before time 0")
    if not periods:
        raise MeasureError("no periods")
    points = [(0.0, 0.0)]
    start = first
    for period in periods:
        period = _positive(period, "a period")
        if period / 2 <= edge:
            raise MeasureError(f"a period of {period:g} s is too short for {edge:g} s edges")
        points += [(start, 0.0), (start + edge, high), (start + period / 2, high), (start + period / 2 + edge, 0.0)]
        start += period
    if points[1][0] == 0.0:
        points = points[1:]
    return points


def kappa_estimate(detuning_a, phase_a, detuning_b, phase_b, n):
    """The realignment per reference edge from two locked runs: settled, the phase error e obeys
    kappa e = n * detuning (the ring's drift per reference period, in UI), so
    kappa = n |detuning_a - detuning_b| / |phase_a - phase_b| (detunings in %, phases in UI)."""
    da, db = _finite(detuning_a, "detuning a"), _finite(detuning_b, "detuning b")
    pa, pb = _finite(phase_a, "phase a"), _finite(phase_b, "phase b")
    if not isinstance(n, int) or n < 1:
        raise MeasureError("the ratio must be a positive integer")
    dphase = abs(float(wrap(pa - pb)))
    if da == db or dphase == 0:
        raise MeasureError("two runs at different detunings and phases are needed")
    return n * abs(da - db) / 100.0 / dphase


def charge_per_period(t, current, edges):
    """Mean charge of `current` (A) in each period between consecutive `edges` (s), in C, by the
    trapezoidal rule on the samples inside each period."""
    t, current, edges = np.asarray(t, float), np.asarray(current, float), np.asarray(edges, float)
    if t.shape != current.shape or t.size < 2:
        raise MeasureError("a current needs two equal-length columns of at least two points")
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current)) and np.all(np.isfinite(edges))):
        raise MeasureError("nan or inf in the current or the edges")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("times must increase")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the edges lie outside the waveform")
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        values = np.interp(grid, t, current)
        charges.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))
    return float(np.mean(charges))


def mean_pulse_width(t, v, level, after=0.0):
    """Mean width of the high pulses of v at `level`, from each rising crossing after `after` to
    the falling crossing that follows it (a pulse cut off by the waveform's end is left out)."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError(f"no whole pulse after {after:g} s")
    return float(np.mean(widths))
