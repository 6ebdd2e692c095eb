"""Measurements of the injector's charge bench (benches/injx.py): the charge that a current carries
over a window, a pulse's width, a node's dip under its rest level.

Every function raises MeasureError when its input is missing, garbled or does not cover what is
asked; a measurement that cannot be made never returns a number.
"""

import numpy as np

from emilc_meas import MeasureError


def _columns(t, y, what):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError(f"{what}: two equal-length columns of at least two points are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the data hold nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: the time column does not increase")
    return t, y


def _at(t, y, when):
    return float(np.interp(when, t, y))


def charge(t, i, start, stop):
    """The integral of the current i (A) over start..stop (s), in coulombs: trapezoids between the
    samples, with the waveform interpolated at both ends. The window must lie inside the data."""
    t, i = _columns(t, i, "charge")
    if not stop > start:
        raise MeasureError(f"charge: an empty window {start:g} .. {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"charge: the window {start:g} .. {stop:g} s is not inside the data "
                           f"({t[0]:g} .. {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    ys = np.concatenate(([_at(t, i, start)], i[inside], [_at(t, i, stop)]))
    return float(np.sum(np.diff(ts) * (ys[1:] + ys[:-1]) / 2))


def pulse_width(t, v, level, after):
    """The width (s) of the first pulse above level that rises after `after`: from that rising
    crossing to the next falling one, both interpolated."""
    t, v = _columns(t, v, "pulse width")
    above = v > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    rises = [k for k in rises if t[k + 1] > after]
    if not rises:
        raise MeasureError(f"pulse width: no rising crossing of {level:g} after {after:g} s")
    k = rises[0]
    falls = np.nonzero(above[k + 1:-1] & ~above[k + 2:])[0]
    if not falls.size:
        raise MeasureError(f"pulse width: the pulse that rises near {t[k]:g} s does not fall again")
    j = k + 1 + falls[0]

    def cross(a):
        return t[a] + (level - v[a]) * (t[a + 1] - t[a]) / (v[a + 1] - v[a])
    return float(cross(j) - cross(k))


def dip(t, v, rest_at, start, stop):
    """How far v falls under its value at rest_at during start..stop (a positive number for a dip)."""
    t, v = _columns(t, v, "dip")
    if not (t[0] <= rest_at <= t[-1]) or start < t[0] or stop > t[-1] or not stop > start:
        raise MeasureError(f"dip: the times {rest_at:g}, {start:g} .. {stop:g} s are not inside the data")
    inside = (t >= start) & (t <= stop)
    low = min(float(np.min(v[inside])) if inside.any() else np.inf, _at(t, v, start), _at(t, v, stop))
    return _at(t, v, rest_at) - low


def mean(t, y, start, stop):
    """The mean of y over start..stop (its charge-style integral over the window's length)."""
    return charge(t, y, start, stop) / (stop - start)
