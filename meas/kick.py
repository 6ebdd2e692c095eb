"""Code-kick measurement: how far the injected ring's phase overshoots, or first moves the wrong
way, when its fine code steps.

An injection-locked ring whose free-running frequency steps (a fine-code step) moves its phase
against the reference from one settled value to another within a few reference periods. A DAC
whose bits do not switch together passes through codes far from both ends for a while and kicks
the phase beyond the new settled value, or first the other way. Given the ring's phase at each
reference edge (loopfit.cycle_phases) and the periods at which the code steps, this module gives
each step's settled shift and its kick:

    p0 = the settled phase before the step, p1 = the settled phase before the next step (or the
    end), shift = p1 - p0; over the periods from the step up to the window that gives p1,
    overshoot = the largest move beyond p1 (away from p0), wrong way = the largest move from p0
    away from p1; kick = max(overshoot, wrong way, 0).

The same runs give the DAC's own kick, the phase step K s that the loop model adds at a code
step (model/README.md, Tracking; the free-running ring's excess of meas/freekick.py is the same
quantity): between two injections the locked ring runs free, and the phase read at a reference
edge is the one just before that edge's injection acts, so the first edge after a step made a
time span after the previous edge (whose injection had already acted on the settled ring) reads

    e_first - e_before = (f_after - f_before) span + K s        (model sign: e = -p, ring leads > 0)

span the time from the step (its bits' edge middle) to that edge. The ideal step's own part,
(f_after - f_before) span, is the model's response to the same step at that edge (no injection
has acted yet on the new code: the curve enters only from the next edge on); what is left is the
DAC's kick (dac_kick). The other way round, the row's figure for a given kick is the model's
response to it (model_step_kick: the curve's map from the settled lock, the kick in the first
period, then the new code's drift), read as step_kicks reads the transistors.

Every function raises MeasureError on missing, garbled or too short input; it never returns a
number that was not measured.
"""

import math

import numpy as np

from emilc_meas import MeasureError, wrap
import freekick
import realign

# a settled shift smaller than this (UI) has no direction: every move from p0 counts as a kick
NO_DIRECTION_UI = 1e-4


