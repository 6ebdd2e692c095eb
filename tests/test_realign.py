"""Tests of meas/realign.py: a known curve on both sides, a swapped sign, noisy and garbled input,
the frequency step's comparison and the model's output."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import realign  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def known_g(e):
    """A known, asymmetric curve on the zero-drift scale: slope 0.6 on the leading side up to 0.2 UI
    and flat-ish beyond (0.12 + 0.2 (e - 0.2)), slope 0.4 on the lagging side up to 0.1 UI and weak
    beyond (-0.04 - 0.1 (|e| - 0.1))."""
    if e >= 0:
        return 0.6 * e if e <= 0.2 else 0.12 + 0.2 * (e - 0.2)
    return 0.4 * e if e >= -0.1 else -0.04 - 0.1 * (-e - 0.1)


def ring_decay(e0, drift, periods=40):
    """e_{k+1} = e_k - g(e_k) + drift, the ring's error on the zero-drift scale."""
    e = [e0]
    for _ in range(periods):
        e.append(e[-1] - known_g(e[-1]) + drift)
    return np.array(e)


def lock_of(drift):
    return ring_decay(0.0, drift, 400)[-1]


def bench_branch(step, drift, periods=40):
    """What the bench sees: x = e - e_s after a step of `step` from the lock e_s."""
    e_s = lock_of(drift)
    return ring_decay(e_s + step, drift, periods) - e_s


@pytest.mark.parametrize("drift", [0.0, 0.012, -0.012])
def test_known_curve_both_signs(drift):
    curve = realign.transfer_curve([bench_branch(0.42, drift), bench_branch(-0.42, drift)], [0.42, -0.42], drift)
    # the lock point within the interpolation between the measured points (the known curve has a
    # kink at 0, which the nearest points straddle)
    assert curve["lock_ui"] == pytest.approx(lock_of(drift), abs=2e-3)
    for e, g in curve["points"]:
        assert g == pytest.approx(known_g(e), abs=2e-3), (e, g)
    assert curve["points"][0][0] < -0.38 and curve["points"][-1][0] > 0.38
    # the slope at the lock point: 0.6 on one side, 0.4 on the other, and within 0.1 UI of a lock
    # at -0.03 the weak part beyond -0.1 UI comes in
    assert 0.35 <= curve["kappa"] <= 0.6


def test_known_curve_order_of_branches_and_lock_range():
    a = realign.transfer_curve([bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)], [0.42, -0.42], 0.0)
    b = realign.transfer_curve([bench_branch(-0.42, 0.0), bench_branch(0.42, 0.0)], [-0.42, 0.42], 0.0)
    assert a["points"] == b["points"]
    above, below = realign.lock_range_pct(a["points"], 16)
    # largest pull each side: 0.12 + 0.2 * (0.42 - 0.2) = 0.164 lead, 0.04 + 0.1 * 0.32 = 0.072 lag
    assert above == pytest.approx(100 * 0.164 / 16, rel=0.02)
    assert below == pytest.approx(100 * 0.072 / 16, rel=0.02)
    assert above > below           # not swapped


def test_drift_moves_the_lock_point_not_the_curve():
    plain = realign.transfer_curve([bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)], [0.42, -0.42], 0.0)
    drifted = realign.transfer_curve([bench_branch(0.42, 0.02), bench_branch(-0.42, 0.02)], [0.42, -0.42], 0.02)
    assert plain["lock_ui"] == pytest.approx(0.0, abs=1e-9)
    assert drifted["lock_ui"] == pytest.approx(0.02 / 0.6, abs=2e-3)
    assert realign.pull(drifted["points"], 0.3) == pytest.approx(known_g(0.3), abs=2e-3)


def test_swapped_sign_is_caught():
    lead, lag = bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)
    # the ring's sign read the wrong way round: each decay mirrors into the other side's
    with pytest.raises(MeasureError, match="swapped sign"):
        realign.transfer_curve([-lead, -lag], [0.42, -0.42], 0.0)
    # a pull away from the lock point (the error grows, time reversed)
    grows = lead[::-1].copy()
    with pytest.raises(MeasureError, match="points away"):
        realign.transfer_curve([np.concatenate([[0.42], grows]), lag], [0.42, -0.42], 0.0)


def test_one_side_only_raises():
    with pytest.raises(MeasureError, match="both sides"):
        realign.transfer_curve([bench_branch(0.42, 0.0), bench_branch(0.3, 0.0)], [0.42, 0.3], 0.0)


