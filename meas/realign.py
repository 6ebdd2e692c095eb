"""The injector's phase-transfer curve: the pull g(e) of one injection against the phase error e.

Sign convention (model/README.md, "Definitions"): e in ring UI, the main ring's phase against
its nearest edge at the instant of injection, positive when the ring leads (is early); a delayed
reference makes the ring lead. At each injection e becomes e - g(e); g has the sign of e.

A bench measures the curve from the decay of reference phase steps on a locked ring. Its phases
p_k (loopfit.cycle_phases: the ring's last edge before reference edge k, less that edge, in ring
UI; an early ring reads lower) are taken against the settled phase of the lock, so that

    x_k = -(p_k - settled_k)        (the error from the lock point, in this module's sign)
    G(x_k) = x_k - x_{k+1}          (the pull about the lock point: G(0) = 0)

and the free-running drift d (UI a reference period: a free-running ring gains f T_ref - N UI
a period, as the loop model's ring does at the code table's frequency) places the lock point on
the curve: the settled ring is pulled by d a period, g(e_s) = d. With e = x + e_s and
g(e) = G(x) + d, e_s is where G(-e_s) = -d, which puts g(0) = 0 (the model's curve passes
through (0, 0)).

Every function raises MeasureError when its input is missing, garbled, of the wrong sign or too
short to answer; a measurement that cannot be made never returns a number.
"""

import math

import numpy as np

from emilc_meas import MeasureError
from loopfit import read_model_series

LEAST_UI = 0.02         # the smallest |e| kept on the curve
GROWTH_UI = 0.02        # |g(e)| <= |e| + GROWTH_UI (the interface's bound on a realign point)
SMALL_UI = 0.1          # the small-signal slope (kappa) from the points with |x| <= this
STEP_TOL_UI = 0.05      # a decay's first error against its step (what the settling left)
SLIP_UI = 0.5           # a pull this much beyond the error is a cycle slip, and raises
NEAR_UI = 0.05          # wrong-sign points nearer 0 than this are dropped, not raised
MERGE_UI = 0.004        # points of one sign closer than this in e are averaged into one


def _array(values, name, least=1):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: needs at least {least} numbers in a flat list, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds nan or inf")
    return array


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, not {value!r}")
    return float(value)


# ---- settling ----------------------------------------------------------------------------------

def settled(phases, run=3, tol_ui=0.0025):
    """True when the last `run` moves of the phase (from one reference edge to the next, wrapped)
    are each at most tol_ui."""
    p = _array(phases, "phases", 1)
    if run < 1 or not tol_ui > 0:
        raise MeasureError("settled needs run >= 1 and a positive tolerance")
    if p.size < run + 1:
        return False
    moves = np.abs(_wrap(np.diff(p[-(run + 1):])))
    return bool(np.all(moves <= tol_ui))


def _wrap(x):
    return (np.asarray(x, float) + 0.5) % 1.0 - 0.5


def decay_errors(phases, step_at, end_window=2, pre_window=2):
    """The error from the lock point, in this module's sign, at edges step_at .. end: phases[k]
    against a settled phase drawn as a straight line through the `pre_window` phases just before
    the step and the last `end_window` phases (the decay has settled there; the line takes up a
    slow drift of the lock point itself, the ring's free-running frequency still settling).
    Returns x (x[0] at the step's edge) and the settled line's drift per period (bench sign)."""
    p = _array(phases, "phases", 3)
    if pre_window < 1 or end_window < 1:
        raise MeasureError("the settled line needs at least one phase before the step and one at the end")
    if step_at - pre_window < 0 or step_at >= p.size - end_window - 1:
        raise MeasureError(f"a step at edge {step_at} of {p.size} leaves too few edges before it ({pre_window}) "
                           f"or after it ({end_window} settled and one more)")
    anchor = p[step_at - 1]
    unwrapped = anchor + _wrap(p - anchor)
    k = np.arange(p.size)
    index = np.concatenate([np.arange(step_at - pre_window, step_at), np.arange(p.size - end_window, p.size)])
    if index.size >= 2 and np.ptp(index) > 0:
        drift, offset = np.polyfit(index, unwrapped[index], 1)
    else:
        drift, offset = 0.0, float(unwrapped[index[0]])
    line = offset + drift * k
    x = -_wrap(p[step_at:] - line[step_at:])
    return x, float(drift)


