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

Every function raises MeasureError on missing, garbled or too short input; it never returns a
number that was not measured.
"""

import math

import numpy as np

from emilc_meas import MeasureError, wrap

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
