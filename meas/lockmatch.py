"""Measurements and search decisions of the lockrange and match benches.

The searches are pure functions of what has been measured so far: a bench measures the code or the
reference frequency that a function names, adds the result, and asks again until it answers None
(or the bench's count limit ends the search). Every function raises MeasureError (the one of
emilc_meas, which the benches catch) when its input is missing, garbled or cannot give an answer;
a measurement that cannot be made never returns a number.
code_search runs the band and fine searches together on a bench's measure(band, fine) callable.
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
    """The band that the logic's binary band search ends on (rtl/emilc_search.sv, its band search
    step): the search leaves b, the highest band whose frequency (at the search's fine code) does
    not exceed the target, or band 0 when every band measured runs above it; where b + 1 was
    measured on the way (always, when any trial's bit was cleared: the last one cleared is b + 1)
    and b was measured too, b + 1 is chosen when it lies strictly nearer the target than b
    (frequency above the target less than the target less b's; a tie keeps b)."""
    band, missing = _band_sar(tried, target, bits)
    if band is None:
        raise MeasureError(f"the band search is not finished: band {missing} was not measured")
    table = _table(tried, "band search")
    target = _positive(target, "the target frequency")
    if band in table and band + 1 in table and table[band] <= target < table[band + 1]:
        if table[band + 1] - target < target - table[band]:
            return band + 1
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
    rise with the code. Done when two adjacent codes bracket the target, when a measured code lies
    within half a code's step of it (the step from the two measured codes nearest to that code,
    else `slope`), or when the target lies beyond a measured end code (lo or hi). The next code is interpolated linearly between the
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
    if len(codes) >= 2 or slope is not None:
        nearest = min(codes, key=lambda code: abs(table[code] - target))
        local = local_slope(table, nearest) if len(codes) >= 2 else _positive(slope, "the slope hint")
        if abs(table[nearest] - target) <= 0.5 * local:
            return None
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


def fine_confirm_next(points, target, lo=0, hi=127):
    """After a fine search: the neighbour of the measured code nearest the target (fine_best) on
    the target's side, when it lies in lo..hi and is not measured yet; else None. Once it answers
    None on a rising curve, two adjacent measured codes bracket the target (or the best code is
    an end code, or hits the target), so fine_best is the code nearest the target."""
    table = _table(points, "fine search")
    target = _positive(target, "the target frequency")
    best = fine_best(table, target)
    _sorted_rising(table, "fine search")
    if table[best] == target:
        return None
    side = best + 1 if table[best] < target else best - 1
    if side < lo or side > hi or side in table:
        return None
    return side


def local_slope(points, code):
    """Hz per code of a measured rising curve near `code`: between the two measured codes nearest
    to it (at least two are needed)."""
    table = _table(points, "slope")
    if len(table) < 2:
        raise MeasureError("a slope needs two measured codes")
    _sorted_rising(table, "slope")
    near = sorted(sorted(table, key=lambda c: (abs(c - code), c))[:2])
    return (table[near[1]] - table[near[0]]) / (near[1] - near[0])


def code_search(measure, target, band_bits=3, fine_bits=7, slope=None, max_fine=8, band_measure=None):
    """The codes as the logic finds them on one ring: the binary band search at the middle fine
    code (band_next, band_result), then the fine search in that band (fine_next, from the band
    search's measurement at the middle code where there is one, else from the middle code), at
    most max_fine fine measurements (the bench's count limit); fine_best picks the code.

    measure(band, fine) returns the ring's frequency (Hz) at a code; band_measure(band, fine), if
    given, serves the band search in its place (a bench that needs fewer cycles only to compare
    with the target). Returns (band, fine, bands, fines, ended): the band search's {band: Hz} at
    the middle fine code, the fine search's {fine: Hz} in the chosen band, and whether the fine
    search ended by itself (False: it stopped at max_fine)."""
    if not isinstance(max_fine, int) or isinstance(max_fine, bool) or max_fine < 1:
        raise MeasureError(f"the fine search's count limit must be a positive integer, not {max_fine!r}")
    if not isinstance(fine_bits, int) or isinstance(fine_bits, bool) or fine_bits < 1:
        raise MeasureError(f"fine_bits must be a positive integer, not {fine_bits!r}")
    top = (1 << fine_bits) - 1
    middle = (top + 1) // 2
    band_measure = measure if band_measure is None else band_measure
    bands = {}
    while (band := band_next(bands, target, band_bits)) is not None:
        bands[band] = band_measure(band, middle)
    band = band_result(bands, target, band_bits)
    fines = {middle: bands[band]} if band in bands else {}
    ended = False
    for _ in range(max_fine):
        fine = fine_next(fines, target, 0, top, slope=slope)
        if fine is None:
            ended = True
            break
        fines[fine] = measure(band, fine)
    return band, fine_best(fines, target), bands, fines, ended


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


def lock_step(ref_edges, ring_edges, n, slip_from, hold_start, judged=4, settle_ui=0.01, min_hold=5, max_hold=14):
    """The decision after each reference period of a lock run that stops as soon as it can.

    The periods between consecutive reference edges are counted from 0: the reference reaches its
    test frequency at period hold_start. "unlocked" as soon as a period from slip_from on holds
    other than n ring cycles (the ring slipped: it did not stay locked); "locked" once at least
    min_hold periods at the test frequency are complete and the last `judged` of them pass
    judge_lock; "unlocked" once max_hold of them have passed without that, or once min_hold have
    and the last `judged` alternate in a two-period orbit (period_two); else "more".
    Returns (decision, judge_lock's figures of the last `judged` periods, periods complete).
    """
    for value, what in ((slip_from, "slip_from"), (hold_start, "hold_start"), (min_hold, "min_hold"),
                        (max_hold, "max_hold")):
        if not isinstance(value, int) or value < 0:
            raise MeasureError(f"{what} must be a count, not {value!r}")
    if not judged <= min_hold <= max_hold:
        raise MeasureError("need judged <= min_hold <= max_hold")
    counts, _ = ring_phase(ref_edges, ring_edges, n)
    complete = int(counts.size)
    fig = judge_lock(ref_edges, ring_edges, n, judged, settle_ui) if complete >= judged else None
    if np.any(counts[slip_from:] != n):
        return "unlocked", fig, complete
    held = complete - hold_start
    if held >= min_hold and fig["locked"]:
        return "locked", fig, complete
    if held >= max_hold or (held >= min_hold and period_two(fig["phase_ui"], settle_ui)):
        return "unlocked", fig, complete
    return "more", fig, complete


def period_two(phases, settle_ui=0.01, keep=0.8):
    """True when the phases alternate from period to period by more than settle_ui each time,
    with steps that do not shrink (the smallest at least `keep` of the largest): a ring caught in
    a two-period orbit, which more periods would not settle."""
    steps = wrap(np.diff(np.asarray(phases, float)))
    if steps.size < 2 or not np.all(np.isfinite(steps)):
        return False
    size = np.abs(steps)
    alternate = bool(np.all(np.sign(steps[1:]) == -np.sign(steps[:-1])))
    return alternate and bool(np.all(size > settle_ui)) and float(size.min()) >= keep * float(size.max())


def ramp_count(x, per_step):
    """Reference periods for a ramp to detuning x (%) in steps of at most per_step (%)."""
    x, per_step = abs(_finite(x, "the detuning")), _positive(per_step, "the ramp step")
    return int(math.ceil(x / per_step - 1e-9)) if x > 0 else 0


# ---- the ring's phase response to one injection per reference edge -----------------------------
#
# With the ring's phase phi_k against reference edge k (emilc_meas.ring_phase, in ring UI) and a
# reference period T, a free-running ring at f_free would move by -(f_free T - n) UI a period (the
# drift d). The injection at edge k adds g(phi_k), so phi_k+1 = phi_k - d + g(phi_k): every period
# of a run gives one sample of g. A lock at drift d sits where g(phi*) = d on the part of g that
# falls with the phase (a stable point), so the one-sided ranges end at the largest and smallest
# g: below the free-running frequency (d > 0) at max g, above it (d < 0) at min g.

def drift_ui(f_free, period, n):
    """The free-running ring's phase drift against the reference per period, in UI: f_free T - n."""
    return _positive(f_free, "f_free") * _positive(period, "the period") - n


def detuning_for_drift(drift, n):
    """The signed detuning in % (reference above the free-running frequency: positive) at which a
    free-running ring drifts by `drift` UI a reference period."""
    drift = _finite(drift, "the drift")
    if not isinstance(n, int) or n < 1 or n + drift <= 0:
        raise MeasureError("the ratio must be a positive integer above -drift")
    return 100.0 * (n / (n + drift) - 1.0)


def period_for(f_free, x, n):
    """The reference period at signed detuning x (%) from f_free / n."""
    return n / (_positive(f_free, "f_free") * (1 + _finite(x, "the detuning") / 100.0))


def response_samples(phases, drifts):
    """(phi_k, g_k) with g_k = wrap(phi_k+1 - phi_k + d_k), for consecutive periods whose phases
    are known; drifts[k] is the drift of period k (from edge k to edge k+1)."""
    phases, drifts = np.asarray(phases, float), np.asarray(drifts, float)
    if phases.size < 2 or drifts.size < phases.size - 1:
        raise MeasureError("need the phases of at least two periods and a drift for each step")
    if not np.all(np.isfinite(drifts[:phases.size - 1])):
        raise MeasureError("a drift is not finite")
    out = []
    for k in range(phases.size - 1):
        if math.isfinite(phases[k]) and math.isfinite(phases[k + 1]):
            out.append((float(phases[k]), float(wrap(phases[k + 1] - phases[k] + drifts[k]))))
    if not out:
        raise MeasureError("no two consecutive periods with known phases")
    return out


def binned_response(samples, centre, width=0.02):
    """The samples' mean g in bins of `width` UI of the phase offset u = wrap(phi - centre),
    sorted by u: [(mean u, mean g, count)]."""
    if not samples:
        raise MeasureError("no phase-response samples")
    centre, width = _finite(centre, "the centre phase"), _positive(width, "the bin width")
    bins = {}
    for phase, g in samples:
        u = float(wrap(_finite(phase, "a sample's phase") - centre))
        bins.setdefault(int(math.floor(u / width)), []).append((u, _finite(g, "a sample's g")))
    return [(float(np.mean([u for u, _ in b])), float(np.mean([g for _, g in b])), len(b))
            for _, b in sorted(bins.items())]


def response_extremes(binned):
    """(g_min, u at g_min, g_max, u at g_max) of a binned response."""
    if not binned:
        raise MeasureError("an empty phase response")
    low = min(binned, key=lambda b: b[1])
    high = max(binned, key=lambda b: b[1])
    return low[1], low[0], high[1], high[0]


def equilibrium_offset(binned, drift, max_gap=0.1):
    """The phase offset u* (from the centre of the binned response) of the stable lock at a drift:
    the crossing g(u*) = drift, between neighbouring bins no more than max_gap apart, where g falls
    with u, nearest to u = 0. None when the response has no such crossing."""
    drift = _finite(drift, "the drift")
    best = None
    for (u0, g0, _), (u1, g1, _) in zip(binned, binned[1:]):
        if u1 - u0 > max_gap or not g1 < g0:
            continue
        if (g0 - drift) * (g1 - drift) <= 0:
            u = u0 + (g0 - drift) / (g0 - g1) * (u1 - u0)
            if best is None or abs(u) < abs(best):
                best = u
    return best


def response_slope(binned, half=0.05):
    """The slope dg/du of a binned response at u = 0, by least squares over the bins with
    |u| <= half (at least two); -slope is kappa at the centre."""
    half = _positive(half, "the half width")
    near = [(u, g) for u, g, _ in binned if abs(u) <= half]
    if len(near) < 2 or len({u for u, _ in near}) < 2:
        raise MeasureError(f"fewer than two bins within {half:g} UI of the centre")
    u, g = np.array(near).T
    return float(np.polyfit(u, g, 1)[0])


def grid_next(results, start, step, high, limit):
    """The next detuning (%) to try on one side in a search of the grid step, 2 step, ... high,
    started at `start` (a prediction), or None when done. While every tried point is locked it
    steps outwards by 1, 2, 4 ... steps (to the grid's end at most); after an unlocked point
    first met at the start it tries the point one step in; else, and then, it bisects the grid
    between the largest locked point (0 counts as locked) and the smallest unlocked one.
    Done when a locked point has its unlocked neighbour one step out, at the grid's end, or after
    `limit` runs. results maps each tried detuning to True (locked) or False."""
    step, high = _positive(step, "the grid step"), _positive(high, "the grid's end")
    if not isinstance(limit, int) or limit < 1:
        raise MeasureError(f"limit must be a positive integer, not {limit!r}")
    tried = _grid_results(results, step)
    end = int(round(high / step))
    start = min(max(int(round(_finite(start, "the start") / step)), 1), end)
    if not tried:
        return start * step
    if len(tried) >= limit:
        return None
    low, top = _grid_bracket(tried)
    if top is None:
        ks = sorted(tried)
        nxt = ks[-1] + (2 * (ks[-1] - ks[-2]) if len(ks) > 1 else 1)
        if ks[-1] >= end:
            return None
        return min(nxt, end) * step
    if low + 1 >= top:
        return None
    if not any(tried.values()) and len(tried) == 1:
        return (top - 1) * step
    return ((low + top) // 2) * step


def grid_edge(results, step):
    """(range, first unlocked) of a grid search: the range is the largest locked detuning below
    every unlocked one (0 when none is locked); first unlocked is None when none was unlocked."""
    low, top = _grid_bracket(_grid_results(results, _positive(step, "the grid step")))
    return low * step, None if top is None else top * step


def _grid_results(results, step):
    if not isinstance(results, dict):
        raise MeasureError("results must map a detuning to locked (True) or not (False)")
    tried = {}
    for x, locked in results.items():
        if not isinstance(locked, (bool, np.bool_)):
            raise MeasureError(f"the result at {x!r} % is not True or False: {locked!r}")
        k = _finite(x, "a detuning") / step
        if abs(k - round(k)) > 1e-6 or round(k) < 1:
            raise MeasureError(f"{x!r} % is not a positive point of the {step:g} % grid")
        tried[int(round(k))] = bool(locked)
    return tried


def _grid_bracket(tried):
    unlocked = [k for k, locked in tried.items() if not locked]
    top = min(unlocked) if unlocked else None
    locked = [k for k, ok in tried.items() if ok and (top is None or k < top)]
    return (max(locked) if locked else 0), top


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