def unwrapped(phases, anchor_index=-1):
    """Phases unwrapped about one of them (each within half a UI of it)."""
    p = _array(phases, "phases", 1)
    anchor = p[anchor_index]
    return anchor + _wrap(p - anchor)


def pull_points(errors):
    """(x_k, G(x_k) = x_k - x_{k+1}) for k = 0 .. n-2 of one decay's errors."""
    x = _array(errors, "decay errors", 2)
    return x[:-1], x[:-1] - x[1:]


# ---- the curve -----------------------------------------------------------------------------------

def _lock_offset(x, g, drift):
    """e_s with G(-e_s) = -drift, by linear interpolation of the measured G through (0, 0)."""
    order = np.argsort(x)
    xs, gs = np.concatenate([x[order], [0.0]]), np.concatenate([g[order], [0.0]])
    order = np.argsort(xs, kind="stable")
    xs, gs = xs[order], gs[order]
    target = -drift
    if target == 0:
        return 0.0
    # walk out from 0 on the side of the target's sign
    side = xs < 0 if target < 0 else xs > 0
    if not np.any(side):
        raise MeasureError("no measured pull on the side the drift needs")
    cand_x = np.concatenate([[0.0], xs[side][::-1] if target < 0 else xs[side]])
    cand_g = np.concatenate([[0.0], gs[side][::-1] if target < 0 else gs[side]])
    for a in range(cand_x.size - 1):
        g0, g1 = cand_g[a], cand_g[a + 1]
        if (g0 - target) * (g1 - target) <= 0 and g1 != g0:
            x_at = cand_x[a] + (target - g0) * (cand_x[a + 1] - cand_x[a]) / (g1 - g0)
            return float(-x_at)
    raise MeasureError(f"the free-running drift {drift:+.4f} UI a period is beyond the measured pull "
                       f"({np.min(g):+.4f} to {np.max(g):+.4f} UI): the ring would not lock")


def small_signal_slope(x, g, small_ui=SMALL_UI):
    """The least-squares slope of G through the origin over the points with |x| <= small_ui; at
    least two points on each side of the lock point."""
    x = _array(x, "x", 1)
    g = _array(g, "g", 1)
    if x.size != g.size:
        raise MeasureError(f"{x.size} errors against {g.size} pulls")
    inside = np.abs(x) <= small_ui
    if np.count_nonzero(inside & (x > 0)) < 2 or np.count_nonzero(inside & (x < 0)) < 2:
        raise MeasureError(f"fewer than two points within {small_ui} UI on each side of the lock point")
    xs, gs = x[inside], g[inside]
    slope = float(np.sum(xs * gs) / np.sum(xs * xs))
    if not 0 < slope < 2:
        raise MeasureError(f"the pull's slope at the lock point is {slope:.4f}: not a realignment in (0, 2)")
    return slope


def decay_slope(errors, step, step_tol_ui=None):
    """The slope of the phase-transfer curve at the lock point from one small step's decay: G(x_k)
    = x_k - x_{k+1} against x_k, least squares through the origin over every point (a small step
    stays where the curve is straight). errors: x from the step's edge on (this module's sign);
    step: the step that made them, which x_0 must match within step_tol_ui (default a quarter of
    the step). Every pull must point toward the lock point. Returns the slope and the largest
    miss of x_k against x_0 (1 - slope)^k as a share of the step."""
    x = _array(errors, "decay errors", 3)
    step = _number(step, "the step")
    if step == 0:
        raise MeasureError("the step must not be zero")
    tol = abs(step) / 4 if step_tol_ui is None else step_tol_ui
    if abs(x[0] - step) > tol:
        raise MeasureError(f"the decay starts at {x[0]:+.5f} UI after a step of {step:+.5f} UI: a swapped sign, or "
                           "the step did not land")
    xs, g = pull_points(x)
    if np.any(np.sign(g) * np.sign(xs) < 0):
        i = int(np.argmax(np.sign(g) * np.sign(xs) < 0))
        raise MeasureError(f"the pull {g[i]:+.5f} UI at {xs[i]:+.5f} UI points away from the lock point")
    slope = float(np.sum(xs * g) / np.sum(xs * xs))
    if not 0 < slope < 2:
        raise MeasureError(f"the pull's slope is {slope:.4f}: not a realignment in (0, 2)")
    k = np.arange(x.size)
    miss = float(np.max(np.abs(x - x[0] * (1 - slope) ** k)) / abs(step))
    return slope, miss


