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


def rms_jitter(f, s_phi, f_carrier, f_lo, f_hi):
    """rms jitter in seconds of a carrier at f_carrier whose one-sided phase-noise PSD is s_phi
    (rad^2/Hz), integrated from f_lo to f_hi."""
    if not f_carrier > 0:
        raise MeasureError("the carrier frequency must be positive")
    return math.sqrt(band_integral(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f_carrier)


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


def kick_isf(edges, kicks, charge, settle_cycles=2):
    """Impulse sensitivity of an oscillator from small charge kicks in one free-running transient.

    edges: rising crossings of the kicked node's waveform (s); kicks: the kicks' centre times
    (s), at least 1.5 periods apart from each other and from both ends; charge: the charge of
    each kick (C). A joint least-squares fit of edge k = t0 + T k + sum of the shifts of the kicks
    before it gives the period T and each kick's edge shift d_j (s), ignoring the settle_cycles
    edges after each kick (amplitude recovery). The kick's phase is its time after the last edge
    before it, over T, in [0, 1); its phase shift is -2 pi d_j / T (an earlier edge is a phase
    advance). Returns {"phase", "dphi" (rad), "h" (rad/C), "shift" (s), "period" (s)}."""
    e, k = np.asarray(edges, float), np.sort(np.asarray(kicks, float))
    if e.ndim != 1 or e.size < 8 or np.any(np.diff(e) <= 0):
        raise MeasureError("kick_isf needs at least eight increasing edge times")
    if k.size < 4:
        raise MeasureError("kick_isf needs at least four kicks")
    if not charge or not math.isfinite(charge):
        raise MeasureError("the kick charge must be a non-zero number")
    period0 = float(np.median(np.diff(e)))
    if k[0] < e[0] + period0 or k[-1] > e[-1] - (settle_cycles + 1) * period0 or np.any(np.diff(k) < 1.5 * period0):
        raise MeasureError("kicks must lie inside the edges and at least 1.5 periods apart")
    # edge number from the first edge, counting through the kicks' shifts (each shift is far
    # below half a period, so rounding the elapsed time gives the count)
    count = np.round((e - e[0]) / period0)
    if np.any(np.diff(count) != 1):
        raise MeasureError("an edge is missing or doubled: the edges are not one a period")
    keep = np.ones(e.size, bool)
    columns = [np.ones(e.size), count]
    for kick in k:
        after = e > kick
        first = int(np.argmax(after))
        keep[first:first + settle_cycles] = False
        columns.append(after.astype(float))
    a = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(a, e[keep], rcond=None)
    if rank < a.shape[1]:
        raise MeasureError("the kicks are too close together to tell their shifts apart")
    period, shifts = float(solution[1]), solution[2:]
    phases = np.array([((kick - e[e < kick][-1]) / period) % 1.0 for kick in k])
    dphi = -2 * math.pi * shifts / period
    return {"phase": phases, "dphi": dphi, "h": dphi / charge, "shift": shifts, "period": period}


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


def fit_kappa(errors):
    """Realignment factor from a ring's phase errors in successive reference periods after a
    reference phase step, e[i+1] = (1 - kappa) e[i]: the least-squares kappa over the sequence.
    Returns (kappa, the largest residual as a share of the first error)."""
    e = np.asarray(errors, float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)):
        raise MeasureError("kappa needs at least three finite phase errors")
    if abs(e[0]) <= 0:
        raise MeasureError("the first phase error is zero: no step to fit")
    ratio = float(np.dot(e[:-1], e[1:]) / np.dot(e[:-1], e[:-1]))
    kappa = 1 - ratio
    _check_kappa(kappa)
    residual = float(np.max(np.abs(e[1:] - ratio * e[:-1])) / abs(e[0]))
    return kappa, residual
