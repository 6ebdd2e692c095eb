"""The jitter bench's kappa at the loop's operating point (benches/jitter.py curve_figures): a
synthetic curve run with the bench's own step plan (the small steps alone) on known
phase-transfer curves, the lock on either side of the zero-drift lock, a ring read with the wrong
sign, and missing or garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import jitter  # noqa: E402
import realign  # noqa: E402  (meas/ is on the path through benchlib)
from benchlib import meas  # noqa: E402

F_REF, N, LOCKED = 200e6, 16, 9


def g_split(e):
    """A known curve on the zero-drift scale: slope 0.6 on the leading side, 0.3 on the lagging."""
    return 0.6 * e if e >= 0 else 0.3 * e


def g_straight(e):
    """Slope 0.6 over +-0.2 UI, weaker beyond."""
    if abs(e) <= 0.2:
        return 0.6 * e
    return np.sign(e) * (0.12 + 0.2 * (abs(e) - 0.2))


def lock_of(g, drift):
    e = 0.0
    for _ in range(400):
        e = e - g(e) + drift
    return e


def curve_run(g, drift, c=0.0, tau=40.0, first=4, plan=jitter.CURVE_PLAN):
    """What the bench reads (phases p = -e, wrapped, edge 1 on) of a ring on curve g that gains
    drift UI a period (and a creep c (1 - exp(-(k + 1/2 - first) / tau)) more), started 0.15 UI
    off its lock, locked by phase LOCKED, then the plan's steps; returns (phases, steps, lock)."""
    e_lock = lock_of(g, drift)
    steps, at = {}, LOCKED + 1
    for size, count in plan:
        steps[at] = size
        at += count
    e = [e_lock + 0.15]
    for k in range(at - 1):
        creep = c * (1 - np.exp(-(k + 0.5 - first) / tau)) if k >= first else 0.0
        e.append(e[-1] - g(e[-1]) + drift + creep + steps.get(k + 1, 0.0))
    return realign._wrap(-np.array(e)), steps, e_lock


def f0_for(drift):
    return (N + drift) * F_REF


def test_the_plan_is_the_small_steps_alone():
    # what kappa's window (realign.SMALL_UI of the lock point) sees: +0.1 and -0.08 UI, each within it
    assert [size for size, _ in jitter.CURVE_PLAN] == [jitter.model.SMALL_STEP_UI, -jitter.model.SMALL_LAG_UI]
    assert all(abs(size) <= realign.SMALL_UI for size, _ in jitter.CURVE_PLAN)


def test_known_slope_on_a_straight_curve():
    phases, steps, e_lock = curve_run(g_straight, 0.01)
    fig = jitter.curve_figures(phases, steps, LOCKED, f0_for(0.01))
    assert fig["kappa"] == pytest.approx(0.6, abs=0.02)              # a factor of 2 fails
    assert fig["drift_ui"] == pytest.approx(0.01, abs=1e-9)
    assert fig["detuning_pct"] == pytest.approx(100 * 0.01 / N, abs=1e-9)
    assert fig["lock_e_ui"] == pytest.approx(e_lock, abs=3e-3)
    assert set(fig) >= {"kappa", "fit", "slope"} and not {"above_pct", "below_pct"} & set(fig)


@pytest.mark.parametrize("drift,slope", [(0.09, 0.6), (-0.045, 0.3)])
def test_the_operating_point_picks_the_side(drift, slope):
    # a ring above N f_ref locks on the leading side (slope 0.6), one below on the lagging (0.3),
    # here 0.15 UI from the kink, so that the window of 0.1 UI about the lock sees one side only:
    # kappa is the slope where the ring is held, not at the zero-drift lock
    phases, steps, e_lock = curve_run(g_split, drift)
    fig = jitter.curve_figures(phases, steps, LOCKED, f0_for(drift))
    assert fig["kappa"] == pytest.approx(slope, abs=0.02)
    assert np.sign(fig["lock_e_ui"]) == np.sign(drift) and fig["lock_e_ui"] == pytest.approx(e_lock, abs=3e-3)
    assert np.sign(fig["detuning_pct"]) == np.sign(drift)