def transfer_curve(branches, steps, drift_ui, least_ui=LEAST_UI, merge_ui=MERGE_UI, growth_ui=GROWTH_UI,
                   step_tol_ui=STEP_TOL_UI):
    """The phase-transfer curve from the decays of phase steps on one locked ring.

    branches: error series x (decay_errors), at least one starting above +least_ui and one below
    -least_ui; steps: the phase step that made each (UI, this module's sign: a delayed reference
    +), which its first error must match within step_tol_ui (a ring or reference read with the
    wrong sign gives a mirrored curve that is otherwise a valid one); drift_ui: the free-running
    drift a reference period (f T_ref - N). Every point must
    pull toward the lock point (G of the sign of x) and by at most |x| + growth_ui; a point that
    pushes away from it beyond growth_ui, anywhere, is a swapped sign or a broken run, and raises.

    Returns a dict: "points" [(e, g)] sorted by e (|e| >= least_ui, |e| < 0.5, points of one sign
    within merge_ui averaged; at least two on each side of 0), "kappa" (the slope of G at the lock
    point, small_signal_slope), "lock_ui" (e_s), "raw" (every (x, G) measured), "lock_range_pct"
    (largest pull above and below, as % of the output at N: see lock_range_pct)."""
    if not isinstance(branches, (list, tuple)) or not branches:
        raise MeasureError("no decay given")
    drift = _number(drift_ui, "the free-running drift")
    xs, gs = [], []
    for number, branch in enumerate(branches):
        x, g = pull_points(branch)
        xs.append(x)
        gs.append(g)
    x, g = np.concatenate(xs), np.concatenate(gs)
    starts = [float(_array(b, "decay errors", 2)[0]) for b in branches]
    if not isinstance(steps, (list, tuple)) or len(steps) != len(branches):
        raise MeasureError("one phase step is needed for each decay")
    for start, step in zip(starts, steps):
        if abs(start - _number(step, "a phase step")) > step_tol_ui:
            raise MeasureError(f"a decay starts at {start:+.4f} UI after a step of {step:+.4f} UI: a swapped sign, or "
                               "the step did not land")
    if not any(s >= least_ui for s in starts) or not any(s <= -least_ui for s in starts):
        raise MeasureError("the decays must start on both sides of the lock point, each beyond "
                           f"{least_ui} UI: starts " + " ".join(f"{s:+.4f}" for s in starts))
    # the pull must point toward the lock point (sign), and not overshoot it by more than the bound
    wrong = (np.sign(g) * np.sign(x) < 0) & (np.abs(g) > growth_ui)
    if np.any(wrong):
        i = int(np.argmax(wrong))
        raise MeasureError(f"the pull {g[i]:+.4f} UI at {x[i]:+.4f} UI points away from the lock point: a swapped "
                           "sign, or not a lock")
    if np.any(np.abs(g) > np.abs(x) + SLIP_UI):
        i = int(np.argmax(np.abs(g) - np.abs(x)))
        raise MeasureError(f"the pull {g[i]:+.4f} UI at {x[i]:+.4f} UI is more than the error and {SLIP_UI} UI: a cycle slip")
    kappa = small_signal_slope(x, g)
    e_s = _lock_offset(x, g, drift)
    e, gg = x + e_s, g + drift
    keep = (np.abs(e) >= least_ui) & (np.abs(e) < 0.5)
    e, gg = e[keep], gg[keep]
    # near the zero-drift lock the pull is a small difference of two measured figures: a point
    # within NEAR_UI of 0 whose g has the wrong sign is dropped (counted in "dropped"); beyond, it raises
    near = (np.sign(gg) != np.sign(e)) & (np.abs(e) < NEAR_UI) & (np.abs(gg) <= growth_ui)
    dropped = int(np.count_nonzero(near))
    e, gg = e[~near], gg[~near]
    # an over-pull (the ring pulled past the lock point, |g| > |e|) is measured, but the model's
    # interface holds |g| <= |e| + growth_ui: such points are clamped there, counted in "clamped"
    over = (np.sign(gg) == np.sign(e)) & (np.abs(gg) > np.abs(e) + growth_ui)
    clamped = [(float(a), float(b)) for a, b in zip(e[over], gg[over])]
    gg = np.where(over, np.sign(e) * (np.abs(e) + growth_ui), gg)
    bad = (np.sign(gg) != np.sign(e)) | (np.abs(gg) > np.abs(e) + growth_ui)
    if np.any(bad):
        i = int(np.argmax(bad))
        raise MeasureError(f"the pull {gg[i]:+.4f} UI at {e[i]:+.4f} UI from the zero-drift lock is not of the "
                           f"error's sign or exceeds it by more than {growth_ui} UI")
    points = _merge(e, gg, merge_ui)
    if sum(1 for p in points if p[0] > 0) < 2 or sum(1 for p in points if p[0] < 0) < 2:
        raise MeasureError(f"fewer than two curve points beyond {least_ui} UI on each side of 0")
    curve = {"points": points, "kappa": kappa, "lock_ui": e_s, "drift_ui": drift, "dropped": dropped, "clamped": clamped,
             "raw": sorted(zip(x.tolist(), g.tolist()))}
    return curve