def test_noisy_input():
    rng = np.random.default_rng(7)
    lead = bench_branch(0.42, 0.0) + rng.normal(0, 3e-4, 41)
    lag = bench_branch(-0.42, 0.0) + rng.normal(0, 3e-4, 41)
    curve = realign.transfer_curve([lead, lag], [0.42, -0.42], 0.0)
    for e, g in curve["points"]:
        assert g == pytest.approx(known_g(e), abs=3e-3)
    assert 0.35 <= curve["kappa"] <= 0.65


def test_a_cycle_slip_is_caught():
    lag = bench_branch(-0.42, 0.0)
    lag[3:] += 1.0
    with pytest.raises(MeasureError):
        realign.transfer_curve([bench_branch(0.42, 0.0), lag], [0.42, -0.42], 0.0)


def test_drift_beyond_the_pull_raises():
    with pytest.raises(MeasureError, match="would not lock"):
        realign.transfer_curve([bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)], [0.42, -0.42], 0.5)


@pytest.mark.parametrize("branches", [[], "abc", [[0.1, "x"], [-0.1, 0.0]], [[0.42, np.nan, 0.1], [-0.42, -0.2]],
                                      [[0.42], [-0.42, -0.2]]])
def test_garbled_branches(branches):
    with pytest.raises(MeasureError):
        realign.transfer_curve(branches, [0.42, -0.42], 0.0)


def test_garbled_drift():
    with pytest.raises(MeasureError):
        realign.transfer_curve([bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)], [0.42, -0.42], float("nan"))


def test_decay_errors_against_a_drifting_lock():
    # the bench's phases: an early ring reads lower; lock at -0.2 drifting by +0.001 a period
    x_true = bench_branch(0.3, 0.0, 20)
    drift = 0.001
    phases = np.concatenate([[-0.2 + drift * k for k in range(5)],
                             [-0.2 + drift * (5 + k) - x for k, x in enumerate(x_true)]])
    x, d = realign.decay_errors(phases, 5)
    assert d == pytest.approx(drift, abs=1e-4)
    assert np.allclose(x, x_true, atol=3e-4)
    assert x[0] == pytest.approx(0.3, abs=1e-3)      # a delayed reference: the ring leads, x > 0


def test_decay_errors_short_input():
    with pytest.raises(MeasureError):
        realign.decay_errors([0.1, 0.2, 0.3], 1)
    with pytest.raises(MeasureError):
        realign.decay_errors([0.1, 0.2, 0.3, 0.2, 0.1], 0)


def test_settled():
    assert realign.settled([0.1, 0.101, 0.1015, 0.1012], run=2, tol_ui=0.0015)
    assert not realign.settled([0.1, 0.2, 0.1015, 0.1012], run=3, tol_ui=0.0015)
    assert not realign.settled([0.1], run=2)
    assert realign.settled([0.4992, -0.4995, 0.4999], run=2, tol_ui=0.0015)   # across the wrap
    with pytest.raises(MeasureError):
        realign.settled([0.1, "a"])


# ---- points, interpolation and the stand-in ----------------------------------------------------

POINTS = [(-0.4, -0.072), (-0.1, -0.04), (0.05, 0.03), (0.2, 0.12), (0.4, 0.16)]


def test_pull_interpolates_through_the_origin_and_holds():
    assert realign.pull(POINTS, 0.0) == 0.0
    assert realign.pull(POINTS, 0.025) == pytest.approx(0.015)
    assert realign.pull(POINTS, -0.05) == pytest.approx(-0.02)
    assert realign.pull(POINTS, 0.45) == pytest.approx(0.16)       # held beyond the outermost point
    assert realign.pull(POINTS, -0.49) == pytest.approx(-0.072)


@pytest.mark.parametrize("points", [
    [(-0.1, -0.04), (0.05, 0.03), (0.2, 0.12)],                      # one point on a side
    [(-0.4, -0.07), (-0.1, -0.04), (0.2, 0.12), (0.05, 0.03)],       # not increasing
    [(-0.4, 0.07), (-0.1, -0.04), (0.05, 0.03), (0.2, 0.12)],        # g of the wrong sign
    [(-0.4, -0.07), (-0.1, -0.04), (0.05, 0.03), (0.2, 0.3)],        # |g| > |e| + 0.02
    [(-0.5, -0.07), (-0.1, -0.04), (0.05, 0.03), (0.2, 0.12)],       # |e| = 0.5
    [(-0.4, "x"), (-0.1, -0.04), (0.05, 0.03), (0.2, 0.12)],
])
def test_check_points_rejects(points):
    with pytest.raises(MeasureError):
        realign.check_points(points)


