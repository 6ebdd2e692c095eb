"""EMILC clock-quality measurements: duty cycle and skew at the spine taps, and the pieces of the
jitter estimate (noise spectra, impulse sensitivity from charge kicks, the injection's
realignment transfer, phase-noise integration).

Every function raises MeasureError when its input is missing, garbled or too short to answer; a
measurement that cannot be made never returns a number.
"""

import math

import numpy as np

from emilc_meas import MeasureError, crossings

# ---- duty cycle and skew ----------------------------------------------------------------------


def _waveform(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("a waveform needs two equal-length columns of at least four points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time column does not increase")
    return t, v


def duty_pct(t, v, level, start, stop, min_periods=4):
    """Duty cycle in % of v at `level`: the high time over the period, averaged over the whole
    periods (rising edge to rising edge) that lie inside [start, stop]. Each period must hold
    exactly one falling edge and lie within 10 % of the median period (a glitch or a missing
    edge raises); at least min_periods periods are needed."""
    t, v = _waveform(t, v)
    if not stop > start:
        raise MeasureError(f"an empty window {start:g} .. {stop:g} s")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < min_periods + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods in {start:g} .. {stop:g} s; {min_periods} needed")
    lengths = np.diff(rises)
    if np.any(np.abs(lengths / np.median(lengths) - 1) > 0.1):
        raise MeasureError(f"uneven periods in {start:g} .. {stop:g} s: a glitch or a missing edge")
    highs, periods = 0.0, 0.0
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError(f"a period at {a:g} s with {inside.size} falling edges")
        highs += inside[0] - a
        periods += b - a
    return 100.0 * highs / periods


def duty_extremes(duties):
    """(lowest, its name, highest, its name) of a {name: duty} table."""
    if not duties:
        raise MeasureError("no duty cycles to compare")
    values = {name: float(value) for name, value in duties.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a duty cycle is not a finite number")
    low = min(values, key=lambda name: (values[name], name))
    high = max(values, key=lambda name: (values[name], name))
    return values[low], low, values[high], high


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoid rule, the ends interpolated)."""
    t, v = _waveform(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:g} .. {stop:g} s is not inside the waveform's {t[0]:g} .. {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    x = np.concatenate([[start], t[inside], [stop]])
    y = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (stop - start))


def geometric_limit(y0, y1, y2, tiny=0.0):
    """Limit and ratio of a sequence that approaches its limit geometrically, y_k = y + a r^k,
    from three successive values (Aitken's delta-squared). When the last two steps are both
    within `tiny`, the sequence counts as settled: (y2, 0.0). Raises when the steps do not
    shrink with one sign of ratio in (0, 1)."""
    values = [float(y) for y in (y0, y1, y2)]
    if not all(math.isfinite(y) for y in values):
        raise MeasureError("a value of the sequence is not finite")
    d1, d2 = values[1] - values[0], values[2] - values[1]
    if abs(d1) <= tiny and abs(d2) <= tiny:
        return values[2], 0.0
    if d1 == 0 or not (0 < d2 / d1 < 1):
        raise MeasureError(f"steps {d1:.4g}, {d2:.4g}: not a geometric approach")
    ratio = d2 / d1
    return values[2] + d2 * ratio / (1 - ratio), ratio


def rising_edges(t, v, level, start, stop):
    """Rising crossings of level inside [start, stop]."""
    t, v = _waveform(t, v)
    edges = crossings(t, v, level, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def tap_skew(edges, period, min_cycles=4):
    """Skew of a set of taps: for each rising edge of the first tap, the same cycle's edge of
    every other tap (the nearest one, which must lie within a quarter period); the skew of that
    cycle is the latest minus the earliest of those edges. Returns the largest skew over the
    cycles and, per tap, its mean offset from the first tap.

    edges: a list of arrays of rising-edge times, one a tap."""
    if len(edges) < 2:
        raise MeasureError("skew needs at least two taps")
    if not period > 0:
        raise MeasureError("the period must be positive")
    lists = [np.asarray(e, float) for e in edges]
    if any(e.size == 0 for e in lists):
        raise MeasureError("a tap has no rising edge")
    # the first and last edge of the reference tap may have no partner in a tap that leads or lags
    reference = lists[0][1:-1]
    if reference.size < min_cycles:
        raise MeasureError(f"{reference.size} cycles to compare; {min_cycles} needed")
    table = np.empty((reference.size, len(lists)))
    for k, tap in enumerate(lists):
        for i, r in enumerate(reference):
            j = int(np.argmin(np.abs(tap - r)))
            if abs(tap[j] - r) > period / 4:
                raise MeasureError(f"tap {k} has no edge within a quarter period of {r:g} s")
            table[i, k] = tap[j]
    spread = table.max(axis=1) - table.min(axis=1)
    return float(spread.max()), (table - table[:, :1]).mean(axis=0)


# ---- noise spectra ----------------------------------------------------------------------------


def _spectrum(f, s):
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 4:
        raise MeasureError("a spectrum needs two equal-length columns of at least four points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasureError("a spectrum holds nan or inf")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("the frequencies of a spectrum must be positive and increasing")
    if np.any(s < 0):
        raise MeasureError("a power spectral density is negative")
    return f, s


def white_flicker(f, psd, f_white, flicker_band=(1e3, 1e5)):
    """Splits a one-sided noise PSD into a white level and a flicker coefficient: white = the PSD
    interpolated (log-log) at f_white; flicker K such that PSD = white + K/f, the median of
    (PSD - white) * f over flicker_band (K = 0 where the excess is negative). Returns (white, K)."""
    f, psd = _spectrum(f, psd)
    low, high = flicker_band
    if not (f[0] <= low < high <= f[-1]) or not (f[0] <= f_white <= f[-1]):
        raise MeasureError(f"the spectrum spans {f[0]:g} .. {f[-1]:g} Hz, not the bands asked for")
    white = float(np.exp(np.interp(np.log(f_white), np.log(f), np.log(np.maximum(psd, 1e-300)))))
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the flicker band")
    k = float(np.median((psd[inside] - white) * f[inside]))
    return white, max(k, 0.0)


def band_integral(f, psd, f_lo, f_hi):
    """Integral of a one-sided PSD from f_lo to f_hi, piecewise power-law between the points
    (exact for a PSD that goes as any power of f between points)."""
    f, psd = _spectrum(f, psd)
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise MeasureError(f"the band {f_lo:g} .. {f_hi:g} Hz is not inside the spectrum's {f[0]:g} .. {f[-1]:g} Hz")
    grid = np.unique(np.concatenate([[f_lo, f_hi], f[(f > f_lo) & (f < f_hi)]]))
    logs = np.log(np.maximum(psd, 1e-300))
    values = np.exp(np.interp(np.log(grid), np.log(f), logs))
    total = 0.0
    for a, b, ya, yb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if ya <= 1e-299 or yb <= 1e-299:
            total += 0.5 * (ya + yb) * (b - a)
            continue
        slope = math.log(yb / ya) / math.log(b / a)
        if abs(slope + 1.0) < 1e-9:
            total += ya * a * math.log(b / a)
        else:
            total += ya * a / (slope + 1.0) * ((b / a) ** (slope + 1.0) - 1.0)
    return total


def s_phi_from_l(l_dbc_hz):
    """One-sided phase-noise PSD S_phi (rad^2/Hz) from the single-sideband level L (dBc/Hz) for
    small phase deviations: L = S_phi / 2, so S_phi = 2 * 10^(L / 10). Refuses a level that is not
    finite or not under 0 dBc/Hz (no small-deviation phase noise)."""
    l_dbc_hz = np.asarray(l_dbc_hz, float)
    if not np.all(np.isfinite(l_dbc_hz)) or np.any(l_dbc_hz >= 0):
        raise MeasureError("L must be finite and under 0 dBc/Hz")
    return 2.0 * 10.0 ** (l_dbc_hz / 10.0)


def rms_jitter(f, s_phi, f_carrier, f_lo, f_hi):
    """rms jitter in seconds of a carrier at f_carrier whose one-sided phase-noise PSD is s_phi
    (rad^2/Hz), integrated from f_lo to f_hi."""
    if not f_carrier > 0:
        raise MeasureError("the carrier frequency must be positive")
    return math.sqrt(band_integral(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f_carrier)


def edge_jitter(edges, period, start, stop, min_edges=10):
    """rms random jitter of a clock's edges in [start, stop] (s): their times less the nearest
    multiple of period from the first, fitted with a slow (quadratic) trend and a period-2
    alternation (a divide-by-2 load that toggles every cycle moves every other edge), the
    residual's rms with the fit's degrees of freedom taken off. Returns (rms, alternation
    amplitude, edges used)."""
    e = np.asarray(edges, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    if not period > 0:
        raise MeasureError("the period must be positive")
    e = e[(e >= start) & (e <= stop)]
    if e.size < min_edges:
        raise MeasureError(f"{e.size} edges in {start:g} .. {stop:g} s; {min_edges} needed")
    count = np.round((e - e[0]) / period)
    if np.any(np.diff(count) != 1):
        raise MeasureError("an edge is missing or doubled: the edges are not one a period")
    x = (e - e[0]) / (e[-1] - e[0])
    a = np.column_stack([np.ones(e.size), count, x ** 2, (-1.0) ** count])
    solution, _, rank, _ = np.linalg.lstsq(a, e, rcond=None)
    if rank < 4:
        raise MeasureError("too few edges to fit a trend and an alternation")
    residual = e - a @ solution
    return float(np.sqrt(np.sum(residual ** 2) / (e.size - 4))), float(abs(solution[3])), int(e.size)


# ---- impulse sensitivity from charge kicks ----------------------------------------------------


def cycle_mean(phase, y):
    """Mean over one cycle of samples y taken at phases in [0, 1), by the trapezoid rule on the
    sorted, periodically closed samples."""
    phase, y = np.asarray(phase, float), np.asarray(y, float)
    if phase.ndim != 1 or phase.shape != y.shape or phase.size < 4:
        raise MeasureError("a cycle mean needs at least four samples")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(y))):
        raise MeasureError("a cycle mean's samples hold nan or inf")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    x, v = phase[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two samples at the same phase")
    if np.max(np.diff(np.concatenate([x, [x[0] + 1]]))) > 0.25:
        raise MeasureError("the samples leave a gap of more than a quarter cycle")
    x = np.concatenate([x, [x[0] + 1.0]])
    v = np.concatenate([v, [v[0]]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(x)))


def kick_isf(edges, kicks, charge, settle_cycles=2, phase_edges=None, span=6):
    """Impulse sensitivity of an oscillator from small charge kicks in one free-running transient.

    edges: rising crossings of a node of the oscillator (s), one a period; kicks: the kicks'
    centre times (s), at least settle_cycles + 3 periods apart and inside the edges; charge: the
    charge of each kick (C). For each kick, the clean edges on each side of it (as many on each
    side, at most `span`, none within settle_cycles after a kick, none beyond the neighbouring
    kicks) are fitted with
    one local period and a step at the kick: e = a + T n + d [after the kick]. The
    local period follows a slow drift of the free-running frequency. The kick's phase is its time
    after the last edge before it, over T, in [0, 1); its phase shift is -2 pi d / T (an earlier
    edge is a phase advance). phase_edges, when given, are the crossings of another node that
    the phase is counted from instead (the kicked node, whose own crossings a kick can double);
    only those before each kick are used. Returns {"phase", "dphi" (rad), "h" (rad/C), "shift"
    (s), "period" (s, the mean local period), "times" (s, the kicks), "periods" (s, each kick's
    local period)}, in the kicks' time order."""
    e, k = np.asarray(edges, float), np.sort(np.asarray(kicks, float))
    if e.ndim != 1 or e.size < 8 or np.any(np.diff(e) <= 0) or not np.all(np.isfinite(e)):
        raise MeasureError("kick_isf needs at least eight increasing edge times")
    if k.size < 4 or not np.all(np.isfinite(k)):
        raise MeasureError("kick_isf needs at least four kicks")
    if not charge or not math.isfinite(charge):
        raise MeasureError("the kick charge must be a non-zero number")
    period0 = float(np.median(np.diff(e)))
    if np.any(np.abs(np.diff(e) / period0 - 1) > 0.25):
        raise MeasureError("an edge is missing or doubled: the edges are not one a period")
    count = np.arange(e.size, dtype=float)
    gap = (settle_cycles + 3) * period0
    if k[0] < e[0] + gap or k[-1] > e[-1] - gap or np.any(np.diff(k) < gap):
        raise MeasureError(f"kicks must lie inside the edges and at least {settle_cycles + 3} periods apart")
    reference = e if phase_edges is None else np.asarray(phase_edges, float)
    bounds = np.concatenate([[e[0] - 1.0], k, [e[-1] + 1.0]])
    shifts, periods, phases = [], [], []
    for j, kick in enumerate(k):
        low, high = bounds[j], bounds[j + 2]
        after_low = e[e > low]
        start = after_low[min(settle_cycles, after_low.size - 1)] if j > 0 else e[0]
        before_all = np.nonzero((e >= start) & (e < kick))[0]
        after_all = np.nonzero((e > kick) & (e < high))[0][settle_cycles:]
        # as many edges on each side (a slow drift of the period then biases the step least)
        size = min(span, before_all.size, after_all.size)
        before = np.zeros(e.size, bool)
        after = np.zeros(e.size, bool)
        if size:
            before[before_all[before_all.size - size:]] = True
            after[after_all[:size]] = True
        use = before | after
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise MeasureError(f"fewer than two clean edges on a side of the kick at {kick:g} s")
        a = np.column_stack([np.ones(np.count_nonzero(use)), count[use], after[use].astype(float)])
        solution = np.linalg.lstsq(a, e[use], rcond=None)[0]
        periods.append(solution[1])
        shifts.append(solution[2])
        earlier = reference[reference < kick]
        if earlier.size == 0:
            raise MeasureError(f"no phase edge before the kick at {kick:g} s")
        phases.append(((kick - earlier[-1]) / solution[1]) % 1.0)
    shifts, periods, phases = np.array(shifts), np.array(periods), np.array(phases)
    dphi = -2 * math.pi * shifts / periods
    return {"phase": phases, "dphi": dphi, "h": dphi / charge, "shift": shifts, "period": float(np.mean(periods)),
            "times": k, "periods": periods}


def hajimiri_lee(f, phase, h, white, flicker, sign, nodes=1):
    """Free-running phase noise (one-sided S_phi, rad^2/Hz, at the offsets f) of an oscillator
    with `nodes` identical, independent noisy nodes, after Hajimiri and Lee: each node's noise
    current is cyclostationary, with a white PSD white[j] (A^2/Hz) and a flicker coefficient
    flicker[j] (A^2, PSD = flicker/f) at phase[j] (in [0, 1) of a cycle), where the impulse
    sensitivity is h[j] (rad/C).
    White:   S = nodes * <h^2 white> / (2 pi f)^2
    Flicker: S = nodes * <h sign sqrt(flicker)>^2 / f / (2 pi f)^2
    where <> is the mean over a cycle and sign (+1/-1) the direction in which the flicker source
    is steered at each phase. Returns (S_white, S_flicker) arrays."""
    values = np.asarray(h, float)
    white, flicker, sign = (np.asarray(x, float) for x in (white, flicker, sign))
    if not (values.shape == white.shape == flicker.shape == sign.shape):
        raise MeasureError("the sensitivity and the noise samples differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a noise PSD is negative")
    if nodes < 1:
        raise MeasureError("at least one noisy node")
    f = np.asarray(f, float)
    if f.ndim != 1 or f.size < 2 or np.any(f <= 0):
        raise MeasureError("offsets must be positive")
    w = nodes * cycle_mean(phase, values ** 2 * white)
    c0 = cycle_mean(phase, values * sign * np.sqrt(flicker))
    omega2 = (2 * math.pi * f) ** 2
    return w / omega2, nodes * c0 ** 2 / f / omega2


# ---- injection realignment ---------------------------------------------------------------------


def _z(f, f_ref):
    f = np.asarray(f, float)
    if not f_ref > 0:
        raise MeasureError("the reference frequency must be positive")
    return np.exp(1j * 2 * math.pi * f / f_ref)


def _check_kappa(kappa):
    if not (0 < kappa < 2) or not math.isfinite(kappa):
        raise MeasureError(f"kappa {kappa!r} gives no stable realignment (0 < kappa < 2)")


def realign_free(f, kappa, f_ref):
    """|H_rl|^2 at offsets f: how the injection passes the ring's own phase noise,
    H_rl(z) = 1 - kappa z^-1 / (1 - (1 - kappa) z^-1), z = exp(j 2 pi f / f_ref)
    (the thesis "A Clock Multiplier Based on an Injection Locked Ring Oscillator", Section 2.4.2,
    equation 41): a high-pass."""
    _check_kappa(kappa)
    zi = 1 / _z(f, f_ref)
    return np.abs(1 - kappa * zi / (1 - (1 - kappa) * zi)) ** 2


def realign_ref(f, kappa, f_ref, n):
    """|H_up|^2 at offsets f: how the injection passes the reference's phase noise to the ring,
    H_up(z) = n kappa / (1 - (1 - kappa) z^-1) (same Section, equation 42): n^2 at low offsets."""
    _check_kappa(kappa)
    if n < 1:
        raise MeasureError("the multiplication factor must be at least 1")
    zi = 1 / _z(f, f_ref)
    return np.abs(n * kappa / (1 - (1 - kappa) * zi)) ** 2


def tracking_edges(first, count, n, times, periods):
    """Rising edges of a reference that follows a free-running oscillator's settling: `count`
    edges from `first` (s), each reference period n times the oscillator's period at that
    period's middle, interpolated linearly in the (times, periods) samples (s; held at the
    first and last sample outside them). The middle is found by fixed-point iteration."""
    t, T = np.asarray(times, float), np.asarray(periods, float)
    if t.ndim != 1 or t.shape != T.shape or t.size < 2:
        raise MeasureError("the period samples need two equal-length columns of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(T))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the period samples must be finite, at increasing times")
    if np.any(T <= 0):
        raise MeasureError("a period sample is not positive")
    if n < 1 or count < 2 or not math.isfinite(first):
        raise MeasureError("a reference needs n >= 1, at least two edges and a finite first edge")
    edges = [float(first)]
    for _ in range(count - 1):
        length = n * float(np.interp(edges[-1], t, T))
        for _ in range(4):
            length = n * float(np.interp(edges[-1] + length / 2, t, T))
        edges.append(edges[-1] + length)
    return np.array(edges)


def fit_realignment(phases):
    """Realignment factor from a ring's phase (ring UI, just before each reference edge acts) in
    successive reference periods after a reference phase step, allowing for a slow drift of the
    locked phase (the free-running frequency still settling) and for what is left of an earlier
    lock-in (it decays with the same ratio): p[i] = a + b i + c (1 - kappa)^i, least squares,
    kappa searched in (0, 1) on a grid of 0.001 and refined. The phases are unwrapped first.
    Returns (kappa, drift b in UI a period, step amplitude c, rms residual in UI)."""
    p = np.asarray(phases, float)
    if p.ndim != 1 or p.size < 5 or not np.all(np.isfinite(p)):
        raise MeasureError("the realignment fit needs at least five finite phases")
    p = np.unwrap(p * 2 * math.pi) / (2 * math.pi)
    i = np.arange(p.size, dtype=float)

    def solve(kappa):
        a = np.column_stack([np.ones(p.size), i, (1 - kappa) ** i])
        coef, _, _, _ = np.linalg.lstsq(a, p, rcond=None)
        return float(np.sum((a @ coef - p) ** 2)), coef

    grid = np.arange(0.002, 0.999, 0.001)
    errors = [solve(k)[0] for k in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(40):       # golden-section refinement inside the best grid cell
        m1, m2 = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(m1)[0] < solve(m2)[0]:
            high = m2
        else:
            low = m1
    kappa = 0.5 * (low + high)
    error, coef = solve(kappa)
    if abs(coef[2]) < 1e-6:
        raise MeasureError("no step in the phases to fit")
    if best in (0, grid.size - 1):
        raise MeasureError(f"the best kappa lies at the end of (0, 1): {kappa:.3f}")
    return kappa, float(coef[1]), float(coef[2]), math.sqrt(error / p.size)