def _merge(e, g, merge_ui):
    order = np.argsort(e)
    e, g = e[order], g[order]
    out, group = [], [0]
    for i in range(1, e.size):
        if e[i] - e[group[0]] < merge_ui and np.sign(e[i]) == np.sign(e[group[0]]):
            group.append(i)
        else:
            out.append((float(np.mean(e[group])), float(np.mean(g[group]))))
            group = [i]
    if e.size:
        out.append((float(np.mean(e[group])), float(np.mean(g[group]))))
    return out


def lock_range_pct(points, n=16):
    """The lock range the curve predicts at N = n: the largest pull on each side, a pull of g UI a
    reference period holding a free-running offset of g / n of the output frequency. Returns
    (above, below) in % (above: the ring's free-running frequency above n f_ref, held by a
    leading ring, e > 0). Within the measured range: the pull may grow beyond its outermost point."""
    pts = check_points(points)
    if not n > 0:
        raise MeasureError(f"n must be positive, not {n!r}")
    above = max(g for e, g in pts if e > 0)
    below = max(-g for e, g in pts if e < 0)
    return 100.0 * above / n, 100.0 * below / n


def check_points(points):
    """The interface's rules for `realign` points: E strictly increasing, |E| < 0.5, at least two
    on each side of 0, g of the sign of e, |g| <= |e| + GROWTH_UI. Returns them as a list of float
    pairs."""
    try:
        pts = [(float(e), float(g)) for e, g in points]
    except (TypeError, ValueError):
        raise MeasureError("realign points must be (e, g) pairs of numbers") from None
    if not all(math.isfinite(e) and math.isfinite(g) for e, g in pts):
        raise MeasureError("a realign point is not finite")
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("realign points must have strictly increasing e")
    if sum(1 for e, _ in pts if e > 0) < 2 or sum(1 for e, _ in pts if e < 0) < 2:
        raise MeasureError("realign needs at least two points on each side of 0")
    for e, g in pts:
        if abs(e) >= 0.5 or e == 0:
            raise MeasureError(f"realign point e = {e} is outside 0 < |e| < 0.5")
        if g * e <= 0 or abs(g) > abs(e) + GROWTH_UI:
            raise MeasureError(f"realign point ({e:+.4f}, {g:+.4f}): g must have e's sign and |g| <= |e| + {GROWTH_UI}")
    return pts


def pull(points, e):
    """g(e) as the loop model interpolates it: linear between the points and through (0, 0), held
    at the outermost value beyond the outermost points."""
    pts = check_points(points)
    e = _number(e, "e")
    es = np.array([p[0] for p in pts] + [0.0])
    gs = np.array([p[1] for p in pts] + [0.0])
    order = np.argsort(es)
    return float(np.interp(e, es[order], gs[order]))


# ---- the whole run's phase map, with the ring's creep -------------------------------------------
#
# A locked ring whose free-running frequency is still settling after its start (its bias and the
# HBTs' self-heating: docs/failures/realign-lock-creep.md) gains a drift d(k) a period that rises
# with time. Where its lock point sits on a flat part of the curve (tt: G/x about 0.2 to 0.25 over
# 0.08 UI about the lock), that rise moves the lock point by d's change over the slope: 0.05 UI
# over the curve run of the rehearsal of 50d886f at tt. Each decay against a settled straight line
# then puts its points on the curve off by what the line misses, each decay differently
# (docs/failures/model-freq-step-creep.md). map_fit reads the whole run as one map instead,
#
#     e_(k+1) = e_k - G(e_k) + c (1 - exp(-(k + 1/2 - first) / tau)) + s_(k+1),
#
# e_k the ring's absolute error against the reference grid at edge k (model sign), G piecewise
# linear in e between knots at the errors the run visited, s the reference phase steps, and the
# creep's size c and time constant tau (reference periods) least squares over every period from
# `first` on (tau from CREEP_TAUS, the best). The map needs no settled decay.

