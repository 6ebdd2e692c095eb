"""Free-running code kick: the phase a free-running ring gains or loses while its fine code steps,
beyond what an ideal instantaneous step to the new settled frequency would give.

Given the ring's rising crossings (one a ring period) and the time of a code step, each side's
settled phase is a straight line through the crossings of a window (crossing k at phase k, ring
UI): before the step, a window that ends just before it; after it, a window that starts once the
step's transient has ended. Both lines are extrapolated to the step time: an ideal step keeps the
phase continuous there and changes only its slope, so

    excess_ui = phase_after(t_step) - phase_before(t_step)

is the phase the step's transient gained (> 0, the ring ahead) or lost (< 0), in ring UI. As a
kick of the loop model (model/README.md, Tracking) it carries the sign of the step's own
direction: K = excess_ui * s, s = sign(f_after - f_before) (a faster ring leads), so K > 0 moves
the ring further the way the step moves it and K < 0 first the wrong way.

Every function raises MeasureError on missing, garbled or too short input; none returns a number
that was not measured.
"""

import math

import numpy as np

from emilc_meas import MeasureError

LEAST_CROSSINGS = 3         # crossings a window needs for a line
# a relative frequency step below this has no direction of its own: the code's direction is used
NO_STEP_REL = 1e-5


def _times(values, name):
    try:
        t = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a list of numbers") from None
    if t.ndim != 1:
        raise MeasureError(f"{name}: needs a flat list, has shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{name}: holds nan or inf")
    return t


def phase_line(crossings, start, end, t_ref, max_residual_ui):
    """The straight phase line through the crossings inside [start, end]: (phase at t_ref in ring
    UI, counting crossing i of the list as phase i; frequency in Hz; largest residual in UI).
    Raises where the window holds fewer than LEAST_CROSSINGS crossings or a crossing lies more
    than max_residual_ui off the line (a missing or extra crossing, a phase still moving)."""
    t = _times(crossings, "crossings")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("crossings must be at least two increasing times")
    if not (math.isfinite(start) and math.isfinite(end) and end > start):
        raise MeasureError(f"window [{start!r}, {end!r}] is not an interval")
    inside = np.nonzero((t >= start) & (t <= end))[0]
    if inside.size < LEAST_CROSSINGS:
        raise MeasureError(f"window {start:.4g} .. {end:.4g} s holds {inside.size} crossings, "
                           f"at least {LEAST_CROSSINGS} needed")
    x = t[inside] - t_ref
    k = inside.astype(float)
    slope, offset = np.polyfit(x, k, 1)
    if not slope > 0:
        raise MeasureError("the phase does not advance in the window")
    residual = float(np.max(np.abs(k - (offset + slope * x))))
    if residual > max_residual_ui:
        raise MeasureError(f"window {start:.4g} .. {end:.4g} s: a crossing lies {residual:.4f} UI off the "
                           f"phase line (at most {max_residual_ui} UI): not settled or a crossing missing")
    return float(offset), float(slope), residual


def step_excess(crossings, t_step, before, after, max_residual_ui=0.005):
    """One step's phase excess. before = (start, end) and after = (start, end): the windows,
    in seconds from t_step (before's both negative, after's both positive). Returns
    {excess_ui, f_before_hz, f_after_hz, residual_ui}."""
    if not math.isfinite(t_step):
        raise MeasureError("the step time is not a number")
    (b0, b1), (a0, a1) = before, after
    if not (b0 < b1 <= 0 <= a0 < a1):
        raise MeasureError(f"windows {before} and {after} must lie before and after the step")
    p0, f0, r0 = phase_line(crossings, t_step + b0, t_step + b1, t_step, max_residual_ui)
    p1, f1, r1 = phase_line(crossings, t_step + a0, t_step + a1, t_step, max_residual_ui)
    return {"excess_ui": p1 - p0, "f_before_hz": f0, "f_after_hz": f1, "residual_ui": max(r0, r1)}


def signed_kick(excess_ui, f_before, f_after, direction):
    """The excess as the loop model's signed kick: times sign(f_after - f_before), or times the
    code's own direction (+1 up, -1 down) where the frequencies differ by less than NO_STEP_REL."""
    values = [float(v) for v in (excess_ui, f_before, f_after)]
    if not all(math.isfinite(v) for v in values) or not (values[1] > 0 and values[2] > 0):
        raise MeasureError("a step's excess or frequencies are not finite positive numbers")
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction!r}")
    excess, f0, f1 = values
    if abs(f1 - f0) < NO_STEP_REL * f0:
        return excess * direction
    return excess * (1.0 if f1 > f0 else -1.0)


def move_at(crossings, t_step, before, at_s, max_residual_ui=0.005):
    """The phase the ring has gained (> 0) or lost (< 0) by t_step + at_s beyond the line of its
    settled phase before the step (the before window's line, as step_excess draws it, continued
    at the old frequency), in ring UI; the phase at that time from the crossings by linear
    interpolation of their count. Returns {move_ui, f_before_hz}. The bench takes out the ideal
    step's own part, (f_after - f_before) at_s, and the control's move, to read the excess at that
    time (the injected ring's first reference edge after a step reads the same: meas/kick.py)."""
    if not math.isfinite(t_step):
        raise MeasureError("the step time is not a number")
    b0, b1 = before
    if not b0 < b1 <= 0:
        raise MeasureError(f"window {before} must lie before the step")
    try:
        at = float(at_s)
    except (TypeError, ValueError):
        raise MeasureError(f"the time after the step must be a number, not {at_s!r}") from None
    if not (math.isfinite(at) and at > 0):
        raise MeasureError(f"the time after the step must be positive, not {at_s!r}")
    t = _times(crossings, "crossings")
    p0, f0, _ = phase_line(t, t_step + b0, t_step + b1, t_step, max_residual_ui)
    when = t_step + at
    if not t[0] < when < t[-1]:
        raise MeasureError(f"no crossings on both sides of {when:.4g} s")
    phase = float(np.interp(when, t, np.arange(t.size, dtype=float)))
    return {"move_ui": phase - (p0 + f0 * at), "f_before_hz": f0}