def _phases(values):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError("phases: not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"phases: needs a flat list of at least two numbers, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError("phases: holds nan or inf")
    return array


def unwrap_ui(phases):
    """Phases in UI made continuous: each period's move taken as the wrapped difference (a ring
    locked to its reference moves by far less than half a UI a period). A phase read once a
    period cannot tell a move of more than half a UI from the smaller one the other way: such a
    move (a slip) is read as that smaller one, and a kick that large is read smaller than it is."""
    p = _phases(phases)
    return p[0] + np.concatenate([[0.0], np.cumsum(wrap(np.diff(p)))])


def index_after(ref_edges, times):
    """For each time, the index of the first reference edge after it (the first edge whose phase
    the event can move). Raises where a time has no edge after it or the edges do not increase."""
    refs = _phases(ref_edges)
    if np.any(np.diff(refs) <= 0):
        raise MeasureError("reference edges must increase")
    try:
        t = np.asarray(times, float)
    except (TypeError, ValueError):
        raise MeasureError("step times: not a list of numbers") from None
    if t.ndim != 1 or t.size < 1 or not np.all(np.isfinite(t)):
        raise MeasureError("step times: needs a flat list of at least one finite number")
    index = np.searchsorted(refs, t, side="right")
    if np.any(index >= refs.size):
        raise MeasureError("a step comes after the last reference edge")
    return [int(i) for i in index]


def step_kicks(phases, steps, window=3, settle_ui=0.01):
    """Each step's settled shift and kick.

    phases: the ring's phase (UI) at each reference edge, in order. steps: for each code step,
    the index of the first phase it can move (increasing). The settled phase before step j is the
    mean of the `window` phases just before steps[j]; after it, the mean of the `window` phases
    just before steps[j+1] (or the last `window` phases). Within each such window the phase must
    move by at most settle_ui from one period to the next (locked and settled), else
    MeasureError. The kick is sought over the phases from steps[j] up to the window that gives
    the settled phase after it.

    Returns a list of {index, shift_ui, overshoot_ui, wrong_way_ui, kick_ui}, one a step."""
    u = unwrap_ui(phases)
    if window < 2:
        raise MeasureError("a settled phase needs a window of at least two periods")
    if not isinstance(settle_ui, (int, float)) or not settle_ui > 0 or not math.isfinite(settle_ui):
        raise MeasureError(f"settle_ui must be a positive number, not {settle_ui!r}")
    try:
        idx = [int(s) for s in steps]
    except (TypeError, ValueError):
        raise MeasureError("steps: not a list of period indices") from None
    if not idx:
        raise MeasureError("no step to measure")
    if any(float(s) != i for s, i in zip(steps, idx)):
        raise MeasureError("steps: period indices must be whole numbers")
    ends = idx[1:] + [u.size]
    if idx[0] < window:
        raise MeasureError(f"the first step at period {idx[0]} leaves fewer than {window} periods before it")
    for start, end in zip(idx, ends):
        if end - start < window + 1:
            raise MeasureError(f"the step at period {start} is held for {end - start} periods; "
                               f"at least {window + 1} are needed")

    def settled(end, name):
        part = u[end - window:end]
        moves = float(np.max(np.abs(np.diff(part))))
        if moves > settle_ui:
            raise MeasureError(f"not settled {name}: the phase moved {moves:.4f} UI from one period to the next "
                               f"(at most {settle_ui} UI)")
        return float(np.mean(part))

    results = []
    before = settled(idx[0], f"before the step at period {idx[0]}")
    for start, end in zip(idx, ends):
        after = settled(end, f"after the step at period {start}")
        shift = after - before
        span = u[start:end - window] - before
        if abs(shift) < NO_DIRECTION_UI:
            over = wrong = float(np.max(np.abs(span)))
        else:
            d = math.copysign(1.0, shift) * span
            over = float(np.max(d) - abs(shift))
            wrong = float(np.max(-d))
        results.append({"index": start, "shift_ui": shift, "overshoot_ui": over, "wrong_way_ui": wrong,
                        "kick_ui": max(over, wrong, 0.0)})
        before = after
    return results


def code_kick_ui(kicks):
    """The largest kick of a list of step_kicks results (one list or several)."""
    values = [k["kick_ui"] for k in kicks]
    if not values:
        raise MeasureError("no step measured")
    if not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise MeasureError("a kick is not a finite number")
    return max(values)


def carry_bits(code_from, code_to, bits=7):
    """How many bits of a `bits`-bit code change between two codes (1 for a step that moves one
    bit, 7 for 63 <-> 64 on 7 bits). Raises on codes that are not whole numbers in 0..2^bits - 1
    or on two equal codes (no step)."""
    codes = []
    for code in (code_from, code_to):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"a code must be a whole number, not {code!r}")
        if not 0 <= int(code) < (1 << bits):
            raise MeasureError(f"code {code} is outside 0..{(1 << bits) - 1}")
        codes.append(int(code))
    if codes[0] == codes[1]:
        raise MeasureError(f"no step: both codes are {codes[0]}")
    return bin(codes[0] ^ codes[1]).count("1")