MAP_KNOT_UI = 0.02       # knots of G at the visited errors, grouped within this
CREEP_TAUS = (10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0, 160.0)
MAP_LEAST_ROWS = 8       # periods the fit needs at least


def _hat(e, knots):
    """Piecewise-linear basis at e (extrapolated linearly beyond the outer knots)."""
    e = np.asarray(e, float)
    j = np.clip(np.searchsorted(knots, e) - 1, 0, knots.size - 2)
    w = (e - knots[j]) / (knots[j + 1] - knots[j])
    a = np.zeros((e.size, knots.size))
    a[np.arange(e.size), j] = 1 - w
    a[np.arange(e.size), j + 1] += w
    return a


def _knots(e, knot_ui):
    s = np.sort(np.asarray(e, float))
    groups, current = [], [s[0]]
    for x in s[1:]:
        if x - current[0] < knot_ui:
            current.append(x)
        else:
            groups.append(current)
            current = [x]
    groups.append(current)
    knots = np.array([float(np.mean(g)) for g in groups])
    if knots.size < 3:
        raise MeasureError(f"the run visited fewer than three errors {knot_ui} UI apart: no curve")
    return knots


def creep(k, first, c, tau):
    """The creep's part of the drift for the period from edge k to k + 1."""
    if tau is None or c == 0:
        return np.zeros_like(np.asarray(k, float))
    return c * (1.0 - np.exp(-(np.asarray(k, float) + 0.5 - first) / tau))


def map_fit(phases, steps, first, knot_ui=MAP_KNOT_UI, taus=CREEP_TAUS):
    """The map above fitted to one run's phases (loopfit.cycle_phases, bench sign: an early ring
    reads lower), `steps` {phase index of the first moved edge: step in UI, model sign (a delayed
    reference +)}, from phase index `first` on. Returns {"knots", "pull" (G at the knots),
    "creep_ui" c, "creep_periods" tau, "rms_ui", "max_ui" (the periods' residuals), "rms_no_creep_ui"
    (the same map with c = 0), "e" (the absolute errors), "first"}."""
    p = _array(phases, "phases", MAP_LEAST_ROWS + 2)
    if isinstance(first, bool) or not isinstance(first, int) or not 0 <= first < p.size - MAP_LEAST_ROWS - 1:
        raise MeasureError(f"the fit's first phase {first!r} leaves fewer than {MAP_LEAST_ROWS} periods of {p.size}")
    if not isinstance(steps, dict):
        raise MeasureError("steps must be {phase index: step in UI}")
    step = np.zeros(p.size)
    for index, size in steps.items():
        if isinstance(index, bool) or not isinstance(index, int) or not first < index < p.size:
            raise MeasureError(f"a step at phase {index!r} lies outside the fitted phases {first + 1} .. {p.size - 1}")
        size = _number(size, "a phase step")
        if not 0 < abs(size) < 0.5:
            raise MeasureError(f"a phase step of {size} UI is not within 0 < |s| < 0.5")
        step[index] = size
    if not all(_number(t, "a creep time constant") > 0 for t in taus) or not taus:
        raise MeasureError("the creep's time constants must be positive")
    # every phase within half a cycle of the first fitted one (the lock point), as the decays read
    # theirs against their settled lines (decay_errors): a pull past the lock point (over-pull) is
    # a move of more than half a cycle toward it, not a slip the other way
    e = -unwrapped(p, first)
    k = np.arange(first, p.size - 1)
    # the edge a step moves is read before the ring has answered it: it moves by the step
    for index, size in steps.items():
        if abs(_wrap(e[index] - e[index - 1] - size)) > STEP_TOL_UI:
            raise MeasureError(f"the phase at the step's edge {index} moved {_wrap(e[index] - e[index - 1]):+.4f} UI for a "
                               f"step of {size:+.4f} UI: a swapped sign, or the step did not land")
    move = e[k + 1] - e[k] - step[k + 1]
    knots = _knots(e[k], knot_ui)
    base = -_hat(e[k], knots)
    best = None
    for tau in [None] + [float(t) for t in taus]:
        a = base if tau is None else np.hstack([base, creep(k, first, 1.0, tau)[:, None]])
        sol, *_ = np.linalg.lstsq(a, move, rcond=None)
        r = move - a @ sol
        rms = float(np.sqrt(np.mean(r ** 2)))
        fit = {"tau": tau, "sol": sol, "rms": rms, "max": float(np.max(np.abs(r)))}
        if tau is None:
            plain = fit
        elif best is None or rms < best["rms"]:
            best = fit
    c = float(best["sol"][-1])
    return {"knots": knots, "pull": best["sol"][:-1], "creep_ui": c, "creep_periods": best["tau"],
            "rms_ui": best["rms"], "max_ui": best["max"], "rms_no_creep_ui": plain["rms"], "e": e, "first": first}


