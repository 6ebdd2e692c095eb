"""Loop-model measurements: the per-reference-cycle phase response of an injected ring, the fit of
the realignment model (kappa) and the comparison of the model's response with the transistors', the
temperature and supply coefficients, the code table and the model's parameter file.

Every function raises MeasureError when its input is missing, garbled or too short to answer; a
measurement that cannot be made never returns a number.

The realignment model (Section 2.4.2 of "A Clock Multiplier Based on an Injection Locked Ring
Oscillator"): at each injected reference edge the ring's phase error e against its settled phase
becomes (1 - kappa) e, so after a reference phase step of S ring UI the error at the k-th
reference edge after the step is S (1 - kappa)^k.
"""

import math

import numpy as np

from emilc_meas import MeasureError, wrap


def _finite_array(values, name, least=1):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: needs at least {least} numbers in a flat list, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds nan or inf")
    return array


# ---- per-cycle phase -------------------------------------------------------------------------

def cycle_phases(ref_edges, ring_edges, t_ring):
    """The ring's phase against each reference edge r_i, in ring UI of the nominal ring period
    t_ring, just before that edge acts: (last ring edge before r_i - r_i) / t_ring, wrapped into
    [-0.5, 0.5). A fixed t_ring (not the period's own length) keeps the edge of a phase step,
    whose reference period is longer or shorter, on the same scale as the others. Raises where
    no ring edge comes before a reference edge or the edges do not increase."""
    refs = _finite_array(ref_edges, "reference edges", 1)
    ring = _finite_array(ring_edges, "ring edges", 2)
    if not t_ring > 0 or not math.isfinite(t_ring):
        raise MeasureError(f"the ring period must be a positive number, not {t_ring!r}")
    if np.any(np.diff(refs) <= 0) or np.any(np.diff(ring) <= 0):
        raise MeasureError("edge times must increase")
    index = np.searchsorted(ring, refs, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("a reference edge comes before the first ring edge")
    last = ring[index]
    if np.any(refs - last > 1.5 * t_ring):
        raise MeasureError("no ring edge within 1.5 ring periods before a reference edge: the ring stopped")
    return wrap((last - refs) / t_ring)


def step_errors(phases, step_index, pre=4, settle_ui=0.01, late=0):
    """Phase errors from the step on: wrap(phase_k - settled_k) for k = step_index .. end.

    The settled phase is the mean of the `pre` phases just before the step; with late > 0 it is
    instead a straight line (least squares) through those and the last `late` phases, where the
    step's response has died out, so that a slow drift of the loop's own settled phase (a ring
    still warming up, say) is not taken for the response. Even counts average out a
    period-to-period alternation. Phases in both windows must move by at most settle_ui from one
    period to the next (locked), else MeasureError. The first error is the one at the step's
    edge, before the loop has acted on it: the step itself plus what was left of the settling.
    Returns the errors and the settled phase at the step's edge."""
    phases = _finite_array(phases, "phases", 2)
    if pre < 2 or late < 0 or late == 1:
        raise MeasureError("the settled phase needs at least two periods before the step, and 0 or at least 2 late ones")
    if not 0 < step_index - pre + 1 or step_index >= phases.size - 1 - late:
        raise MeasureError(f"a step at period {step_index} of {phases.size} leaves too few periods before it "
                           f"({pre} needed) or after it ({late} late ones and one more)")
    anchor = phases[step_index - 1]
    unwrapped = anchor + wrap(phases - anchor)
    windows = [np.arange(step_index - pre, step_index)]
    if late:
        windows.append(np.arange(phases.size - late, phases.size))
    for window, name in zip(windows, ("before the step", "at the end")):
        moves = float(np.max(np.abs(np.diff(unwrapped[window]))))
        if moves > settle_ui:
            raise MeasureError(f"not locked and settled {name}: the phase moved {moves:.4f} UI from one period to the next "
                               f"(at most {settle_ui} UI)")
    k = np.arange(phases.size)
    if late:
        index = np.concatenate(windows)
        slope_, offset = np.polyfit(index, unwrapped[index], 1)
        settled = offset + slope_ * k
    else:
        settled = np.full(phases.size, float(np.mean(unwrapped[windows[0]])))
    return wrap(phases[step_index:] - settled[step_index:]), float(settled[step_index])


# ---- kappa -----------------------------------------------------------------------------------

def model_response(e0, kappa, cycles):
    """The realignment model's errors e0 (1 - kappa)^k for k = 0 .. cycles - 1."""
    if cycles < 1:
        raise MeasureError("at least one cycle")
    for value, name in ((e0, "e0"), (kappa, "kappa")):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number, not {value!r}")
    return e0 * (1.0 - kappa) ** np.arange(cycles)


def model_error_pct(measured, model, step, first=1):
    """Largest per-cycle difference |measured_k - model_k| over k >= first, as % of |step|. Both
    are errors from the step on, index 0 at the step's edge; first = 1 where the model starts
    from the measured error there, first = 0 where it starts from the step alone."""
    m = _finite_array(measured, "measured errors", 2)
    p = _finite_array(model, "model errors", 2)
    if m.size != p.size:
        raise MeasureError(f"{m.size} measured cycles against {p.size} of the model")
    if not isinstance(step, (int, float, np.floating)) or not math.isfinite(step) or step == 0:
        raise MeasureError(f"the step must be a non-zero number, not {step!r}")
    if first not in (0, 1):
        raise MeasureError(f"first must be 0 or 1, not {first!r}")
    diff = np.abs(m[first:] - p[first:])
    worst = int(np.argmax(diff))
    return {"model_error_pct": float(100.0 * diff[worst] / abs(step)), "worst_cycle": worst + first}


def read_model_series(text, tag, periods):
    """The loop model's `TAG K E_UI` lines (tag "step" or "freqstep") for K = 0 .. periods, in
    order, each once. Returns E as an array (the model's sign: a delayed reference gives E_0 > 0)."""
    values = {}
    for number, line in enumerate(str(text).splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasureError(f"model output line {number}: {line!r} is not '{tag} K E_UI'")
        try:
            k, e = int(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"model output line {number}: {line!r} is not '{tag} K E_UI'") from None
        if k in values or not math.isfinite(e):
            raise MeasureError(f"model output line {number}: period {k} given twice or not finite")
        values[k] = e
    if sorted(values) != list(range(periods + 1)):
        raise MeasureError(f"the model gave {tag} periods {sorted(values)[:3]}..; 0..{periods} expected")
    return np.array([values[k] for k in range(periods + 1)])


def read_model_step(text, periods):
    """The loop model's step response: its `step K E_UI` lines (read_model_series)."""
    return read_model_series(text, "step", periods)


# ---- coefficients ----------------------------------------------------------------------------

def temperature_coefficients(temps, values, t0, linear_ppm=300.0):
    """tc1 (and tc2) of values(T) = values(t0) (1 + tc1 (T - t0) + tc2 (T - t0)^2), with
    values(t0) the value measured at t0 (which must be among temps). A straight line through
    t0 is fitted first; when it misses a point by more than linear_ppm of values(t0), the
    quadratic is fitted instead (exact through three points). Returns tc1, tc2 and the worst
    miss of the linear fit in ppm."""
    t = _finite_array(temps, "temperatures", 2)
    v = _finite_array(values, "values", 2)
    if t.size != v.size:
        raise MeasureError(f"{t.size} temperatures against {v.size} values")
    if len(set(t.tolist())) != t.size:
        raise MeasureError("a temperature is given twice")
    at = np.nonzero(t == t0)[0]
    if at.size != 1:
        raise MeasureError(f"t0 = {t0} is not among the temperatures {t.tolist()}")
    v0 = float(v[at[0]])
    if v0 == 0:
        raise MeasureError("the value at t0 is zero")
    dt, y = t - t0, v / v0 - 1.0
    others = dt != 0
    tc1_lin = float(np.sum(dt[others] * y[others]) / np.sum(dt[others] ** 2))
    miss_ppm = float(np.max(np.abs(y - tc1_lin * dt)) * 1e6)
    if miss_ppm <= linear_ppm or t.size < 3:
        return {"tc1": tc1_lin, "tc2": 0.0, "linear_miss_ppm": miss_ppm}
    a = np.stack([dt[others], dt[others] ** 2], axis=1)
    (tc1, tc2), *_ = np.linalg.lstsq(a, y[others], rcond=None)
    return {"tc1": float(tc1), "tc2": float(tc2), "linear_miss_ppm": miss_ppm}


def relative_coefficient(v0, v1, x0, x1):
    """(v1 / v0 - 1) / (x1 - x0): the relative change of a value per unit of x (per volt)."""
    for value, name in ((v0, "v0"), (v1, "v1"), (x0, "x0"), (x1, "x1")):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number, not {value!r}")
    if v0 == 0 or x1 == x0:
        raise MeasureError("need v0 != 0 and x1 != x0")
    return (v1 / v0 - 1.0) / (x1 - x0)


def slope(xs, ys):
    """Least-squares slope of ys against xs (two points at least, not all at one x)."""
    x = _finite_array(xs, "x", 2)
    y = _finite_array(ys, "y", 2)
    if x.size != y.size:
        raise MeasureError(f"{x.size} x against {y.size} y")
    dx = x - x.mean()
    if not np.any(dx != 0):
        raise MeasureError("every x is the same")
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx ** 2))