def test_freqstep_standin_linear_case():
    # a linear curve of slope 0.5 everywhere in range: after a step the error settles at
    # delta_d / kappa, and E_0 is delta_d (the first shorter period before any pull)
    pts = [(-0.45, -0.225), (-0.2, -0.1), (0.2, 0.1), (0.45, 0.225)]
    f_ring, f_ref, n = 3.2e9, 200e6, 16
    e = realign.freqstep_standin(pts, f_ring, f_ref, n, 0.3, 30)
    dd = f_ring / (f_ref * 1.003) - n
    assert e[0] == pytest.approx(dd, rel=1e-6)
    assert e[-1] == pytest.approx(dd / 0.5, rel=1e-4)
    down = realign.freqstep_standin(pts, f_ring, f_ref, n, -0.3, 30)
    assert down[-1] > 0 > e[-1]


def test_freq_error_pct_against_the_standin():
    pts = [(-0.45, -0.2), (-0.2, -0.1), (0.2, 0.1), (0.45, 0.225)]
    model = realign.freqstep_standin(pts, 3.2e9, 200e6, 16, 0.3, 15)
    same = realign.freq_error_pct(model, model)
    assert same["pct"] == 0.0
    slower = realign.freqstep_standin([(e, 0.5 * g) for e, g in pts], 3.2e9, 200e6, 16, 0.3, 15)
    cmp = realign.freq_error_pct(slower, model)
    # half the pull: settles at twice the shift; the difference is half the measured shift
    assert cmp["shift_ui"] == pytest.approx(2 * model[-1], rel=0.02)
    assert 40 < cmp["pct"] < 60
    both = realign.freq_error_pct(model, slower)
    assert both["pct"] > cmp["pct"]       # judged on the transistors' (first argument's) shift


@pytest.mark.parametrize("measured,model", [([0.0, 0.001, 0.0, 0.001, 0.0], [0.0] * 5),   # no shift to scale by
                                            ([-0.05, -0.1, -0.1, -0.1, -0.1], [0.0] * 4),  # lengths differ
                                            ([-0.05, np.nan, -0.1, -0.1, -0.1], [0.0] * 5)])
def test_freq_error_pct_rejects(measured, model):
    with pytest.raises(MeasureError):
        realign.freq_error_pct(measured, model)


def test_freqstep_errors_sign():
    # the reference runs faster from edge 3: the ring falls behind, its phase (bench sign) rises
    phases = np.array([-0.2, -0.2, -0.2, -0.15, -0.12, -0.1])
    e = realign.freqstep_errors(phases, 3)
    assert np.allclose(e, [-0.05, -0.08, -0.1])


def test_read_model_freqstep():
    text = "* model\nfreqstep 0 -0.0478\nfreqstep 1 -0.0717\nfreqstep 2 -0.0836\nfreqstep_settled_ui -0.0900\n"
    e, s = realign.read_model_freqstep(text, 2)
    assert np.allclose(e, [-0.0478, -0.0717, -0.0836]) and s == pytest.approx(-0.09)
    e, s = realign.read_model_freqstep(text.replace("freqstep_settled_ui ", "freqstep_settled_ui = "), 2)
    assert s == pytest.approx(-0.09)


@pytest.mark.parametrize("text", ["", "freqstep 0 -0.1\nfreqstep 2 -0.1\nfreqstep_settled_ui 0.1\n",
                                  "freqstep 0 -0.1\nfreqstep 1 x\nfreqstep 2 -0.1\nfreqstep_settled_ui 0.1\n",
                                  "freqstep 0 -0.1\nfreqstep 1 -0.1\nfreqstep 2 -0.1\n",
                                  "freqstep 0 -0.1\nfreqstep 0 -0.1\nfreqstep 1 -0.1\nfreqstep 2 -0.1\n"
                                  "freqstep_settled_ui 0.1\n"])
def test_read_model_freqstep_rejects(text):
    with pytest.raises(MeasureError):
        realign.read_model_freqstep(text, 2)


