"""Tests of meas/loopfit.py: known answers, swapped orders and signs, missing and garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import loopfit  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T_REF, N = 5e-9, 16
T_RING = T_REF / N


def ring_run(errors_ui, settled_ui=-0.2, first=1e-9):
    """Reference edges every T_REF and a ring whose last edge before reference edge i sits
    (settled + errors[i]) ring UI from it: each period holds N ring edges, the last one placed."""
    refs = first + T_REF * np.arange(len(errors_ui))
    ring = []
    for r, e in zip(refs, errors_ui):
        last = r + (settled_ui + e) * T_RING
        ring.extend(last - T_RING * np.arange(N - 1, -1, -1))
    return refs, np.array(ring)


# ---- cycle_phases, step_errors -------------------------------------------------------------

def test_cycle_phases_known_answer():
    errors = [0.0, 0.01, -0.02, 0.03]
    refs, ring = ring_run(errors, settled_ui=-0.2)
    phases = loopfit.cycle_phases(refs[1:], ring, T_RING)
    assert np.allclose(phases, -0.2 + np.array(errors[1:]), atol=1e-9)


def test_cycle_phases_sign_of_a_late_ring():
    refs, ring = ring_run([0.0, 0.0], settled_ui=0.0)
    late = loopfit.cycle_phases(refs[1:], ring + 0.1 * T_RING, T_RING)
    early = loopfit.cycle_phases(refs[1:], ring - 0.1 * T_RING, T_RING)
    # a ring edge 0.1 UI later than the reference reads +0.1 UI before that edge... which is the
    # edge 0.9 UI before it: -0.1 + wrap; a later ring reads higher, an earlier ring lower
    assert late[0] == pytest.approx(early[0] + 0.2, abs=1e-9)


def test_cycle_phases_uses_the_nominal_period():
    # a reference edge moved 0.25 UI late moves the phase by -0.25 UI exactly
    refs, ring = ring_run([0.0, 0.0, 0.0], settled_ui=-0.1)
    refs = refs.copy()
    refs[2] += 0.25 * T_RING
    phases = loopfit.cycle_phases(refs[1:], ring, T_RING)
    assert phases[1] - phases[0] == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("refs,ring,t_ring", [
    ([], [1e-9, 2e-9], T_RING),
    ([1e-9], [2e-9, 3e-9], T_RING),                 # no ring edge before the reference edge
    ([3e-9, 2e-9], [0.5e-9, 1e-9], T_RING),         # reference edges out of order
    ([3e-9], [1e-9, 0.5e-9], T_RING),               # ring edges out of order
    ([3e-9], [1e-9, float("nan")], T_RING),
    ([3e-9], [2.9e-9, 2.95e-9], 0.0),
    ([3e-9], ["a", "b"], T_RING),
    ([10e-9], [1e-9, 1.3e-9], T_RING),              # the ring stopped long before
])
def test_cycle_phases_bad_input_raises(refs, ring, t_ring):
    with pytest.raises(MeasureError):
        loopfit.cycle_phases(refs, ring, t_ring)


def test_step_errors_known_answer():
    phases = [-0.3, -0.201, -0.199, -0.201, -0.199, -0.4, -0.25, -0.21]
    errors, settled = loopfit.step_errors(phases, 5, pre=4)
    assert settled == pytest.approx(-0.2, abs=1e-12)
    assert np.allclose(errors, [-0.2, -0.05, -0.01], atol=1e-12)


def test_step_errors_wraps_across_half_a_ui():
    phases = [0.45, 0.45, 0.45, 0.45, -0.35, 0.49]    # 0.45 + 0.2 wraps to -0.35
    errors, _ = loopfit.step_errors(phases, 4, pre=4)
    assert errors[0] == pytest.approx(0.2, abs=1e-12)


def test_step_errors_takes_out_a_drift():
    # settled phase drifting by -0.002 UI a period, a -0.2 UI step at period 6 decaying by half
    k = np.arange(20)
    response = np.where(k >= 6, -0.2 * 0.5 ** np.clip(k - 6, 0, None), 0.0)
    phases = 0.4 - 0.002 * k + response
    errors, settled = loopfit.step_errors(phases, 6, pre=4, late=6)
    assert settled == pytest.approx(0.4 - 0.012, abs=1e-4)
    assert np.allclose(errors[:6], [-0.2, -0.1, -0.05, -0.025, -0.0125, -0.00625], atol=2e-4)
    # without the late window the drift reads as part of the response
    plain, _ = loopfit.step_errors(phases, 6, pre=4)
    assert plain[-1] == pytest.approx(-0.002 * 16, abs=1e-3)
    # the late window must be settled too
    bad = phases.copy()
    bad[-2] += 0.05
    with pytest.raises(MeasureError, match="at the end"):
        loopfit.step_errors(bad, 6, pre=4, late=6)


def test_step_errors_not_settled_raises():
    with pytest.raises(MeasureError, match="not locked and settled"):
        loopfit.step_errors([-0.2, -0.18, -0.2, -0.22, -0.4, -0.3], 4, pre=4)


@pytest.mark.parametrize("phases,index", [([-0.2, -0.2, -0.4], 2), ([-0.2] * 6, 5), ([], 1), ([-0.2, float("inf"), -0.2, -0.2, -0.4, -0.3], 4)])
def test_step_errors_bad_input_raises(phases, index):
    with pytest.raises(MeasureError):
        loopfit.step_errors(phases, index, pre=4)


# ---- kappa ---------------------------------------------------------------------------------

def test_model_response_bad_input_raises():
    for args in ((float("nan"), 0.5, 4), (0.2, None, 4), (0.2, 0.5, 0)):
        with pytest.raises(MeasureError):
            loopfit.model_response(*args)


# ---- model comparison ----------------------------------------------------------------------

def test_model_error_known_answer_and_worst_cycle():
    measured = [-0.2, -0.05, -0.01, 0.0]
    model = [-0.2, -0.04, -0.012, 0.0]
    got = loopfit.model_error_pct(measured, model, -0.2)
    assert got["model_error_pct"] == pytest.approx(5.0)
    assert got["worst_cycle"] == 1
    # the larger difference in the other place: picked there
    got = loopfit.model_error_pct([-0.2, -0.05, -0.03, 0.0], model, 0.2)
    assert got["model_error_pct"] == pytest.approx(9.0)
    assert got["worst_cycle"] == 2


def test_model_error_ignores_the_step_edge_and_scales_with_the_step():
    a = loopfit.model_error_pct([-0.3, -0.05], [-0.2, -0.04], -0.2)["model_error_pct"]
    b = loopfit.model_error_pct([-0.3, -0.05], [-0.2, -0.04], -0.1)["model_error_pct"]
    assert a == pytest.approx(5.0) and b == pytest.approx(10.0)


def test_model_error_wrong_kappa_shows():
    measured = loopfit.model_response(-0.2, 0.5, 8)
    good = loopfit.model_error_pct(measured, loopfit.model_response(-0.2, 0.5, 8), -0.2)["model_error_pct"]
    bad = loopfit.model_error_pct(measured, loopfit.model_response(-0.2, 0.25, 8), -0.2)["model_error_pct"]
    assert good < 1e-9 and bad == pytest.approx(31.25)   # at cycle 2: 0.2 (0.75^2 - 0.5^2)


def test_model_error_from_the_step_edge():
    got = loopfit.model_error_pct([-0.21, -0.05, -0.01], [-0.2, -0.05, -0.012], -0.2, first=0)
    assert got["model_error_pct"] == pytest.approx(5.0) and got["worst_cycle"] == 0
    got = loopfit.model_error_pct([-0.2, -0.05, -0.01], [-0.21, -0.05, -0.012], -0.2, first=0)
    assert got["model_error_pct"] == pytest.approx(5.0) and got["worst_cycle"] == 0
    with pytest.raises(MeasureError):
        loopfit.model_error_pct([-0.2, -0.05], [-0.2, -0.05], -0.2, first=2)


def test_read_model_step():
    text = "* a comment\nstep 0 0.2\nstep 1 0.03\nstep_kappa_fit = 0.85\nstep 2 0.0045\nkappa = 0.85\n"
    assert np.allclose(loopfit.read_model_step(text, 2), [0.2, 0.03, 0.0045])
    for bad in ("step 0 0.2\nstep 2 0.01\n", "step 0 0.2\nstep 1 x\nstep 2 0\n", "step 0 0.2\nstep 0 0.2\nstep 1 0\nstep 2 0\n",
                "step 0 0.2\nstep 1 nan\nstep 2 0\n", "step 0 0.2 1\n", "", "step 0 0.2\nstep 1 0.03\nstep 2 0\nstep 3 0\n"):
        with pytest.raises(MeasureError):
            loopfit.read_model_step(bad, 2)


@pytest.mark.parametrize("measured,model,step", [([-0.2, -0.1], [-0.2], -0.2), ([-0.2, -0.1], [-0.2, -0.1], 0.0),
                                                 ([-0.2, float("nan")], [-0.2, -0.1], -0.2), ([], [], -0.2),
                                                 ([-0.2, -0.1], [-0.2, -0.1], "big")])
def test_model_error_bad_input_raises(measured, model, step):
    with pytest.raises(MeasureError):
        loopfit.model_error_pct(measured, model, step)


# ---- coefficients --------------------------------------------------------------------------

def test_temperature_coefficients_linear_known_answer():
    f0, tc1 = 3.2e9, -1.1e-3
    temps = [0.0, 27.0, 105.0]
    freqs = [f0 * (1 + tc1 * (t - 27.0)) for t in temps]
    got = loopfit.temperature_coefficients(temps, freqs, 27.0)
    assert got["tc1"] == pytest.approx(tc1, rel=1e-9) and got["tc2"] == 0.0
    # any order of the points, any corner temperature among them
    got = loopfit.temperature_coefficients(temps[::-1], freqs[::-1], 27.0)
    assert got["tc1"] == pytest.approx(tc1, rel=1e-9)
    freqs105 = [3.0e9 * (1 + tc1 * (t - 105.0)) for t in temps]
    assert loopfit.temperature_coefficients(temps, freqs105, 105.0)["tc1"] == pytest.approx(tc1, rel=1e-9)


def test_temperature_coefficients_quadratic_when_it_matters():
    f0, tc1, tc2 = 3.2e9, -1.0e-3, 4.0e-6
    temps = [0.0, 27.0, 105.0]
    freqs = [f0 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in temps]
    got = loopfit.temperature_coefficients(temps, freqs, 27.0)
    assert got["tc1"] == pytest.approx(tc1, rel=1e-6) and got["tc2"] == pytest.approx(tc2, rel=1e-6)
    assert got["linear_miss_ppm"] > 300


@pytest.mark.parametrize("temps,values,t0", [([0, 27], [1.0, 1.1], 105), ([0, 0, 105], [1, 1, 2], 0),
                                             ([0, 27, 105], [1, 0, 2], 27), ([0, 27], [1.0], 27),
                                             ([0, 27], [1.0, "x"], 27), ([27], [1.0], 27)])
def test_temperature_coefficients_bad_input_raises(temps, values, t0):
    with pytest.raises(MeasureError):
        loopfit.temperature_coefficients(temps, values, t0)


def test_relative_coefficient_and_slope():
    assert loopfit.relative_coefficient(3.2e9, 3.2e9 * 1.0025, 2.5, 2.525) == pytest.approx(0.1)
    assert loopfit.relative_coefficient(3.2e9 * 1.0025, 3.2e9, 2.525, 2.5) == pytest.approx(0.1 / 1.0025)
    assert loopfit.relative_coefficient(3.2e9, 3.2e9 * 0.999, 1.2, 1.212) == pytest.approx(-1 / 12)
    assert loopfit.slope([0, 27, 105], [480e-12, 484.05e-12, 495.75e-12]) == pytest.approx(0.15e-12)
    assert loopfit.slope([105, 0], [1.0, 2.05]) == pytest.approx(-0.01)
    for args in ((0.0, 1.0, 1.0, 2.0), (1.0, 1.0, 2.0, 2.0), (1.0, float("nan"), 1.0, 2.0)):
        with pytest.raises(MeasureError):
            loopfit.relative_coefficient(*args)
    for args in (([1, 1], [2, 3]), ([1], [2]), ([1, 2], [1, 2, 3])):
        with pytest.raises(MeasureError):
            loopfit.slope(*args)


# ---- code table ----------------------------------------------------------------------------

def table(bands=2, top=127):
    return {(b, f): 2.0e9 + b * 0.3e9 + f * 4e6 for b in range(bands) for f in (0, 42, 85, top)}


def test_code_table_interpolation_and_nearest():
    curves = loopfit.check_code_table(table(), 2, 127)
    assert loopfit.interpolate(curves, 1, 64) == pytest.approx(2.3e9 + 64 * 4e6)
    (band, fine), f = loopfit.nearest_code(curves, 2.3e9 + 50 * 4e6, 64)
    assert (band, fine) == (1, 50) and f == pytest.approx(2.5e9)
    # a target nearer band 0's middle picks band 0
    (band, fine), _ = loopfit.nearest_code(curves, 2.0e9 + 60 * 4e6, 64)
    assert (band, fine) == (0, 60)


def test_code_table_bad_input_raises():
    t = table()
    del t[(1, 127)]
    with pytest.raises(MeasureError, match="lacks"):
        loopfit.check_code_table(t, 2, 127)
    t = table()
    t[(0, 42)], t[(0, 85)] = t[(0, 85)], t[(0, 42)]
    with pytest.raises(MeasureError, match="rise"):
        loopfit.check_code_table(t, 2, 127)
    for bad in ({(0, 0): -1.0}, {(0, 0): float("nan")}, {(9, 0): 1e9}, {"0,0": 1e9}, {}):
        with pytest.raises(MeasureError):
            loopfit.check_code_table(bad, 2, 127)
    curves = loopfit.check_code_table(table(), 2, 127)
    with pytest.raises(MeasureError):
        loopfit.interpolate(curves, 3, 10)
    with pytest.raises(MeasureError):
        loopfit.interpolate(curves, 0, 200)


# ---- the parameter file --------------------------------------------------------------------

PARAMS = {"corner": "tt", "source": "schematic", "f_ref_hz": 2e8, "t0_c": 27.0, "vdd0_v": 1.2, "vddh0_v": 2.5,
          "tc1_per_k": -1.1e-3, "tc2_per_k2": 0.0, "kvdd_per_v": 0.02, "kvddh_per_v": 0.1, "kappa": 0.35,
          "inj_delay_s": 4.8e-10, "inj_delay_per_v": -2e-10, "inj_delay_per_k": 1e-12}


def test_params_round_trip():
    text = loopfit.format_params(PARAMS, table(8), ["a test", "second line"])
    assert text.startswith("# a test\n# second line\n")
    params, codes = loopfit.read_params(text)
    for key, value in PARAMS.items():
        assert params[key] == (value if isinstance(value, str) else pytest.approx(value, rel=1e-6))
    assert codes == pytest.approx(table(8), rel=1e-6)


def test_params_written_case_reads():
    text = (CASES / "model_params_good.txt").read_text()
    params, codes = loopfit.read_params(text)
    assert params["kappa"] == pytest.approx(0.35) and params["corner"] == "tt"
    assert "lock_range_pct" not in params and len(codes) == 32


@pytest.mark.parametrize("change,match", [
    (lambda t: t.replace("kappa 3.500000e-01\n", ""), "kappa"),
    (lambda t: t + "gain 2\n", "unknown"),
    (lambda t: t + "kappa 0.4\n", "twice"),
    (lambda t: t.replace("kappa 3.500000e-01", "kappa 0.3.5"), "not a number"),
    (lambda t: t.replace("kappa 3.500000e-01", "kappa nan"), "finite"),
    (lambda t: t.replace("code 7 127 ", "code 7 126 "), "lacks"),
    (lambda t: t + "code 1 2\n", "BAND FINE"),
    (lambda t: t + "code 0 0 2e9\n", "twice"),
    (lambda t: t.replace("kappa 3.500000e-01", "kappa 0.35 0.4"), "one value"),
    (lambda t: "", "missing"),
])
def test_params_garbled_raises(change, match):
    text = (CASES / "model_params_good.txt").read_text()
    with pytest.raises(MeasureError, match=match):
        loopfit.read_params(change(text))


def test_format_params_refuses_bad_values():
    for bad in ({**PARAMS, "kappa": float("nan")}, {**PARAMS, "gain": 1.0}, {k: v for k, v in PARAMS.items() if k != "kappa"},
                {**PARAMS, "corner": "t t"}):
        with pytest.raises(MeasureError):
            loopfit.format_params(bad, table(8), [])


# ---- the realignment curve and the code kick in the parameter file ---------------------------

CURVE = [(-0.4, -0.2), (-0.1, -0.06), (0.05, 0.03), (0.2, 0.1), (0.45, 0.15)]


def test_params_realign_and_kick_round_trip():
    # given out of order, written sorted by e after kappa, read back in the same keys
    shuffled = [CURVE[3], CURVE[0], CURVE[4], CURVE[2], CURVE[1]]
    text = loopfit.format_params({**PARAMS, "realign": shuffled, "code_kick_ui": 0.012}, table(8), [])
    lines = text.splitlines()
    realign = [line for line in lines if line.startswith("realign ")]
    assert realign[0] == "realign -4.000000e-01 -2.000000e-01"
    assert realign[-1] == "realign 4.500000e-01 1.500000e-01"
    assert lines.index(realign[0]) == lines.index("kappa 3.500000e-01") + 1
    assert "code_kick_ui 1.200000e-02" in lines
    params, _ = loopfit.read_params(text)
    np.testing.assert_allclose(np.array(params["realign"]), np.array(CURVE), rtol=1e-6)
    assert [e for e, _ in params["realign"]] == sorted(e for e, _ in params["realign"])
    assert params["code_kick_ui"] == pytest.approx(0.012, rel=1e-6)


def test_params_without_curve_or_kick():
    params, _ = loopfit.read_params(loopfit.format_params(PARAMS, table(8), []))
    assert "realign" not in params and "code_kick_ui" not in params
    text = loopfit.format_params(PARAMS, table(8), [])
    assert "realign" not in text and "code_kick_ui" not in text


@pytest.mark.parametrize("curve,match", [
    ([(-0.4, -0.2), (-0.1, -0.06), (0.05, 0.03)], "two points on each side"),
    ([(-0.1, -0.06), (0.05, 0.03), (0.2, 0.1)], "two points on each side"),
    (CURVE + [(0.2, 0.12)], "strictly increasing"),
    (CURVE[:4] + [(0.5, 0.15)], "under 0.5"),
    ([(-0.5, -0.2)] + CURVE[1:], "under 0.5"),
    (CURVE[:4] + [(0.45, -0.15)], "sign"),
    (CURVE[:4] + [(0.45, 0.0)], "sign"),
    ([(-0.4, -0.2), (-0.1, -0.06), (0.0, 0.01), (0.05, 0.03), (0.2, 0.1)], "sign"),
    (CURVE[:4] + [(0.45, 0.93)], "exceeds"),
    (CURVE[:4] + [(0.45, float("nan"))], "finite"),
    (CURVE[:4] + [(0.45,)], "pairs"),
    ("curve", "pairs"),
])
def test_format_params_refuses_bad_curves(curve, match):
    with pytest.raises(MeasureError, match=match):
        loopfit.format_params({**PARAMS, "realign": curve}, table(8), [])


@pytest.mark.parametrize("change,match", [
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01\n", "").replace("realign 5.000000e-02 3.000000e-02\n", ""),
     "two points on each side"),
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01", "realign 2.000000e-01"), "E_UI G_UI"),
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01", "realign 2.000000e-01 1e-1 3"), "E_UI G_UI"),
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01", "realign 2.000000e-01 0.1x"), "not a realign line"),
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01", "realign 4.000000e-02 3.000000e-02"), "increasing"),
    (lambda t: t.replace("realign 2.000000e-01 1.000000e-01", "realign 2.000000e-01 -1.000000e-01"), "sign"),
    (lambda t: t.replace("code_kick_ui 1.000000e-02", "code_kick_ui -1.000000e-02"), "negative"),
    (lambda t: t + "code_kick_ui 0.02\n", "twice"),
    (lambda t: t.replace("code_kick_ui 1.000000e-02", "code_kick_ui 1e-2 2"), "one value"),
])
def test_read_params_refuses_bad_curves_and_kicks(change, match):
    text = loopfit.format_params({**PARAMS, "realign": CURVE, "code_kick_ui": 0.01}, table(8), [])
    np.testing.assert_allclose(np.array(loopfit.read_params(text)[0]["realign"]), np.array(CURVE), rtol=1e-6)
    with pytest.raises(MeasureError, match=match):
        loopfit.read_params(change(text))


def test_format_params_refuses_a_negative_kick():
    for bad in (-0.01, float("inf"), "0.01"):
        with pytest.raises(MeasureError):
            loopfit.format_params({**PARAMS, "code_kick_ui": bad}, table(8), [])