# ---- code table ------------------------------------------------------------------------------

def check_code_table(table, bands, fine_max):
    """Every band needs fine 0 and fine_max; frequencies positive and rising with the fine code at
    the sampled codes (linear interpolation between samples is only a tuning curve where each
    curve is monotonic). Returns {band: sorted [(fine, Hz)]}."""
    if not table:
        raise MeasureError("the code table is empty")
    curves = {}
    for key, value in table.items():
        try:
            band, fine = key
        except (TypeError, ValueError):
            raise MeasureError(f"a code table key must be (band, fine), not {key!r}") from None
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {key}: the frequency {value!r} is not a positive number")
        if not 0 <= band < bands or not 0 <= fine <= fine_max:
            raise MeasureError(f"code {key} is outside bands 0..{bands - 1}, fine 0..{fine_max}")
        curves.setdefault(int(band), []).append((int(fine), float(value)))
    for band in range(bands):
        points = sorted(curves.get(band, []))
        fines = [fine for fine, _ in points]
        if 0 not in fines or fine_max not in fines:
            raise MeasureError(f"band {band} lacks fine 0 or fine {fine_max}")
        freqs = [f for _, f in points]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise MeasureError(f"band {band} does not rise with the fine code at the sampled codes: "
                               + " ".join(f"{fine}:{f / 1e9:.4f}" for fine, f in points))
        curves[band] = points
    return curves