def test_csv_round_trip_and_garbled(tmp_path):
    branches = [("lead", bench_branch(0.42, 0.01)), ("lag", bench_branch(-0.42, 0.01))]
    curve = realign.transfer_curve([b for _, b in branches], [0.42, -0.42], 0.01)
    path = tmp_path / "realign.csv"
    realign.write_csv(path, branches, curve, "run: test")
    note, got = realign.read_csv(path)
    assert note == "run: test" and set(got) == {"lead", "lag"}
    e, g = got["lead"][0]
    assert e == pytest.approx(0.42 + curve["lock_ui"], abs=1e-5) and g == pytest.approx(known_g(e), abs=2e-3)
    with pytest.raises(MeasureError):
        realign.read_csv(CASES / "realign_garbled.csv")
    with pytest.raises(MeasureError):
        realign.read_csv(tmp_path / "missing.csv")


# ---- one small step's decay (the jitter bench) -------------------------------------------------

def test_decay_slope_known_and_signs():
    x = 0.02 * 0.3 ** np.arange(5)            # kappa 0.7
    slope, miss = realign.decay_slope(x, 0.02)
    assert slope == pytest.approx(0.7, abs=1e-9) and miss < 1e-9
    slope, _ = realign.decay_slope(-x, -0.02)  # the other side
    assert slope == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(MeasureError, match="swapped sign"):
        realign.decay_slope(-x, 0.02)
    with pytest.raises(MeasureError, match="points away"):
        realign.decay_slope([0.02, 0.01, 0.015, 0.005], 0.02)
    with pytest.raises(MeasureError):
        realign.decay_slope([0.02, 0.01], 0.02)
    with pytest.raises(MeasureError):
        realign.decay_slope([0.02, "a", 0.0], 0.02)


def test_decay_slope_steepening_curve():
    # the pull steepens as the error shrinks (0.6 of it at 0.02 UI, 0.75 below 0.01 UI): the slope
    # lies between, and the miss of one geometric decay shows
    x = [0.02]
    for _ in range(4):
        x.append(x[-1] * (0.4 if x[-1] > 0.01 else 0.25))
    slope, miss = realign.decay_slope(x, 0.02)
    assert 0.6 < slope < 0.75 and miss > 0.001


def test_wrong_sign_near_zero_dropped_far_raises():
    lead, lag = bench_branch(0.42, 0.0), bench_branch(-0.42, 0.0)
    # a lag point at e = -0.03 whose pull reads +0.001 (the difference of two close phases)
    i = int(np.argmin(np.abs(lag + 0.03)))
    noisy = lag.copy()
    noisy[i + 1] = noisy[i] - 0.001
    noisy[i + 2:] = noisy[i + 1] * 0.6 ** np.arange(1, noisy.size - i - 1)
    curve = realign.transfer_curve([lead, noisy], [0.42, -0.42], 0.0)
    assert curve["dropped"] >= 1
    far = lag.copy()
    far[2] = far[1] - 0.03          # a push away at about -0.37 UI, beyond the near zone
    with pytest.raises(MeasureError, match="points away"):
        realign.transfer_curve([lead, far], [0.42, -0.42], 0.0)


def test_unwrapped_across_the_wrap():
    got = realign.unwrapped([0.48, 0.495, -0.49, -0.47], 0)
    assert np.allclose(got, [0.48, 0.495, 0.51, 0.53])


def test_over_pull_clamped_and_listed():
    # a lead of 0.42 UI pulled to -0.15 (0.57 UI: past the lock point), then the lagging side's decay;
    # the leading side's small errors from a +0.1 UI step
    lead = np.concatenate([[0.42], bench_branch(-0.15, 0.0, 30)])
    small = bench_branch(0.1, 0.0, 30)
    curve = realign.transfer_curve([lead, bench_branch(-0.42, 0.0), small], [0.42, -0.42, 0.1], 0.0)
    assert len(curve["clamped"]) == 1
    e, g = curve["clamped"][0]
    assert e == pytest.approx(0.42, abs=1e-6) and g == pytest.approx(0.57, abs=1e-6)
    assert curve["points"][-1] == pytest.approx((0.42, 0.44), abs=1e-6)
    realign.check_points(curve["points"])      # within the interface's bound


# ---- the whole run's map with the ring's creep (map_fit, map_curve, creep_left) ----------------

MAP_STEPS = {14: 0.42, 30: -0.42, 44: 0.1, 54: -0.08, 64: -0.2, 70: -0.12}