def creep_left(fit, at):
    """The creep still to come after edge `at` of a map_fit's run, c exp(-(at - first) / tau) UI a
    period: what a frequency step from a lock at that edge meets on top of the step (the loop
    model's freqstep --creep-ui, with --creep-periods tau)."""
    if isinstance(at, bool) or not isinstance(at, int) or at < fit["first"]:
        raise MeasureError(f"edge {at!r} is before the fit's first phase {fit['first']}")
    tau = fit["creep_periods"]
    return 0.0 if tau is None else float(fit["creep_ui"] * math.exp(-(at - fit["first"]) / tau))


def map_pull(fit, e):
    """G(e) of a map_fit, linear between its knots and beyond them."""
    return float(_hat(np.array([_number(e, "e")]), fit["knots"])[0] @ fit["pull"])


def map_curve(fit, drift_ui, at, least_ui=LEAST_UI, growth_ui=GROWTH_UI, small_ui=SMALL_UI):
    """The map's curve on the loop model's scale at phase index `at` (the lock the frequency steps
    start from): the ring there is pulled by the code table's drift d = drift_ui where its
    fixed point is, g(e) = G(e_z + e) - G(e_L) + d, e_L the fixed point G(e_L) = creep(at) nearest
    the run's phase at `at`, e_z the zero of g (g(0) = 0) on the side d points to. Returns
    {"points" [(e, g)] by the interface's rules (|e| >= least_ui, |e| < 0.5, over-pulls clamped to
    |e| + growth_ui and listed in "clamped"), "kappa" (g's least-squares slope about the lock point
    over the knots within small_ui of it, at least one each side), "lock_ui" (e_L - e_z),
    "creep_left_ui" (the creep still to come after edge `at`: c exp(-(at + 1/2 - first) / tau)),
    "creep_periods"}."""
    d = _number(drift_ui, "the free-running drift")
    knots, pull_at = fit["knots"], np.asarray(fit["pull"], float)
    tau = fit["creep_periods"]
    slope = map_lock_slope(fit, at, small_ui)
    e_lock, g_lock, kappa = slope["e_lock"], slope["g_lock"], slope["kappa"]
    target = g_lock - d
    side = -1.0 if d > 0 else 1.0
    # walk from the lock point the way d points, to where G = G(e_L) - d
    grid = np.concatenate([[e_lock], knots[knots < e_lock][::-1] if side < 0 else knots[knots > e_lock]])
    values = np.array([map_pull(fit, x) for x in grid])
    e_zero = None
    for i in range(grid.size - 1):
        if (values[i] - target) * (values[i + 1] - target) <= 0 and values[i + 1] != values[i]:
            e_zero = float(grid[i] + (target - values[i]) * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i]))
            break
    if e_zero is None:
        raise MeasureError(f"the code table's drift {d:+.4f} UI a period is beyond the map's measured pull")
    x = knots - e_zero
    g = pull_at - g_lock + d
    keep = (np.abs(x) >= least_ui) & (np.abs(x) < 0.5)
    x, g = x[keep], g[keep]
    near = (np.sign(g) != np.sign(x)) & (np.abs(x) < NEAR_UI) & (np.abs(g) <= growth_ui)
    x, g = x[~near], g[~near]
    over = (np.sign(g) == np.sign(x)) & (np.abs(g) > np.abs(x) + growth_ui)
    clamped = [(float(a), float(b)) for a, b in zip(x[over], g[over])]
    g = np.where(over, np.sign(x) * (np.abs(x) + growth_ui), g)
    bad = (np.sign(g) != np.sign(x))
    if np.any(bad):
        i = int(np.argmax(bad))
        raise MeasureError(f"the map's pull {g[i]:+.4f} UI at {x[i]:+.4f} UI from the zero-drift lock is not of the "
                           "error's sign")
    points = _merge(x, g, MERGE_UI)
    check_points(points)
    lock = e_lock - e_zero
    left = creep_left(fit, at)
    return {"points": points, "kappa": kappa, "lock_ui": lock, "clamped": clamped, "creep_left_ui": left,
            "creep_periods": tau, "e_zero": e_zero, "e_lock": e_lock}