def test_unequal_sides_give_unequal_slopes_both_ways():
    # the same curve, the lock moved across the kink: the slope follows it, whichever way
    up = jitter.curve_figures(*curve_run(g_split, 0.09)[:2], LOCKED, f0_for(0.09))["kappa"]
    down = jitter.curve_figures(*curve_run(g_split, -0.045)[:2], LOCKED, f0_for(-0.045))["kappa"]
    assert up > 1.6 * down


def test_creep_is_taken_up():
    phases, steps, _ = curve_run(g_straight, 0.01, c=0.01, tau=20.0)
    fig = jitter.curve_figures(phases, steps, LOCKED, f0_for(0.01))
    assert fig["kappa"] == pytest.approx(0.6, abs=0.03)
    assert fig["fit"]["creep_ui"] == pytest.approx(0.01, rel=0.3)


def test_a_ring_read_with_the_wrong_sign_fails():
    phases, steps, _ = curve_run(g_straight, 0.01)
    with pytest.raises(meas.MeasureError):
        jitter.curve_figures(-phases, steps, LOCKED, f0_for(0.01))


def test_steps_of_the_wrong_sign_fail():
    phases, steps, _ = curve_run(g_straight, 0.01)
    with pytest.raises(meas.MeasureError):
        jitter.curve_figures(phases, {k: -v for k, v in steps.items()}, LOCKED, f0_for(0.01))


@pytest.mark.parametrize("f0", [2 * f0_for(0.01), 0.5 * f0_for(0.01), -f0_for(0.01), float("nan"), None, "3.2e9x"])
def test_a_free_running_frequency_off_by_a_factor_or_garbled_fails(f0):
    phases, steps, _ = curve_run(g_straight, 0.01)
    with pytest.raises(meas.MeasureError):
        jitter.curve_figures(phases, steps, LOCKED, f0)


@pytest.mark.parametrize("change", ["short", "nan", "text", "locked0", "lockedfloat", "nosteps", "onesided",
                                    "stepstext"])
def test_missing_or_garbled_run_fails(change):
    phases, steps, _ = curve_run(g_straight, 0.01)
    locked = LOCKED
    if change == "short":
        phases = phases[:6]
    elif change == "nan":
        phases = phases.copy()
        phases[LOCKED + 3] = np.nan
    elif change == "text":
        phases = "garbled"
    elif change == "locked0":
        locked = 0
    elif change == "lockedfloat":
        locked = 9.0
    elif change == "nosteps":
        steps = {}
    elif change == "onesided":
        steps = {k: v for k, v in steps.items() if v > 0}
    elif change == "stepstext":
        steps = {k: "0.1" for k in steps}
    with pytest.raises(meas.MeasureError):
        jitter.curve_figures(phases, steps, locked, f0_for(0.01))


def test_map_lock_slope_is_map_curves_kappa_and_refuses_a_lock_outside_the_run():
    # the plan that the bench ran before (with the curve's outer steps): map_curve places the curve
    # and its kappa is map_lock_slope's, which needs no placement
    plan = ((0.42, 5), (-0.42, 5), (0.1, 4), (-0.08, 4), (-0.2, 4))
    phases, steps, _ = curve_run(g_straight, 0.01, plan=plan)
    fit = realign.map_fit(phases, steps, 6)
    slope = realign.map_lock_slope(fit, LOCKED)
    assert slope["kappa"] == pytest.approx(realign.map_curve(fit, 0.01, LOCKED)["kappa"], abs=1e-12)
    assert slope["kappa"] == pytest.approx(0.6, abs=0.02)
    for at in (5, phases.size, 9.0, True):
        with pytest.raises(meas.MeasureError):
            realign.map_lock_slope(fit, at)