def interpolate(curves, band, fine):
    """The frequency of (band, fine), linear in fine between the sampled codes."""
    if band not in curves:
        raise MeasureError(f"no band {band} in the code table")
    fines, freqs = zip(*curves[band])
    if not fines[0] <= fine <= fines[-1]:
        raise MeasureError(f"fine {fine} is outside the table's {fines[0]}..{fines[-1]}")
    return float(np.interp(fine, fines, freqs))


def nearest_code(curves, target, fine_mid):
    """The code the logic's search would find on the interpolated table: the band whose
    frequency at fine_mid lies nearest the target, then the fine code nearest the target in it.
    Returns (band, fine) and its interpolated frequency."""
    if not curves:
        raise MeasureError("the code table is empty")
    band = min(curves, key=lambda b: (abs(interpolate(curves, b, fine_mid) - target), b))
    top = curves[band][-1][0]
    fine = min(range(top + 1), key=lambda f: (abs(interpolate(curves, band, f) - target), f))
    return (band, fine), interpolate(curves, band, fine)


# ---- the model's parameter file --------------------------------------------------------------

REQUIRED = ("corner", "source", "f_ref_hz", "t0_c", "vdd0_v", "vddh0_v", "tc1_per_k", "kvdd_per_v",
            "kvddh_per_v", "kappa", "inj_delay_s", "inj_delay_per_v", "inj_delay_per_k")
OPTIONAL = ("tc2_per_k2", "lock_range_pct", "realign", "code_kick_ui")
TEXT_KEYS = ("corner", "source")
ORDER = ("corner", "source", "f_ref_hz", "t0_c", "vdd0_v", "vddh0_v", "code", "tc1_per_k", "tc2_per_k2", "kvdd_per_v",
         "kvddh_per_v", "kappa", "realign", "inj_delay_s", "inj_delay_per_v", "inj_delay_per_k", "lock_range_pct",
         "code_kick_ui")


def _check_realign(points):
    """The realignment curve as the model takes it: (e_ui, g_ui) pairs of finite numbers, e
    strictly increasing, |e| < 0.5, at least two points on each side of 0, g of the sign of e
    (0 only at e = 0) and |g| <= 2 |e| + 0.02 (an over-pull, |g| > |e|, is allowed as long as it
    leaves no larger error than it found). Returns the points as a list of float pairs."""
    try:
        pairs = [(float(e), float(g)) for e, g in points]
    except (TypeError, ValueError):
        raise MeasureError(f"the realign curve must be (e_ui, g_ui) pairs of numbers, not {points!r}") from None
    for e, g in pairs:
        if not (math.isfinite(e) and math.isfinite(g)):
            raise MeasureError(f"realign point ({e}, {g}) is not finite")
        if not abs(e) < 0.5:
            raise MeasureError(f"realign point ({e}, {g}): |E| must be under 0.5 UI")
        if (e > 0) != (g > 0) or (e < 0) != (g < 0):
            raise MeasureError(f"realign point ({e}, {g}): G must have the sign of E")
        if abs(g) > 2 * abs(e) + 0.02:
            raise MeasureError(f"realign point ({e}, {g}): |G| exceeds 2 |E| + 0.02 UI")
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("realign points must have E strictly increasing")
    below, above = sum(e < 0 for e, _ in pairs), sum(e > 0 for e, _ in pairs)
    if below < 2 or above < 2:
        raise MeasureError(f"the realign curve needs at least two points on each side of 0 ({below} below, {above} above)")
    return pairs


