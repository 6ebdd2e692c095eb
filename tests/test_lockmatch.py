"""Known-answer, order and garbled-input tests of the lockrange and match measurements
(meas/lockmatch.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import emilc_meas as m  # noqa: E402
import lockmatch as lm  # noqa: E402

CASES = ROOT / "tests" / "cases"


def curve(code, f0=2.9e9, step=5e6, bend=2e4):
    """A rising fine curve with some curvature (Hz)."""
    return f0 + step * code - bend * code * code / 2


def run_search(f, target, start=None, slope=None, limit=20):
    points = {}
    for _ in range(limit):
        code = lm.fine_next(points, target, slope=slope, start=start)
        if code is None:
            return points, lm.fine_best(points, target)
        assert code not in points
        points[code] = f(code)
    raise AssertionError("the search did not end")


# ---- band search ------------------------------------------------------------------------------

BANDS = {b: 2.0e9 + 0.17e9 * b for b in range(8)}   # band 7 = 3.19 GHz, band 6 = 3.02 GHz


def sar(table, target):
    tried = {}
    while (band := lm.band_next(tried, target)) is not None:
        tried[band] = table[band]
    return lm.band_result(tried, target), tried


def test_band_search_known_answer():
    band, tried = sar(BANDS, 3.2e9)
    assert band == 7 and sorted(tried) == [4, 6, 7]
    band, tried = sar(BANDS, 3.1e9)
    assert band == 6 and sorted(tried) == [4, 6, 7]
    # bands 2 (2.34) and 3 (2.51): the search leaves 2, the highest at or below, and has measured
    # 3 on the way; 3 lies nearer the target (0.01 against 0.16 GHz), so the logic takes 3
    band, tried = sar(BANDS, 2.5e9)
    assert band == 3 and sorted(tried) == [2, 3, 4]


@pytest.mark.parametrize("target,expected", [(2.40e9, 2), (2.46e9, 3), (2.425e9, 2)])
def test_band_search_takes_the_nearer_of_b_and_b_plus_1(target, expected):
    # bands 2 (2.34) and 3 (2.51 GHz): nearer 2, nearer 3, and a tie (0.085 each way), which keeps 2
    table = {b: 2.0e9 + 0.17e9 * b for b in range(8)}
    assert sar(table, target)[0] == expected


def test_band_search_b_plus_1_only_when_measured():
    # every band at or below the target: band 7, never 8
    assert sar(BANDS, 3.5e9)[0] == 7
    # every band above it: band 0, unmeasured, and band 1 measured is not taken
    band, tried = sar(BANDS, 1.9e9)
    assert band == 0 and 0 not in tried and 1 in tried


def test_band_search_ends():
    assert sar(BANDS, 1.0e9)[0] == 0           # every band above the target
    assert sar(BANDS, 9.0e9)[0] == 7           # every band below it
    assert sar(BANDS, BANDS[5])[0] == 5        # at the target counts as at or below


def test_band_search_reversed_table_differs():
    reversed_table = {b: BANDS[7 - b] for b in range(8)}
    assert sar(reversed_table, 3.1e9)[0] != sar(BANDS, 3.1e9)[0]


def test_band_search_bad_input():
    with pytest.raises(m.MeasureError):
        lm.band_result({4: 3e9}, 3.2e9)        # not finished
    with pytest.raises(m.MeasureError):
        lm.band_next({4: float("nan")}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.band_next({4: "fast"}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.band_next({"4": 3e9}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.band_next({}, -1.0)


# ---- fine search ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", [3.0e9, 3.2e9, 3.3e9, 2.95e9])
def test_fine_search_finds_nearest(target):
    points, best = run_search(curve, target)
    every = {c: curve(c) for c in range(128)}
    assert best == min(every, key=lambda c: abs(every[c] - target))
    assert len(points) <= 6


def test_fine_search_from_a_start_with_slope_hint():
    shifted = lambda c: curve(c) * 0.985     # the curve at another temperature  # noqa: E731
    points, best = run_search(shifted, 3.2e9, start=60, slope=4.5e6)
    every = {c: shifted(c) for c in range(128)}
    assert best == min(every, key=lambda c: abs(every[c] - 3.2e9))
    assert len(points) <= 4


def test_fine_search_saturates_at_the_ends():
    points, best = run_search(curve, 9e9)
    assert best == 127 and 127 in points
    points, best = run_search(curve, 1e9)
    assert best == 0 and 0 in points


# ---- band and fine search together (code_search) ----------------------------------------------

def code_table(band, fine):
    """A rising table of (band, fine) -> Hz: bands 170 MHz apart, 3 MHz a fine code."""
    return 2.0e9 + 0.17e9 * band + 3e6 * fine


class Counted:
    def __init__(self, table=code_table):
        self.table, self.calls = table, []

    def __call__(self, band, fine):
        self.calls.append((band, fine))
        return self.table(band, fine)


def test_code_search_known_answer():
    measure = Counted()
    band, fine, bands, fines, ended = lm.code_search(measure, 3.2e9, slope=6.4e6, max_fine=6)
    # at fine 64 band 5 runs at 3.042 GHz, band 6 at 3.212: the search leaves band 5 and takes 6,
    # nearer the target (the logic's rule); in band 6 fine 60 runs at 3.200 GHz
    assert (band, fine, ended) == (6, 60, True)
    assert sorted(bands) == [4, 5, 6] and all(f == 64 for b, f in measure.calls[:3])
    assert fines[64] == bands[6] and (6, 64) not in measure.calls[3:]     # the band search's run is reused
    assert set(fines) == {f for b, f in measure.calls if b == 6 and f != 64} | {64}
    assert len(measure.calls) == len(set(measure.calls))


def test_code_search_target_outside_every_band():
    band, fine, bands, fines, ended = lm.code_search(Counted(), 1.0e9, slope=6.4e6, max_fine=8)
    assert (band, fine, ended) == (0, 0, True) and 0 not in bands    # band 0 is never measured
    assert min(fines) == 0 and 64 in fines
    band, fine, bands, fines, ended = lm.code_search(Counted(), 9.0e9, slope=6.4e6, max_fine=8)
    assert (band, fine, ended) == (7, 127, True)


def test_code_search_count_limit_and_band_measure():
    measure, coarse = Counted(), Counted()
    band, fine, bands, fines, ended = lm.code_search(measure, 3.2e9, slope=6.4e6, max_fine=1, band_measure=coarse)
    assert band == 6 and not ended and len(measure.calls) == 1          # one fine run, then the limit
    assert sorted(b for b, f in coarse.calls) == [4, 5, 6] and fine in fines and len(fines) == 2


def test_code_search_bad_input():
    with pytest.raises(m.MeasureError):
        lm.code_search(Counted(), 3.2e9, max_fine=0)
    with pytest.raises(m.MeasureError):
        lm.code_search(lambda b, f: float("nan"), 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.code_search(Counted(lambda b, f: 4e9 - 3e6 * f), 3.2e9, max_fine=8)   # falling fine curve


def test_fine_next_steps():
    assert lm.fine_next({}, 3.2e9) == 64
    assert lm.fine_next({}, 3.2e9, start=10) == 10
    # between 10 (3.0 GHz) and 30 (3.4 GHz): 3.2 GHz is half way
    assert lm.fine_next({10: 3.0e9, 30: 3.4e9}, 3.2e9) == 20
    # a quarter of the way, in both orders of the inputs
    assert lm.fine_next({30: 3.4e9, 10: 3.0e9}, 3.1e9) == 15
    assert lm.fine_next({10: 3.0e9, 11: 3.02e9}, 3.01e9) is None
    # one side only: extrapolated with the two nearest, or the hint, or to the end
    assert lm.fine_next({10: 3.0e9, 20: 3.1e9}, 3.2e9) == 30
    assert lm.fine_next({10: 3.0e9}, 3.2e9, slope=2e7) == 20
    assert lm.fine_next({10: 3.0e9}, 3.2e9) == 127
    assert lm.fine_next({10: 3.4e9}, 3.2e9) == 0
    assert lm.fine_next({10: 3.4e9, 20: 3.5e9}, 3.2e9) == 0
    assert lm.fine_next({30: 3.4e9, 40: 3.5e9}, 3.2e9) == 10


def test_fine_best_picks_nearest_either_side():
    assert lm.fine_best({10: 3.19e9, 11: 3.205e9}, 3.2e9) == 11
    assert lm.fine_best({10: 3.195e9, 11: 3.21e9}, 3.2e9) == 10
    assert lm.fine_best({11: 3.21e9, 10: 3.195e9}, 3.2e9) == 10


def test_fine_search_bad_input():
    with pytest.raises(m.MeasureError):
        lm.fine_next({10: 3.1e9, 20: 3.0e9}, 3.2e9)          # falling curve
    with pytest.raises(m.MeasureError):
        lm.fine_next({10: math.inf}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.fine_next({200: 3.1e9}, 3.2e9)                      # outside the codes
    with pytest.raises(m.MeasureError):
        lm.fine_next({10.5: 3.1e9}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.fine_next([3.1e9], 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.fine_best({}, 3.2e9)


def test_local_slope():
    table = {0: 3.0e9, 10: 3.1e9, 20: 3.3e9}
    assert lm.local_slope(table, 2) == pytest.approx(1e7)
    assert lm.local_slope(table, 18) == pytest.approx(2e7)
    with pytest.raises(m.MeasureError):
        lm.local_slope({0: 3e9}, 0)
    with pytest.raises(m.MeasureError):
        lm.local_slope({0: 3e9, 10: 2.9e9}, 0)


# ---- trim and residual ------------------------------------------------------------------------

def test_tracked_code():
    assert lm.tracked_code(60, 5) == (65, False)
    assert lm.tracked_code(60, -5) == (55, False)
    assert lm.tracked_code(125, 5) == (127, True)
    assert lm.tracked_code(2, -5) == (0, True)
    with pytest.raises(m.MeasureError):
        lm.tracked_code(60.0, 5)
    with pytest.raises(m.MeasureError):
        lm.tracked_code(130, 0)


def test_residual_known_answer_and_order():
    worst, label, each = lm.residual({0: (3.2e9, 3.2064e9), 105: (3.2e9, 3.1968e9)})
    assert label == 0 and worst == pytest.approx(0.2)
    assert each[105] == pytest.approx(0.1)
    worst, label, _ = lm.residual({0: (3.2e9, 3.1968e9), 105: (3.2e9, 3.2064e9)})
    assert label == 105 and worst == pytest.approx(0.2)
    # the main ring's frequency is the reference: not the mean, not the replica's
    worst, _, _ = lm.residual({27: (3.0e9, 3.3e9)})
    assert worst == pytest.approx(10.0)


def test_residual_bad_input():
    for bad in ({}, {0: (3.2e9,)}, {0: (3.2e9, float("nan"))}, {0: (0.0, 3.2e9)}, {0: "3.2e9"}, [(3.2e9, 3.2e9)]):
        with pytest.raises(m.MeasureError):
            lm.residual(bad)


# ---- lock judgement ---------------------------------------------------------------------------

def edges_locked(n=16, periods=10, t_ref=5e-9, phase_ui=0.3, drift_ui=0.0, slip_at=None):
    """Reference edges and ring edges: n ring cycles a period at a phase (UI) that drifts by
    drift_ui a period; slip_at puts one ring edge more into that period."""
    refs = np.arange(periods + 1) * t_ref + 1e-9
    ring = []
    for i, r in enumerate(refs[:-1]):
        ph = phase_ui + drift_ui * i
        ring += list(r + (np.arange(n) + ph) * t_ref / n)
        if i == slip_at:
            ring.append(r + (n - 0.2 + ph) * t_ref / n - t_ref / (4 * n))
    return refs, np.sort(np.array(ring))


def test_judge_lock_known_answers():
    refs, ring = edges_locked()
    fig = lm.judge_lock(refs, ring, 16)
    assert fig["locked"] and fig["counts"] == [16] * 4 and fig["max_step_ui"] < 1e-9
    refs, ring = edges_locked(drift_ui=0.005)
    fig = lm.judge_lock(refs, ring, 16)
    assert fig["locked"] and fig["max_step_ui"] == pytest.approx(0.005, abs=1e-6)
    refs, ring = edges_locked(drift_ui=0.02)
    assert not lm.judge_lock(refs, ring, 16)["locked"]
    refs, ring = edges_locked(slip_at=8)
    fig = lm.judge_lock(refs, ring, 16)
    assert not fig["locked"] and 17 in fig["counts"]
    refs, ring = edges_locked(slip_at=2)      # a slip before the judged periods does not count
    assert lm.judge_lock(refs, ring, 16)["locked"]
    refs, ring = edges_locked(n=15)
    assert not lm.judge_lock(refs, ring, 16)["locked"]


def test_judge_lock_bad_input():
    refs, ring = edges_locked(periods=3)
    with pytest.raises(m.MeasureError):
        lm.judge_lock(refs, ring, 16, judged=4)
    with pytest.raises(m.MeasureError):
        lm.judge_lock(refs[:1], ring, 16)
    with pytest.raises(m.MeasureError):
        lm.judge_lock(refs, ring, 16, judged=1)


# ---- bisection and the range figures ----------------------------------------------------------

def bisect(edge, high=3.2, steps=5):
    results = {}
    while (x := lm.bisect_next(results, high, steps)) is not None:
        results[x] = x <= edge
    return results


def test_bisection_known_answers():
    res = bisect(1.23)
    assert sorted(res) == pytest.approx([0.8, 1.2, 1.3, 1.4, 1.6])
    assert lm.bisect_edge(res, 3.2, 5) == pytest.approx((1.2, 1.3))
    assert lm.bisect_edge(bisect(0.05), 3.2, 5) == pytest.approx((0.0, 0.1))
    assert lm.bisect_edge(bisect(5.0), 3.2, 5) == pytest.approx((3.1, 3.2))


def test_range_figures_pick_the_smaller_side_in_both_orders():
    fig = lm.range_figures(bisect(1.23), bisect(0.77), 3.2, 5)
    assert fig["range_pct"] == pytest.approx(0.7) and fig["up_pct"] == pytest.approx(1.2)
    assert fig["down_unlocked_pct"] == pytest.approx(0.8) and fig["resolution_pct"] == pytest.approx(0.1)
    fig = lm.range_figures(bisect(0.77), bisect(1.23), 3.2, 5)
    assert fig["range_pct"] == pytest.approx(0.7) and fig["down_pct"] == pytest.approx(1.2)


def test_bisection_bad_input():
    with pytest.raises(m.MeasureError):
        lm.bisect_edge({1.6: True}, 3.2, 5)                      # not finished
    with pytest.raises(m.MeasureError):
        lm.bisect_next({1.6: "yes"}, 3.2, 5)
    with pytest.raises(m.MeasureError):
        lm.bisect_next({float("nan"): True}, 3.2, 5)
    with pytest.raises(m.MeasureError):
        lm.bisect_next({}, 0.0, 5)
    with pytest.raises(m.MeasureError):
        lm.bisect_next({}, 3.2, 0)


# ---- reference waveform -----------------------------------------------------------------------

def test_stepped_periods():
    assert lm.stepped_periods(5.0, 6.0, 2, 3, 2) == pytest.approx([5, 5, 5.25, 5.5, 5.75, 6, 6])
    assert lm.stepped_periods(6.0, 5.0, 1, 1, 1) == pytest.approx([6, 5.5, 5])
    with pytest.raises(m.MeasureError):
        lm.stepped_periods(5.0, 6.0, 2, 3, 0)
    with pytest.raises(m.MeasureError):
        lm.stepped_periods(5.0, -6.0, 2, 3, 1)


def test_clock_pwl_edges_and_duty():
    periods = [5e-9, 5e-9, 4.9e-9, 4.9e-9]
    points = lm.clock_pwl(1e-9, periods, 1.2, 50e-12)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert np.all(np.diff(t) > 0)
    grid = np.arange(0, t[-1], 1e-12)
    wave = np.interp(grid, t, v)
    rises = m.crossings(grid, wave, 0.6, "rise")
    falls = m.crossings(grid, wave, 0.6, "fall")
    assert rises == pytest.approx(1e-9 + 25e-12 + np.concatenate(([0], np.cumsum(periods[:-1]))), abs=1e-13)
    assert falls - rises == pytest.approx(np.array(periods) / 2, abs=1e-13)
    assert v.max() == pytest.approx(1.2)


def test_clock_pwl_bad_input():
    with pytest.raises(m.MeasureError):
        lm.clock_pwl(1e-9, [], 1.2)
    with pytest.raises(m.MeasureError):
        lm.clock_pwl(1e-9, [80e-12], 1.2, 50e-12)
    with pytest.raises(m.MeasureError):
        lm.clock_pwl(-1e-9, [5e-9], 1.2)
    with pytest.raises(m.MeasureError):
        lm.clock_pwl(1e-9, [5e-9, float("nan")], 1.2)


# ---- kappa, charge, pulse width ---------------------------------------------------------------

def test_kappa_estimate_known_answer():
    # kappa 0.5, n 16: a detuning of 1 % settles at 16 * 0.01 / 0.5 = 0.32 UI
    assert lm.kappa_estimate(1.0, 0.32, 0.0, 0.0, 16) == pytest.approx(0.5)
    assert lm.kappa_estimate(0.0, 0.0, 1.0, 0.32, 16) == pytest.approx(0.5)
    assert lm.kappa_estimate(-0.5, 0.45, 0.5, -0.35, 16) == pytest.approx(0.8)   # across the wrap, 0.2 UI
    with pytest.raises(m.MeasureError):
        lm.kappa_estimate(1.0, 0.3, 1.0, 0.1, 16)
    with pytest.raises(m.MeasureError):
        lm.kappa_estimate(1.0, float("nan"), 0.0, 0.1, 16)


def test_charge_per_period_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    i = np.where((t % 5e-9) < 150e-12, 1e-3, 0.0)          # 1 mA for 150 ps each 5 ns: 150 fC
    assert lm.charge_per_period(t, i, [0, 5e-9, 10e-9, 15e-9]) == pytest.approx(150e-15, rel=0.01)
    assert lm.charge_per_period(t, 2 * i, [0, 5e-9, 10e-9]) == pytest.approx(300e-15, rel=0.01)
    with pytest.raises(m.MeasureError):
        lm.charge_per_period(t, i, [0])
    with pytest.raises(m.MeasureError):
        lm.charge_per_period(t, i, [0, 30e-9])
    with pytest.raises(m.MeasureError):
        lm.charge_per_period(t, i[:-1], [0, 5e-9])


def test_mean_pulse_width():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where((t % 5e-9) < 180e-12, 1.2, 0.0)
    assert lm.mean_pulse_width(t, v, 0.6, after=1e-9) == pytest.approx(180e-12, abs=2e-12)
    assert lm.mean_pulse_width(t, 1.2 - v, 0.6, after=1e-9) == pytest.approx(5e-9 - 180e-12, abs=2e-12)
    with pytest.raises(m.MeasureError):
        lm.mean_pulse_width(t, np.zeros_like(t), 0.6)


# ---- the stepwise lock decision -----------------------------------------------------------------

def test_lock_step_decisions():
    # settled from the start: locked once min_hold periods at the test frequency are complete
    refs, ring = edges_locked(periods=7)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5)[0] == "more"            # 4 held
    refs, ring = edges_locked(periods=8)
    decision, fig, complete = lm.lock_step(refs, ring, 16, 3, 3, min_hold=5)
    assert decision == "locked" and complete == 8 and fig["locked"]
    # a slip after slip_from ends the run at once, even before the hold
    refs, ring = edges_locked(periods=6, slip_at=4)
    assert lm.lock_step(refs, ring, 16, 3, 3)[0] == "unlocked"
    # a slip before slip_from (the start) does not count
    refs, ring = edges_locked(periods=10, slip_at=1)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5)[0] == "locked"
    # a slip in the grace periods after the hold starts does not end the run; the ring relocks
    refs, ring = edges_locked(periods=10, slip_at=4)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5)[0] == "unlocked"
    assert lm.lock_step(refs, ring, 16, 6, 3, min_hold=5)[0] == "locked"
    refs, ring = edges_locked(periods=8, slip_at=4)
    assert lm.lock_step(refs, ring, 16, 6, 3, min_hold=5)[0] == "more"     # the slip is among the judged
    # a phase that keeps moving: more until max_hold, then unlocked
    refs, ring = edges_locked(periods=10, drift_ui=0.02)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5, max_hold=8)[0] == "more"
    refs, ring = edges_locked(periods=11, drift_ui=0.02)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5, max_hold=8)[0] == "unlocked"


def test_lock_step_bad_input():
    refs, ring = edges_locked(periods=8)
    with pytest.raises(m.MeasureError):
        lm.lock_step(refs, ring, 16, -1, 3)                    # not a count
    with pytest.raises(m.MeasureError):
        lm.lock_step(refs, ring, 16, 3, 3, min_hold=3)         # fewer than the judged periods
    with pytest.raises(m.MeasureError):
        lm.lock_step(refs[:1], ring, 16, 0, 0)


def test_ramp_count():
    assert lm.ramp_count(0.0, 0.2) == 0
    assert lm.ramp_count(0.2, 0.2) == 1
    assert lm.ramp_count(0.3, 0.2) == 2
    assert lm.ramp_count(-1.6, 0.2) == 8
    with pytest.raises(m.MeasureError):
        lm.ramp_count(1.0, 0.0)


# ---- phase response, equilibrium and the grid search ----------------------------------------------

def prc(phi):
    """A phase response with a strong side and a weak side: falls through 0 at phi = 0.3."""
    return 0.12 * np.sin(2 * math.pi * (0.3 - phi)) + 0.04 * np.sin(4 * math.pi * (0.3 - phi))


def map_run(drift, phi0=0.3, periods=40):
    phases = [phi0]
    for _ in range(periods):
        phases.append(float(m.wrap(phases[-1] - drift + prc(phases[-1]))))
    return phases


def test_drift_and_detuning_known_answers():
    # reference 1 % above f_free / 16: the ring falls behind by 16 - 16 / 1.01 = 0.158 UI a period
    period = lm.period_for(3.2e9, 1.0, 16)
    assert period == pytest.approx(16 / 3.232e9)
    assert lm.drift_ui(3.2e9, period, 16) == pytest.approx(16 / 1.01 - 16)
    assert lm.detuning_for_drift(16 / 1.01 - 16, 16) == pytest.approx(1.0)
    assert lm.detuning_for_drift(16 / 0.99 - 16, 16) == pytest.approx(-1.0)
    with pytest.raises(m.MeasureError):
        lm.detuning_for_drift(float("nan"), 16)
    with pytest.raises(m.MeasureError):
        lm.drift_ui(-3.2e9, period, 16)


def test_response_samples_recover_the_map():
    drift = 0.3                                  # beyond the lock: the phase slips through every phase
    phases = map_run(drift, periods=200)
    samples = lm.response_samples(phases, [drift] * 200)
    assert max(abs(g - prc(phi)) for phi, g in samples) < 1e-9
    # both orders of drift sign give the same curve
    samples_b = lm.response_samples(map_run(-0.3, periods=200), [-0.3] * 200)
    assert max(abs(g - prc(phi)) for phi, g in samples_b) < 1e-9
    with pytest.raises(m.MeasureError):
        lm.response_samples([0.1], [0.0])
    with pytest.raises(m.MeasureError):
        lm.response_samples([0.1, float("nan")], [0.0])
    with pytest.raises(m.MeasureError):
        lm.response_samples([0.1, 0.2, 0.3], [0.0, float("inf")])


def test_response_extremes_and_equilibrium():
    samples = lm.response_samples(map_run(0.3, periods=400), [0.3] * 400) \
        + lm.response_samples(map_run(-0.3, periods=400), [-0.3] * 400)
    binned = lm.binned_response(samples, 0.3, 0.01)
    g_min, u_min, g_max, u_max = lm.response_extremes(binned)
    grid = np.linspace(0, 1, 20001)
    assert g_max == pytest.approx(prc(grid).max(), abs=0.004)
    assert g_min == pytest.approx(prc(grid).min(), abs=0.004)
    assert u_max < 0 < u_min                    # g falls with the phase through the centre
    # the stable lock at a drift inside the range: where the map settles from the centre
    for drift in (0.05, -0.05, 0.1):
        u = lm.equilibrium_offset(binned, drift)
        settled = map_run(drift, periods=400)[-1]
        assert float(m.wrap(0.3 + u - settled)) == pytest.approx(0.0, abs=0.01)
    assert lm.equilibrium_offset(binned, 0.5) is None
    with pytest.raises(m.MeasureError):
        lm.binned_response([], 0.0)
    with pytest.raises(m.MeasureError):
        lm.response_extremes([])


def grid_search(edge, start, step=0.1, high=2.4, limit=6):
    results = {}
    while (x := lm.grid_next(results, start, step, high, limit)) is not None:
        results[x] = x <= edge + 1e-9
    return results


def test_grid_search_known_answers():
    res = grid_search(0.73, 0.7)                 # prediction right: two runs
    assert sorted(res) == pytest.approx([0.7, 0.8]) and lm.grid_edge(res, 0.1) == pytest.approx((0.7, 0.8))
    res = grid_search(0.73, 0.5)                 # prediction low: outwards by 1, 2 steps, then bisection
    assert sorted(res) == pytest.approx([0.5, 0.6, 0.7, 0.8]) and lm.grid_edge(res, 0.1) == pytest.approx((0.7, 0.8))
    res = grid_search(1.43, 0.8)                 # far low: 0.8 0.9 1.1 1.5, then 1.3 1.4
    assert sorted(res) == pytest.approx([0.8, 0.9, 1.1, 1.3, 1.4, 1.5])
    assert lm.grid_edge(res, 0.1) == pytest.approx((1.4, 1.5))
    res = grid_search(0.73, 0.8)                 # one step high: one step in
    assert lm.grid_edge(res, 0.1) == pytest.approx((0.7, 0.8)) and len(res) == 2
    res = grid_search(0.73, 2.1)                 # far too high: one step in, then bisection
    assert sorted(res) == pytest.approx([0.5, 0.7, 0.8, 1.0, 2.0, 2.1])
    assert lm.grid_edge(res, 0.1) == pytest.approx((0.7, 0.8))
    res = grid_search(0.03, 0.3)                 # nothing locks: the range is 0
    assert lm.grid_edge(res, 0.1)[0] == 0.0
    res = grid_search(5.0, 2.2)                  # locked to the end of the grid
    assert lm.grid_edge(res, 0.1) == (pytest.approx(2.4), None)
    res = grid_search(0.73, 2.1, limit=3)        # the count limit ends it unbracketed
    assert len(res) == 3 and lm.grid_edge(res, 0.1) == pytest.approx((0.0, 1.0))


def test_grid_search_bad_input():
    with pytest.raises(m.MeasureError):
        lm.grid_next({0.15: True}, 0.5, 0.1, 2.4, 5)      # not on the grid
    with pytest.raises(m.MeasureError):
        lm.grid_next({0.2: 1}, 0.5, 0.1, 2.4, 5)
    with pytest.raises(m.MeasureError):
        lm.grid_next({}, 0.5, 0.1, 2.4, 0)
    with pytest.raises(m.MeasureError):
        lm.grid_edge({-0.1: True}, 0.1)


def test_response_slope():
    binned = [(-0.04, 0.08, 1), (0.0, 0.0, 1), (0.04, -0.08, 1), (0.3, 5.0, 1)]
    assert lm.response_slope(binned) == pytest.approx(-2.0)
    assert lm.response_slope([(u, -g, c) for u, g, c in binned]) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        lm.response_slope([(0.0, 0.0, 1), (0.3, 1.0, 1)])


def edges_from_phases(phases, n=16, t_ref=5e-9):
    """Reference and ring edges whose ring_phase gives the listed phases (UI) in each period."""
    refs = np.arange(len(phases) + 1) * t_ref + 1e-9
    ring = []
    for r, ph in zip(refs[:-1], phases):
        ring += list(r + (np.arange(n) + ph) * t_ref / n)
    return refs, np.array(ring)


def test_period_two_known_answers():
    assert lm.period_two([0.30, 0.33, 0.30, 0.33, 0.30])                       # stationary orbit
    assert not lm.period_two([0.30, 0.305, 0.30, 0.305])                       # inside the settle band
    assert not lm.period_two([0.30, 0.34, 0.312, 0.332, 0.322])                 # decaying: settles
    assert not lm.period_two([0.30, 0.32, 0.34, 0.36])                         # a creep, not an orbit
    assert lm.period_two([0.49, -0.49, 0.49, -0.49])                           # across the wrap
    assert not lm.period_two([0.3])


def test_lock_step_ends_an_orbit_early():
    orbit = [0.3 + 0.02 * (k % 2) for k in range(10)]
    refs, ring = edges_from_phases(orbit)
    decision, fig, complete = lm.lock_step(refs, ring, 16, 3, 3, min_hold=5, max_hold=8)
    assert decision == "unlocked" and complete == 10 and not fig["locked"]
    creep = [0.3 + 0.02 * k for k in range(10)]
    refs, ring = edges_from_phases(creep)
    assert lm.lock_step(refs, ring, 16, 3, 3, min_hold=5, max_hold=8)[0] == "more"


def test_fine_search_ends_within_half_a_step():
    assert lm.fine_next({10: 3.0e9, 20: 3.205e9}, 3.2e9) is None          # 5 MHz off, steps of 20.5 MHz
    assert lm.fine_next({10: 3.0e9, 20: 3.215e9}, 3.2e9) == 19             # 15 MHz off: one more code
    assert lm.fine_next({20: 3.201e9}, 3.2e9, slope=2e7) is None
    assert lm.fine_next({20: 3.23e9}, 3.2e9, slope=2e7) == 18
    linear = lambda c: 2.9e9 + 5e6 * c  # noqa: E731
    points, best = run_search(linear, linear(77) + 1e6)
    assert best == 77 and sorted(points) == [64, 77, 127]                  # 64, 127, then 77 itself


# ---- the neighbour check after a fine search ---------------------------------------------------

def test_fine_confirm_next_asks_for_the_neighbour_on_the_targets_side():
    curve = {c: 3.0e9 + 6e6 * c for c in range(128)}        # 3.2 GHz at 33.3
    assert lm.fine_confirm_next({33: curve[33]}, 3.2e9) == 34     # 33 under the target: 34
    assert lm.fine_confirm_next({34: curve[34]}, 3.2e9) == 33     # 34 over it: 33
    assert lm.fine_confirm_next({33: curve[33], 34: curve[34]}, 3.2e9) is None
    # the neighbour turns out nearer: it becomes the best and its own neighbour is asked for
    assert lm.fine_confirm_next({32: curve[32], 33: curve[33]}, 3.2e9) == 34
    assert lm.fine_confirm_next({127: curve[127]}, 9e9) is None   # an end code
    assert lm.fine_confirm_next({0: curve[0]}, 1e9) is None
    assert lm.fine_confirm_next({50: 3.2e9}, 3.2e9) is None       # on the target


def test_fine_confirm_loop_ends_on_the_nearest_code():
    curve = {c: 3.0e9 + 6e6 * c + 2e4 * c * c for c in range(128)}
    for start in (10, 31, 60, 100):
        points = {start: curve[start]}
        for _ in range(128):
            code = lm.fine_confirm_next(points, 3.2e9)
            if code is None:
                break
            points[code] = curve[code]
        best = min(curve, key=lambda c: abs(curve[c] - 3.2e9))
        assert lm.fine_best(points, 3.2e9) == best


def test_fine_confirm_next_bad_input():
    with pytest.raises(m.MeasureError):
        lm.fine_confirm_next({}, 3.2e9)
    with pytest.raises(m.MeasureError):
        lm.fine_confirm_next({3: 3.3e9, 4: 3.1e9}, 3.2e9)         # falling
    with pytest.raises(m.MeasureError):
        lm.fine_confirm_next({3: float("nan")}, 3.2e9)