def map_lock_slope(fit, at, small_ui=SMALL_UI):
    """The map's slope at the run's own lock point, kappa, with no placement on the model's scale
    (map_curve places the curve; its kappa is this one): e_L the stable fixed point G(e_L) =
    creep(at) nearest the run's phase at phase index `at`, kappa = G's least-squares slope about
    e_L over the knots within small_ui of it (at least one on each side). Returns {"kappa",
    "e_lock", "g_lock" (G(e_L)), "knots_near" (the knots used, less e_L)}. No fixed point, no
    knot on a side, or a slope outside (0, 2) raises."""
    knots, pull_at = fit["knots"], np.asarray(fit["pull"], float)
    first, c, tau = fit["first"], fit["creep_ui"], fit["creep_periods"]
    if isinstance(at, bool) or not isinstance(at, int) or not first <= at < fit["e"].size:
        raise MeasureError(f"the lock's phase index {at!r} is outside the fitted run")
    level = float(creep(at, first, c, tau))
    # the fixed point nearest the run's own phase there: h(e) = level - G(e) changes sign
    h = level - pull_at
    crossings = [knots[i] + h[i] * (knots[i + 1] - knots[i]) / (h[i] - h[i + 1])
                 for i in range(knots.size - 1) if h[i] > 0 >= h[i + 1]]
    if not crossings:
        raise MeasureError("the map has no stable fixed point: no lock")
    here = fit["e"][at]
    e_lock = float(min(crossings, key=lambda x: abs(x - here)))
    g_lock = map_pull(fit, e_lock)
    near_lock = np.abs(knots - e_lock) <= small_ui
    dx, dg = knots[near_lock] - e_lock, pull_at[near_lock] - g_lock
    if np.count_nonzero(dx > 0) < 1 or np.count_nonzero(dx < 0) < 1:
        raise MeasureError(f"no knot of the map within {small_ui} UI on each side of the lock point")
    # kappa = sum(dx dG) / sum(dx^2) over those knots
    kappa = float(np.sum(dx * dg) / np.sum(dx * dx))
    if not 0 < kappa < 2:
        raise MeasureError(f"the map's slope at the lock point is {kappa:.4f}: not a realignment in (0, 2)")
    return {"kappa": kappa, "e_lock": e_lock, "g_lock": g_lock, "knots_near": dx}


def map_freqstep(fit, drift_ui, at, f_ring_hz, f_ref_hz, n, step_pct, periods, with_creep=True):
    """A Python stand-in of the loop model's freqstep on map_curve's points, from the model's own
    fixed point (as the C++ model starts), with the creep left after edge `at` when with_creep:
    E_K for K = 0 .. periods."""
    mc = map_curve(fit, drift_ui, at)
    d0 = f_ring_hz / f_ref_hz - n
    d1 = f_ring_hz / (f_ref_hz * (1 + step_pct / 100.0)) - n
    tau = mc["creep_periods"]
    e_s = lock_point(mc["points"], d0)
    e, out = e_s, []
    for j in range(int(periods) + 1):
        extra = mc["creep_left_ui"] * (1 - math.exp(-(j + 0.5) / tau)) if with_creep and tau else 0.0
        e = e - pull(mc["points"], e) + d1 + extra
        out.append(e - e_s)
    return np.array(out)


# ---- a stand-in of the loop model on the curve ------------------------------------------------

def iterate(points, e0, drift_ui, periods):
    """e_0 .. e_periods of e_{k+1} = e_k - g(e_k) + drift (the ring gaining drift_ui a period)."""
    e = [_number(e0, "e0")]
    d = _number(drift_ui, "drift")
    for _ in range(int(periods)):
        e.append(e[-1] - pull(points, e[-1]) + d)
    return np.array(e)


def lock_point(points, drift_ui, periods=400):
    """The settled error where g(e) = drift (by iterating from 0)."""
    e = iterate(points, 0.0, drift_ui, periods)
    if abs(e[-1] - e[-2]) > 1e-9:
        raise MeasureError(f"no lock at a drift of {drift_ui:+.4f} UI a period")
    return float(e[-1])