def format_params(params, table, comments):
    """The parameter file's text: comment lines first, then the keys in ORDER (those of OPTIONAL
    only where params holds them), with one `code BAND FINE F_HZ` line a sampled code, sorted,
    after the supplies, and one `realign E_UI G_UI` line a point of params["realign"] (a list of
    (e_ui, g_ui), written sorted by e), after kappa. `code_kick_ui` must not be negative."""
    missing = [key for key in REQUIRED if key not in params]
    unknown = [key for key in params if key not in REQUIRED + OPTIONAL]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    lines = [f"# {line}" if line else "#" for line in comments]
    for key in ORDER:
        if key == "code":
            lines += _code_lines(table)
            continue
        if key not in params:
            continue
        value = params[key]
        if key == "realign":
            try:
                ordered = sorted(value)
            except TypeError:
                raise MeasureError(f"the realign curve must be (e_ui, g_ui) pairs of numbers, not {value!r}") from None
            lines += [f"realign {e:.6e} {g:.6e}" for e, g in _check_realign(ordered)]
            continue
        if key in TEXT_KEYS:
            if not isinstance(value, str) or not value or any(ch.isspace() for ch in value):
                raise MeasureError(f"{key} must be one word, not {value!r}")
            lines.append(f"{key} {value}")
        else:
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise MeasureError(f"{key} must be a finite number, not {value!r}")
            if key == "code_kick_ui" and value < 0:
                raise MeasureError(f"code_kick_ui must not be negative, not {value!r}")
            lines.append(f"{key} {float(value):.6e}")
    return "\n".join(lines) + "\n"


def _code_lines(table):
    lines = []
    for (band, fine), freq in sorted(table.items()):
        if not isinstance(freq, (int, float, np.floating)) or not math.isfinite(freq) or freq <= 0:
            raise MeasureError(f"code {band} {fine}: {freq!r} is not a positive frequency")
        lines.append(f"code {band} {fine} {freq:.6e}")
    return lines


def read_params(text, bands=8, fine_max=127):
    """The parameter file read back as the model reads it: {key: value} and the code table, with
    the `realign` lines (if any) as params["realign"] = [(e_ui, g_ui), ...] in file order and
    `code_kick_ui` as a number. Unknown keys, repeated keys, missing required keys, a code table
    without both fine ends of every band, a realign curve that the model refuses (_check_realign),
    a negative code_kick_ui, and anything that is not a number where one is due raise
    MeasureError."""
    params, table, realign = {}, {}, []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key == "code":
            if len(words) != 4:
                raise MeasureError(f"line {number}: code needs BAND FINE F_HZ")
            try:
                band, fine, freq = int(words[1]), int(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"line {number}: not a code line: {raw!r}") from None
            if (band, fine) in table:
                raise MeasureError(f"line {number}: code {band} {fine} given twice")
            table[(band, fine)] = freq
            continue
        if key == "realign":
            if len(words) != 3:
                raise MeasureError(f"line {number}: realign needs E_UI G_UI")
            try:
                realign.append((float(words[1]), float(words[2])))
            except ValueError:
                raise MeasureError(f"line {number}: not a realign line: {raw!r}") from None
            continue
        if key not in REQUIRED + OPTIONAL:
            raise MeasureError(f"line {number}: unknown key {key!r}")
        if key in params:
            raise MeasureError(f"line {number}: {key} given twice")
        if len(words) != 2:
            raise MeasureError(f"line {number}: {key} needs one value")
        if key in TEXT_KEYS:
            params[key] = words[1]
        else:
            try:
                params[key] = float(words[1])
            except ValueError:
                raise MeasureError(f"line {number}: {key} is not a number: {words[1]!r}") from None
            if not math.isfinite(params[key]):
                raise MeasureError(f"line {number}: {key} is not finite")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise MeasureError(f"missing required keys: {', '.join(missing)}")
    if params.get("code_kick_ui", 0.0) < 0:
        raise MeasureError("code_kick_ui must not be negative")
    if realign:
        params["realign"] = _check_realign(realign)
    check_code_table(table, bands, fine_max)
    return params, table