def creeping_run(c, tau, drift=0.02, z=0.3, first=4, n=78, steps=MAP_STEPS, g=None):
    """A ring on the zero-drift curve known_g placed at z on the reference grid: e_(k+1) = e_k -
    g(e_k - z) + drift + c (1 - exp(-(k + 1/2 - first) / tau)) + s_(k+1), started 0.15 UI off its
    lock; returned as the bench reads it (p = -e, wrapped)."""
    g = g or known_g
    e = [z + lock_of(drift) + 0.15]
    for k in range(n - 1):
        cr = c * (1 - np.exp(-(k + 0.5 - first) / tau)) if k >= first else 0.0
        e.append(e[-1] - g(e[-1] - z) + drift + cr + steps.get(k + 1, 0.0))
    return realign._wrap(-np.array(e))


@pytest.mark.parametrize("c,tau", [(0.02, 40.0), (-0.01, 20.0)])
def test_map_fit_known_curve_and_creep(c, tau):
    phases = creeping_run(c, tau)
    fit = realign.map_fit(phases, MAP_STEPS, 4)
    assert fit["creep_ui"] == pytest.approx(c, rel=0.15)            # a factor of 2 or a sign fails
    assert fit["creep_periods"] == pytest.approx(tau, rel=0.5)
    assert fit["rms_ui"] < 0.2 * fit["rms_no_creep_ui"]
    # on the model's scale at the lock before the first step, with the run's drift there
    at = 13
    drift_at = 0.02 + c * (1 - np.exp(-(at - 0.5 - 4) / tau))
    curve = realign.map_curve(fit, drift_at, at)
    for e, g in curve["points"]:
        assert g == pytest.approx(known_g(e), abs=0.004), (e, g)
    assert any(e < -0.1 for e, _ in curve["points"])                 # the wide lag steps reached the weak side
    assert curve["creep_left_ui"] == pytest.approx(realign.creep_left(fit, at))
    assert realign.creep_left(fit, at) == pytest.approx(fit["creep_ui"] * np.exp(-(at - 4) / fit["creep_periods"]))


def test_map_fit_without_creep_finds_none_to_speak_of():
    fit = realign.map_fit(creeping_run(0.0, 40.0), MAP_STEPS, 4)
    assert abs(fit["creep_ui"]) < 1e-3
    curve = realign.map_curve(fit, 0.02, 13)
    assert curve["kappa"] == pytest.approx(0.6, abs=0.1)        # the lock at +0.033 UI: the 0.6 side


def test_map_curve_of_a_swapped_sign_fails():
    # the ring's phase read with the wrong sign: every pull points away from the lock point
    phases = -creeping_run(0.01, 40.0)
    with pytest.raises(MeasureError, match="swapped sign"):
        realign.map_fit(phases, MAP_STEPS, 4)


def test_map_curve_without_lag_points_fails():
    # steps to the leading side only: no curve on the lagging side, which must not be made up
    steps = {14: 0.42, 30: 0.1}
    phases = creeping_run(0.0, 40.0, steps=steps, n=44)
    with pytest.raises(MeasureError):
        realign.map_curve(realign.map_fit(phases, steps, 4), 0.02, 13)


@pytest.mark.parametrize("phases,steps,first", [
    (np.zeros(5), {}, 0),                                       # too short
    (np.r_[np.zeros(30), np.nan], {}, 2),                       # not finite
    (np.zeros(40), {50: 0.1}, 2),                               # a step outside the run
    (np.zeros(40), {10: 0.6}, 2),                               # a step over half a cycle
    (np.zeros(40), {10: 0.0}, 2),                               # a zero step
    (np.zeros(40), [(10, 0.1)], 2),                             # steps not a dict
    (np.zeros(40), {}, 35),                                     # too few periods after first
    ("garbled", {}, 0),
])
def test_map_fit_missing_or_garbled_fails(phases, steps, first):
    with pytest.raises(MeasureError):
        realign.map_fit(phases, steps, first)


def test_map_freqstep_stand_in_with_and_without_creep():
    c, tau = 0.02, 40.0
    fit = realign.map_fit(creeping_run(c, tau), MAP_STEPS, 4)
    at = 13
    drift_at = 0.02 + c * (1 - np.exp(-(at - 0.5 - 4) / tau))
    f_ring = (16 + drift_at) * 2e8
    with_creep = realign.map_freqstep(fit, drift_at, at, f_ring, 2e8, 16, 0.3, 40)
    without = realign.map_freqstep(fit, drift_at, at, f_ring, 2e8, 16, 0.3, 40)
    without = realign.map_freqstep(fit, drift_at, at, f_ring, 2e8, 16, 0.3, 40, with_creep=False)
    assert with_creep[0] < 0 and without[0] < 0                  # a faster reference: the ring lags
    assert with_creep[-1] > without[-1]                          # the creep speeds the ring up: less lag