def freqstep_standin(points, f_ring_hz, f_ref_hz, n, step_pct, periods=20):
    """The loop model's freqstep scenario on the curve, in Python (a stand-in for tests): the ring
    at f_ring_hz settled at f_ref_hz, then the reference f_ref_hz (1 + step_pct / 100) from the
    next edge on. E_K for K = 0 .. periods against the error at the last edge before the step."""
    d0 = f_ring_hz / f_ref_hz - n
    d1 = f_ring_hz / (f_ref_hz * (1 + step_pct / 100.0)) - n
    e_s = lock_point(points, d0)
    e = iterate(points, e_s - pull(points, e_s) + d1, d1, periods)
    return e - e_s


# ---- the frequency step --------------------------------------------------------------------------

def freqstep_errors(phases, step_at):
    """The transistors' response to a reference frequency step, in the model's sign: E_K =
    -(p_{step_at+K} - p_{step_at-1}) (wrapped), K = 0 .. end, where step_at is the first edge
    whose period has the new length."""
    p = _array(phases, "phases", 3)
    if not 1 <= step_at < p.size - 1:
        raise MeasureError(f"a step at edge {step_at} of {p.size} leaves no edge before it or after it")
    return -_wrap(p[step_at:] - p[step_at - 1])


def settled_shift(errors, last=4):
    e = _array(errors, "errors", last)
    return float(np.mean(e[-last:]))


def freq_error_pct(measured, model, last=4, least_ui=0.005):
    """The largest per-period |measured_K - model_K| as % of the transistors' settled shift (the
    mean of their last `last` E_K). The shift must be at least least_ui."""
    m = _array(measured, "measured errors", last)
    p = _array(model, "model errors", 1)
    if m.size != p.size:
        raise MeasureError(f"{m.size} measured periods against {p.size} of the model")
    shift = settled_shift(m, last)
    if abs(shift) < least_ui:
        raise MeasureError(f"the transistors' settled shift is {shift:+.5f} UI: under {least_ui} UI, no scale")
    diff = np.abs(m - p)
    worst = int(np.argmax(diff))
    return {"pct": float(100.0 * diff[worst] / abs(shift)), "worst": worst, "shift_ui": shift}


def read_model_freqstep(text, periods):
    """The loop model's `freqstep K E_UI` lines for K = 0 .. periods, each once
    (loopfit.read_model_series), and its `freqstep_settled_ui X`. Returns (E array, settled)."""
    settled_ui = None
    for number, line in enumerate(str(text).splitlines(), start=1):
        words = line.split()
        if words and words[0].startswith("freqstep_settled_ui"):
            words = line.replace("=", " ").split()
            if len(words) != 2 or settled_ui is not None:
                raise MeasureError(f"model output line {number}: {line!r} is not one 'freqstep_settled_ui X'")
            try:
                settled_ui = float(words[1])
            except ValueError:
                raise MeasureError(f"model output line {number}: {line!r} is not a number") from None
    values = read_model_series(text, "freqstep", periods)
    if settled_ui is None or not math.isfinite(settled_ui):
        raise MeasureError("the model gave no freqstep_settled_ui")
    return values, settled_ui


# ---- the run's CSV (benches/plot_realign.py reads it) ---------------------------------------------

CSV_HEAD = "branch,k,x_ui,pull_ui,e_ui,g_ui"


def write_csv(path, branches, curve, note):
    """One row a measured point: the branch's name, its index, x, G(x), and e, g on the
    zero-drift scale. The first line is a comment naming the run."""
    lines = [f"# {note}", CSV_HEAD]
    e_s, d = curve["lock_ui"], curve["drift_ui"]
    for name, errors in branches:
        x, g = pull_points(errors)
        for k, (a, b) in enumerate(zip(x, g)):
            lines.append(f"{name},{k},{a:.6f},{b:.6f},{a + e_s:.6f},{b + d:.6f}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def read_csv(path):
    """(note, {branch: [(e, g), ...]}) from write_csv's file; a garbled or empty file raises."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or lines[1].strip() != CSV_HEAD:
        raise MeasureError(f"{path}: not a realign CSV (a '# note' line, the head '{CSV_HEAD}', rows)")
    out = {}
    for number, line in enumerate(lines[2:], start=3):
        words = line.split(",")
        if len(words) != 6:
            raise MeasureError(f"{path} line {number}: {line!r} has not 6 fields")
        try:
            e, g = float(words[4]), float(words[5])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not numbers: {line!r}") from None
        if not (math.isfinite(e) and math.isfinite(g)):
            raise MeasureError(f"{path} line {number}: not finite")
        out.setdefault(words[0], []).append((e, g))
    return lines[0][2:], out