def signed_kick_ui(item):
    """A step_kicks result's kick as a signed phase (UI, the sign convention of shift_ui): the
    overshoot carries the shift's sign, a wrong-way move the opposite sign; whichever of the two
    is the kick (the larger); 0.0 where the step has none. A step with no direction (|shift| under
    NO_DIRECTION_UI) keeps no sign of its move: it gives +kick_ui."""
    try:
        shift, over, wrong, kick = (float(item[k]) for k in ("shift_ui", "overshoot_ui", "wrong_way_ui", "kick_ui"))
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"not a step_kicks result: {item!r}") from None
    if not all(math.isfinite(v) for v in (shift, over, wrong, kick)):
        raise MeasureError("a step's figures are not finite")
    if kick <= 0.0:
        return 0.0
    if abs(shift) < NO_DIRECTION_UI:
        return kick
    sign = math.copysign(1.0, shift)
    return sign * kick if over >= wrong else -sign * kick


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def dac_kick(phases, index, f_before, f_after, span_s, direction, window=3):
    """The DAC's own kick of one step on the injected ring, from the first phase after it.

    phases: the ring's phase at each reference edge (UI, loopfit.cycle_phases' sign: an early
    ring reads lower); index: the first phase the step can move; f_before, f_after: the
    free-running frequencies (Hz) of the codes before and after the step; span_s: from the step
    to that edge (s); direction: the code's direction (+1 up, -1 down). The settled phase before
    is the mean of the `window` phases before index. Returns {excess_ui (model sign: the first
    error's move less the ideal step's), ideal_ui ((f_after - f_before) span, model sign),
    moved_ui (the first error's move, model sign), signed_kick_ui (excess times the step's
    direction, meas/freekick.py signed_kick: the loop model's K)}."""
    u = unwrap_ui(phases)
    try:
        i = int(index)
    except (TypeError, ValueError):
        raise MeasureError(f"the step's index must be a whole number, not {index!r}") from None
    if i != index or not max(window, 3) <= i < u.size:
        raise MeasureError(f"the step at phase {index!r} leaves fewer than {window} phases before it or none after")
    f0, f1 = _finite(f_before, "f_before"), _finite(f_after, "f_after")
    span = _finite(span_s, "span")
    if not (f0 > 0 and f1 > 0 and span > 0):
        raise MeasureError("the frequencies and the span must be positive")
    if span * max(f0, f1) > 64:
        raise MeasureError(f"a span of {span:.4g} s is more than a reference period's cycles")
    m1, m2 = float(u[i - 2] - u[i - 3]), float(u[i - 1] - u[i - 2])
    ratio = min(max(m2 / m1, -1.0), 1.0) if m1 != 0.0 else 0.0
    before = float(u[i - 1]) + ratio * m2
    moved = -(float(u[i]) - before)
    ideal = (f1 - f0) * span
    excess = moved - ideal
    return {"excess_ui": excess, "ideal_ui": ideal, "moved_ui": moved,
            "signed_kick_ui": freekick.signed_kick(excess, f0, f1, direction)}


def model_step_kick(points, d_before, d_after, ideal_ui, signed_kick, direction_sign, periods=16, window=3):
    """The row's figure that the loop model gives for a code step with a kick: the curve's map
    (meas/realign.py pull: linear between the points and through (0, 0), held beyond them) from
    the lock at a drift of d_before UI a period, the first period gaining ideal_ui (the ideal
    step's part up to the first edge after it) plus the kick K s (signed_kick times
    direction_sign, the sign of f_after - f_before), then d_after a period; read as step_kicks
    reads the transistors (window phases before, `periods` after). Returns (step_kicks' result,
    the model's errors e_1 .. e_periods)."""
    d0, d1 = _finite(d_before, "d_before"), _finite(d_after, "d_after")
    ideal, kick = _finite(ideal_ui, "ideal_ui"), _finite(signed_kick, "signed_kick")
    if direction_sign not in (1, -1):
        raise MeasureError(f"direction_sign must be +1 or -1, not {direction_sign!r}")
    if int(periods) < window + 1:
        raise MeasureError(f"at least {window + 1} periods after the step are needed")
    e_s = realign.lock_point(points, d0)
    first = e_s + ideal + kick * direction_sign
    e = realign.iterate(points, first, d1, int(periods) - 1)
    p = -np.concatenate([[e_s] * window, e])
    (result,) = step_kicks(p, [window], window=window, settle_ui=1.0)
    return result, e
