"""Known-answer, order and garbled-input tests of the clock-quality measurements (meas/noise.py):
duty and skew at the spine taps, noise spectra, phase-noise integration, the impulse sensitivity
from charge kicks, the Hajimiri-Lee phase noise and the injection's realignment transfer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import noise as n  # noqa: E402
from emilc_meas import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square(period, duty, t_end, delay=0.0, step=1e-12, edge=20e-12, vdd=1.2):
    """A trapezoidal clock: rising edges centred at delay + k period, falling edges a duty share
    of the period later, each a linear ramp of `edge` from 0 to vdd."""
    t = np.arange(0.0, t_end, step)
    knots, levels = [], []
    for k in range(-1, int(t_end / period) + 2):
        rise = delay + k * period
        fall = rise + duty * period
        knots += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return t, np.interp(t, knots, levels)


# ---- duty ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.53])
def test_duty_known_answer(duty):
    t, v = square(1.25e-9, duty, 20e-9)
    assert n.duty_pct(t, v, 0.6, 2e-9, 18e-9) == pytest.approx(100 * duty, abs=0.01)


def test_duty_swapped_edges_give_the_complement():
    t, v = square(1.25e-9, 0.45, 20e-9)
    assert n.duty_pct(t, 1.2 - v, 0.6, 2e-9, 18e-9) == pytest.approx(55.0, abs=0.01)


def test_duty_level_matters():
    # a slow edge: measuring at a lower level lengthens the high time
    t, v = square(1.25e-9, 0.5, 20e-9, edge=200e-12)
    assert n.duty_pct(t, v, 0.3, 2e-9, 18e-9) > n.duty_pct(t, v, 0.6, 2e-9, 18e-9) + 5


def test_duty_too_short_and_garbled():
    t, v = square(1.25e-9, 0.5, 20e-9)
    with pytest.raises(MeasureError):
        n.duty_pct(t, v, 0.6, 2e-9, 5e-9)          # two periods, four needed
    with pytest.raises(MeasureError):
        n.duty_pct(t, v, 0.6, 5e-9, 2e-9)          # empty window
    with pytest.raises(MeasureError):
        n.duty_pct(t, v, 2.0, 2e-9, 18e-9)         # level never crossed
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        n.duty_pct(t, bad, 0.6, 2e-9, 18e-9)
    with pytest.raises(MeasureError):
        n.duty_pct(t[::-1], v, 0.6, 2e-9, 18e-9)
    with pytest.raises(MeasureError):
        n.duty_pct(t[:-1], v, 0.6, 2e-9, 18e-9)


def test_duty_glitch_raises():
    t, v = square(1.25e-9, 0.5, 20e-9)
    v = v.copy()
    i = np.searchsorted(t, 10.1e-9)      # a dip inside a high phase: two falls in one period
    v[i:i + 5] = 0.0
    with pytest.raises(MeasureError):
        n.duty_pct(t, v, 0.6, 2e-9, 18e-9)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_duty_extremes_both_orders(order):
    values = {"a": 49.1, "b": 50.0, "c": 51.3}
    table = {k: values[k] for k in order}
    low, low_name, high, high_name = n.duty_extremes(table)
    assert (low, low_name, high, high_name) == (49.1, "a", 51.3, "c")


def test_duty_extremes_bad():
    with pytest.raises(MeasureError):
        n.duty_extremes({})
    with pytest.raises(MeasureError):
        n.duty_extremes({"a": 50.0, "b": float("nan")})


# ---- skew ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("late", [1, 6])
def test_skew_known_answer_either_tap_late(late):
    period = 1.25e-9
    edges = [np.arange(10) * period + 5e-9 for _ in range(8)]
    edges[late] = edges[late] + 7e-12
    edges[3] = edges[3] - 2e-12
    skew, offsets = n.tap_skew(edges, period)
    assert skew == pytest.approx(9e-12, abs=1e-15)
    assert offsets[late] == pytest.approx(7e-12, abs=1e-15)
    assert offsets[3] == pytest.approx(-2e-12, abs=1e-15)


def test_skew_from_waveforms():
    period = 1.25e-9
    edges = []
    for k, delay in enumerate([0, 3e-12, -4e-12, 1e-12]):
        t, v = square(period, 0.5, 20e-9, delay=delay)
        edges.append(n.rising_edges(t, v, 0.6, 2e-9, 18e-9))
    skew, _ = n.tap_skew(edges, period)
    assert skew == pytest.approx(7e-12, abs=0.05e-12)


def test_skew_bad():
    period = 1.25e-9
    good = np.arange(10) * period
    with pytest.raises(MeasureError):
        n.tap_skew([good], period)                               # one tap
    with pytest.raises(MeasureError):
        n.tap_skew([good, np.array([])], period)                 # a tap with no edge
    with pytest.raises(MeasureError):
        n.tap_skew([good, good + period / 2], period)            # a tap off by half a period
    with pytest.raises(MeasureError):
        n.tap_skew([good[:4], good[:4]], period)                 # too few cycles
    with pytest.raises(MeasureError):
        n.tap_skew([good, good], 0.0)


# ---- spectra and integration --------------------------------------------------------------------

def test_band_integral_known_power_laws():
    f = np.logspace(3, 9, 61)
    # 1/f^2: integral A (1/f1 - 1/f2)
    assert n.band_integral(f, 1e-6 / f ** 2, 1e4, 1e8) == pytest.approx(1e-6 * (1e-4 - 1e-8), rel=1e-9)
    # flat: A (f2 - f1)
    assert n.band_integral(f, 3e-12 + 0 * f, 1e4, 1e8) == pytest.approx(3e-12 * (1e8 - 1e4), rel=1e-9)
    # 1/f: A ln(f2/f1)
    assert n.band_integral(f, 2e-9 / f, 1e4, 1e8) == pytest.approx(2e-9 * math.log(1e4), rel=1e-9)


def test_rms_jitter_known_answer():
    # L(f) = -100 dBc/Hz at 1 MHz falling as 1/f^2: S_phi = 2 L; integral 2e-10 * 1e12 * (1/1e4 - 1/1e8)
    f = np.logspace(3, 9, 31)
    s_phi = 2 * 1e-10 * (1e6 / f) ** 2
    var = 2e-10 * 1e12 * (1e-4 - 1e-8)
    expected = math.sqrt(var) / (2 * math.pi * 3.2e9)
    assert n.rms_jitter(f, s_phi, 3.2e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-6)
    # the same phase noise on a carrier four times lower is four times the jitter
    assert n.rms_jitter(f, s_phi, 0.8e9, 1e4, 1e8) == pytest.approx(4 * expected, rel=1e-6)


def test_rms_jitter_from_l_known_answer():
    # a flat L of -150 dBc/Hz at a 200 MHz carrier: S_phi = 2e-15 rad^2/Hz over 10 kHz to 100 MHz
    # gives 2e-15 * (1e8 - 1e4) rad^2, 0.3559 ps; a lost factor of 2 between L and S_phi (0.2517
    # or 0.5033 ps) fails
    f = np.logspace(3, 9, 31)
    s_phi = n.s_phi_from_l(np.full(f.size, -150.0))
    assert s_phi == pytest.approx(np.full(f.size, 2e-15), rel=1e-12)
    expected = math.sqrt(2e-15 * (1e8 - 1e4)) / (2 * math.pi * 2e8)
    assert expected == pytest.approx(0.3559e-12, rel=1e-3)
    assert n.rms_jitter(f, s_phi, 2e8, 1e4, 1e8) == pytest.approx(expected, rel=1e-6)
    # -147 dBc/Hz is twice the power: sqrt(2) times the jitter
    assert n.rms_jitter(f, n.s_phi_from_l(np.full(f.size, -150.0 + 10 * math.log10(2))), 2e8, 1e4, 1e8) == \
        pytest.approx(math.sqrt(2) * expected, rel=1e-6)


def test_s_phi_from_l_bad():
    for bad in (float("nan"), float("inf"), 0.0, 3.0):
        with pytest.raises(MeasureError):
            n.s_phi_from_l(bad)


def test_integration_bad():
    f = np.logspace(3, 9, 31)
    with pytest.raises(MeasureError):
        n.band_integral(f, 1 / f, 1e2, 1e8)              # band below the data
    with pytest.raises(MeasureError):
        n.band_integral(f, -1 / f, 1e4, 1e8)             # negative PSD
    with pytest.raises(MeasureError):
        n.band_integral(f[::-1], 1 / f, 1e4, 1e8)        # frequencies not increasing
    with pytest.raises(MeasureError):
        n.band_integral(f, np.full(f.size, np.nan), 1e4, 1e8)
    with pytest.raises(MeasureError):
        n.rms_jitter(f, 1 / f, 0.0, 1e4, 1e8)


def test_white_flicker_known_answer():
    f = np.logspace(2, 10, 81)
    white, k = n.white_flicker(f, 4e-24 + 1e-18 / f, 3.2e9)
    assert white == pytest.approx(4e-24 + 1e-18 / 3.2e9, rel=1e-3)
    assert k == pytest.approx(1e-18, rel=1e-3)
    white, k = n.white_flicker(f, 4e-24 + 0 * f, 3.2e9)
    assert k == pytest.approx(0.0, abs=1e-30)


def test_white_flicker_bad():
    f = np.logspace(4, 10, 61)
    with pytest.raises(MeasureError):
        n.white_flicker(f, 1e-24 + 0 * f, 3.2e9)          # no data in the flicker band
    with pytest.raises(MeasureError):
        n.white_flicker(f[:3], 1e-24 + 0 * f[:3], 3.2e9)


def test_noise_file_reads(tmp_path):
    # the columns that the jitter bench writes from a noise analysis
    data = read_wrdata(CASES / "noise_stage.txt")
    white, k = n.white_flicker(data["frequency"], data["inoise"] ** 2, 3.2e9)
    assert white == pytest.approx(2.5e-23, rel=0.02)
    assert k == pytest.approx(1e-16, rel=0.02)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "noise_stage_garbled.txt")


# ---- impulse sensitivity -----------------------------------------------------------------------

def synthetic_kicks(isf, period=312.5e-12, kicks=24, spacing=7, charge=2e-15, recover=None, t0=0.1e-9, drift=0.0):
    """Edges of an oscillator whose phase jumps by isf(x) * charge at each kick of phase x, the
    kicks sweeping the cycle; an optional amplitude-recovery wobble on the first edge after a
    kick, and an optional drift of the period (s per cycle)."""
    phases = (np.arange(kicks) + 0.37) / kicks
    kick_cycles = 6 + spacing * np.arange(kicks)
    total = int(kick_cycles[-1] + spacing + 3)
    shift, edges, times = 0.0, [], []
    k = 0
    for cycle in range(total):
        edge = t0 + cycle * period + 0.5 * drift * cycle ** 2 - shift / (2 * math.pi) * period
        edges.append(edge)
        if k < kicks and cycle == kick_cycles[k]:
            time = edge + phases[k] * period
            times.append(time)
            shift += isf(phases[k]) * charge
            k += 1
    edges = np.array(edges)
    if recover is not None:
        for time in times:
            i = np.searchsorted(edges, time)
            edges[i] += recover
    return edges, np.array(times), phases


def test_kick_isf_known_sine():
    isf = lambda x: 1e13 * math.sin(2 * math.pi * x + 0.3)  # noqa: E731  rad/C
    edges, times, phases = synthetic_kicks(isf, recover=0.4e-12)
    out = n.kick_isf(edges, times, 2e-15)
    assert out["period"] == pytest.approx(312.5e-12, rel=1e-9)
    assert np.allclose(out["phase"], np.sort(phases), atol=1e-6)
    expected = np.array([isf(x) for x in np.sort(phases)])
    assert np.allclose(out["h"], expected, rtol=1e-6, atol=1e13 * 1e-6)


def test_kick_isf_with_a_drifting_period():
    # the free-running period drifts by 0.2 ps over 16 cycles, as the ring's bias settles
    isf = lambda x: 1e13 * math.sin(2 * math.pi * x + 0.3)  # noqa: E731
    edges, times, phases = synthetic_kicks(isf, drift=-0.0125e-12, recover=0.3e-12)
    out = n.kick_isf(edges, times, 2e-15)
    expected = np.array([isf(x) for x in np.sort(phases)])
    assert np.max(np.abs(out["h"] - expected)) < 0.03 * 1e13


def test_kick_isf_sign_of_delay():
    # a kick that delays the next edges is a negative phase shift
    edges = 0.1e-9 + np.arange(40) * 312.5e-12
    edges[20:] += 1e-12
    out = n.kick_isf(edges, [edges[6] + 100e-12, edges[12] + 50e-12, edges[19] + 100e-12, edges[30] + 10e-12],
                     1e-15, settle_cycles=0)
    assert out["shift"][2] == pytest.approx(1e-12, abs=1e-18)
    assert out["dphi"][2] == pytest.approx(-2 * math.pi * 1e-12 / 312.5e-12, rel=1e-9)
    assert out["dphi"][2] < 0 and abs(out["dphi"][0]) < 1e-9


def test_kick_isf_bad():
    edges = 0.1e-9 + np.arange(40) * 312.5e-12
    with pytest.raises(MeasureError):
        n.kick_isf(edges, [1e-9, 2e-9, 3e-9], 1e-15)               # three kicks
    with pytest.raises(MeasureError):
        n.kick_isf(edges, [2e-9, 2.5e-9, 5e-9, 7e-9], 1e-15)       # two kicks closer than settle + 3 periods
    with pytest.raises(MeasureError):
        n.kick_isf(edges, [1e-9, 2e-9, 3e-9, 20e-9], 1e-15)        # a kick after the last edge
    with pytest.raises(MeasureError):
        n.kick_isf(np.delete(edges, 10), [2e-9, 4e-9, 6e-9, 8e-9], 1e-15)   # a missing edge
    with pytest.raises(MeasureError):
        n.kick_isf(edges, [1e-9, 2e-9, 3e-9, 5e-9], 0.0)


def test_cycle_mean_known_answers():
    x = (np.arange(40) + 0.5) / 40
    assert n.cycle_mean(x, np.sin(2 * math.pi * x) ** 2) == pytest.approx(0.5, abs=1e-9)
    assert n.cycle_mean(x, np.sin(2 * math.pi * x)) == pytest.approx(0.0, abs=1e-12)
    # order of the samples does not matter
    rng = np.random.default_rng(1)
    order = rng.permutation(40)
    assert n.cycle_mean(x[order], (1 + np.cos(2 * math.pi * x))[order]) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasureError):
        n.cycle_mean(x[:20] / 2, x[:20])                    # half the cycle uncovered
    with pytest.raises(MeasureError):
        n.cycle_mean(np.array([0.1, 0.2, 0.3, 1.2]), np.ones(4))


def test_hajimiri_lee_known_answer():
    # h = H0 sin: <h^2> = H0^2 / 2; white S per node, N nodes: S_phi = N H0^2 S / 2 / (2 pi f)^2
    x = (np.arange(48) + 0.5) / 48
    h0, s, nodes = 2e13, 4e-24, 8
    f = np.array([1e5, 1e6])
    w, fl = n.hajimiri_lee(f, x, h0 * np.sin(2 * math.pi * x), np.full(48, s), np.zeros(48), np.ones(48), nodes)
    assert w == pytest.approx(nodes * h0 ** 2 * s / 2 / (2 * math.pi * f) ** 2, rel=1e-9)
    assert np.all(fl == 0)
    # flicker steered with the sign of the sensitivity: <|h|> = 2 H0 / pi
    k = 1e-16
    sign = np.sign(np.sin(2 * math.pi * x))
    w, fl = n.hajimiri_lee(f, x, h0 * np.sin(2 * math.pi * x), np.zeros(48), np.full(48, k), sign, 1)
    c0 = 2 * h0 / math.pi * math.sqrt(k)
    assert fl == pytest.approx(c0 ** 2 / f / (2 * math.pi * f) ** 2, rel=2e-3)
    # the same flicker not steered (one sign throughout) averages out
    w, fl = n.hajimiri_lee(f, x, h0 * np.sin(2 * math.pi * x), np.zeros(48), np.full(48, k), np.ones(48), 1)
    assert np.all(fl < 1e-12 * c0 ** 2 / f / (2 * math.pi * f) ** 2)


def test_hajimiri_lee_bad():
    x = (np.arange(8) + 0.5) / 8
    with pytest.raises(MeasureError):
        n.hajimiri_lee([1e6, 1e7], x, np.ones(8), np.ones(7), np.ones(8), np.ones(8))
    with pytest.raises(MeasureError):
        n.hajimiri_lee([1e6, 1e7], x, np.ones(8), -np.ones(8), np.ones(8), np.ones(8))
    with pytest.raises(MeasureError):
        n.hajimiri_lee([0.0, 1e7], x, np.ones(8), np.ones(8), np.ones(8), np.ones(8))


# ---- realignment --------------------------------------------------------------------------------

def test_realignment_limits():
    f_ref, kappa = 200e6, 0.4
    low = np.array([1e3, 1e4])
    # low offsets: the free-running noise is suppressed as (2 pi f / (kappa f_ref))^2
    assert n.realign_free(low, kappa, f_ref) == pytest.approx((2 * math.pi * low / (kappa * f_ref)) ** 2, rel=1e-3)
    # the reference comes through n^2 at low offsets, and less towards f_ref / 2
    assert n.realign_ref(low, kappa, f_ref, 16) == pytest.approx(256.0, rel=1e-6)
    half = n.realign_ref([f_ref / 2], kappa, f_ref, 16)[0]
    assert half == pytest.approx((16 * kappa / (2 - kappa)) ** 2, rel=1e-9)
    # at f_ref / 2, H_rl = 2 / (2 - kappa)
    assert n.realign_free([f_ref / 2], kappa, f_ref)[0] == pytest.approx((2 / (2 - kappa)) ** 2, rel=1e-9)
    # a stronger injection suppresses more
    assert n.realign_free(low, 0.8, f_ref)[0] < n.realign_free(low, 0.4, f_ref)[0] / 3.9


def test_realignment_bad():
    with pytest.raises(MeasureError):
        n.realign_free([1e6], 0.0, 200e6)
    with pytest.raises(MeasureError):
        n.realign_free([1e6], 2.5, 200e6)
    with pytest.raises(MeasureError):
        n.realign_ref([1e6], 0.5, 200e6, 0)
    with pytest.raises(MeasureError):
        n.realign_ref([1e6], 0.5, 0.0, 16)


# ---- settling ----------------------------------------------------------------------------------

def test_window_mean_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.6 + 0.3 * np.sin(2 * math.pi * 1e9 * t)
    assert n.window_mean(t, v, 1e-9, 4e-9) == pytest.approx(0.6, abs=1e-6)       # whole periods
    assert n.window_mean(t, t * 1e9, 2e-9, 4e-9) == pytest.approx(3.0, abs=1e-9)  # a ramp: its middle
    with pytest.raises(MeasureError):
        n.window_mean(t, v, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        n.window_mean(t, v, 4e-9, 2e-9)


@pytest.mark.parametrize("start", [0.55, 0.62])
def test_geometric_limit_known(start):
    # from either side of the limit 0.58, ratio 0.8
    y = [0.58 + (start - 0.58) * 0.8 ** k for k in range(3)]
    limit, ratio = n.geometric_limit(*y)
    assert limit == pytest.approx(0.58, abs=1e-12)
    assert ratio == pytest.approx(0.8, abs=1e-9)


def test_geometric_limit_settled_and_bad():
    assert n.geometric_limit(0.5, 0.50001, 0.50001, tiny=1e-4) == (0.50001, 0.0)
    with pytest.raises(MeasureError):
        n.geometric_limit(0.5, 0.6, 0.8)        # growing steps
    with pytest.raises(MeasureError):
        n.geometric_limit(0.5, 0.6, 0.55)       # ringing
    with pytest.raises(MeasureError):
        n.geometric_limit(0.5, float("nan"), 0.55)


def test_kick_isf_phase_from_another_node():
    # the same kicks, their phase counted from a node whose edges lead by a quarter period
    isf = lambda x: 1e13 * math.cos(2 * math.pi * x)  # noqa: E731
    edges, times, phases = synthetic_kicks(isf)
    period = 312.5e-12
    lead = edges - period / 4
    out = n.kick_isf(edges, times, 2e-15, phase_edges=lead)
    assert np.allclose(out["phase"], (np.sort(phases) + 0.25) % 1.0, atol=5e-3)
    with pytest.raises(MeasureError):
        n.kick_isf(edges, times, 2e-15, phase_edges=lead[lead > times[3]])   # none before the first kicks


# ---- edge jitter -------------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [0.2e-12, 0.8e-12])
def test_edge_jitter_known_answer(sigma):
    rng = np.random.default_rng(7)
    period = 1.25e-9
    k = np.arange(400)
    drift = 3e-12 * (k / 400) ** 2                  # a slow settling trend
    alternation = 0.4e-12 * (-1.0) ** k             # a divide-by-2 load on every other edge
    edges = 2e-9 + k * period + drift + alternation + rng.normal(0, sigma, k.size)
    rms, alt, used = n.edge_jitter(edges, period, 0, 1)
    assert used == 400
    assert rms == pytest.approx(sigma, rel=0.1)
    assert alt == pytest.approx(0.4e-12, abs=0.1e-12)


def test_edge_jitter_bad():
    period = 1.25e-9
    edges = np.arange(20) * period
    with pytest.raises(MeasureError):
        n.edge_jitter(edges, period, 0, 5 * period)              # too few edges
    with pytest.raises(MeasureError):
        n.edge_jitter(np.delete(edges, 8), period, 0, 1)         # a missing edge
    with pytest.raises(MeasureError):
        n.edge_jitter(edges[::-1], period, 0, 1)
    with pytest.raises(MeasureError):
        n.edge_jitter(edges, 0.0, 0, 1)


@pytest.mark.parametrize("kappa, drift", [(0.5, 0.003), (0.25, -0.002), (0.8, 0.0)])
def test_fit_realignment_known(kappa, drift):
    i = np.arange(8)
    p = 0.43 + drift * i - 0.05 * (1 - kappa) ** i
    k, b, c, rms = n.fit_realignment(p)
    assert k == pytest.approx(kappa, abs=1e-3)
    assert b == pytest.approx(drift, abs=1e-5)
    assert c == pytest.approx(-0.05, abs=1e-4)
    assert rms < 1e-6


def test_fit_realignment_unwraps():
    # a locked phase near the wrap: -0.48 before the step is +0.47 after it
    i = np.arange(8)
    p = -0.48 - 0.05 * 0.5 ** i
    wrapped = (p + 0.5) % 1.0 - 0.5
    assert n.fit_realignment(wrapped)[0] == pytest.approx(0.5, abs=1e-3)


def test_fit_realignment_bad():
    with pytest.raises(MeasureError):
        n.fit_realignment([0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        n.fit_realignment(np.full(8, 0.2))              # no step
    with pytest.raises(MeasureError):
        n.fit_realignment([0.1, np.nan, 0.1, 0.1, 0.1])


# ---- a reference that follows the free-running period ------------------------------------------

def test_kick_isf_local_periods():
    # a period that drifts by -0.0125 ps a cycle: each kick's local period is that at its time
    isf = lambda x: 1e13 * math.sin(2 * math.pi * x + 0.3)  # noqa: E731
    edges, times, phases = synthetic_kicks(isf, drift=-0.0125e-12)
    out = n.kick_isf(edges, times, 2e-15)
    assert np.allclose(out["times"], np.sort(times))
    cycles = (out["times"] - 0.1e-9) / 312.5e-12
    assert np.allclose(out["periods"], 312.5e-12 - 0.0125e-12 * cycles, atol=0.03e-12)
    assert out["periods"][0] > out["periods"][-1] + 1e-12


def test_tracking_edges_known():
    # a period falling from 312.5 to 310.5 ps over 20 ns: each period is 16 of the period at its middle
    t, T = np.array([0.0, 20e-9]), np.array([312.5e-12, 310.5e-12])
    e = n.tracking_edges(0.1e-9, 5, 16, t, T)
    middle = e[:-1] + np.diff(e) / 2
    assert np.allclose(np.diff(e), 16 * np.interp(middle, t, T), rtol=1e-9)
    # the first period's middle lies 2.6 ns in, where the period is 312.24 ps
    assert np.diff(e)[0] == pytest.approx(16 * 312.24e-12, rel=2e-5)
    assert np.all(np.diff(np.diff(e)) < 0)
    # held outside the samples
    late = n.tracking_edges(30e-9, 3, 16, t, T)
    assert np.allclose(np.diff(late), 16 * 310.5e-12)
    # a flat period gives a plain clock; another n scales it
    assert np.allclose(np.diff(n.tracking_edges(0.0, 4, 8, t, [312.5e-12] * 2)), 8 * 312.5e-12)


def test_tracking_edges_bad():
    t, T = [0.0, 20e-9], [312.5e-12, 310.5e-12]
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 5, 16, [0.0], [312.5e-12])
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 5, 16, [20e-9, 0.0], T)            # times not increasing
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 5, 16, t, [312.5e-12, -1.0])
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 5, 16, t, [312.5e-12, float("nan")])
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 1, 16, t, T)
    with pytest.raises(MeasureError):
        n.tracking_edges(0.0, 5, 0, t, T)
