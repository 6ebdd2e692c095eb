"""Known-answer, order and garbled-input tests of the bench measurements (meas/emilc_meas.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import emilc_meas as m  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(f, t_end, step=1e-12, phase=0.0):
    t = np.arange(0.0, t_end, step)
    return t, np.sin(2 * math.pi * f * t + phase)


# ---- reading --------------------------------------------------------------------------------

def test_read_wrdata_good():
    data = m.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(op)", "v(on)"]
    assert data["v(op)"][1] == pytest.approx(2.2)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt",
                                  "wrdata_nan.txt", "wrdata_empty.txt", "wrdata_time_back.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / name)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt")


def test_figures_from_log():
    text = "f_ghz = 3.2000e+00\nvmax                =  2.47e+00 at=  9.5e-09\n"
    assert m.figures_from_log(text, ["f_ghz", "vmax"]) == {"f_ghz": 3.2, "vmax": 2.47}
    with pytest.raises(m.MeasureError):
        m.figures_from_log("f_ghz = failed\n", ["f_ghz"])
    with pytest.raises(m.MeasureError):
        m.figures_from_log("", ["f_ghz"])


# ---- edges, frequency, duty -----------------------------------------------------------------

def test_frequency_known_answer():
    t, v = sine(3.2e9, 5e-9)
    assert m.frequency(t, v, cycles=8) == pytest.approx(3.2e9, rel=1e-4)
    t, v = sine(1.6e9, 5e-9)
    assert m.frequency(t, v, cycles=4) == pytest.approx(1.6e9, rel=1e-4)


def test_crossings_rise_and_fall_differ():
    t, v = sine(1e9, 3e-9)
    rises, falls = m.crossings(t, v, 0, "rise"), m.crossings(t, v, 0, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)      # sin rises through 0 at whole periods
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)    # and falls at half periods
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0, "both")


def test_frequency_too_short():
    t, v = sine(1e9, 3e-9)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, cycles=8)


def test_duty_cycle_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    v = ((t % 1e-9) < 0.3e-9).astype(float)
    assert m.duty_cycle(t, v, 0.5) == pytest.approx(0.3, abs=0.002)
    assert m.duty_cycle(t, 1 - v, 0.5) == pytest.approx(0.7, abs=0.002)


# ---- tuning figures -------------------------------------------------------------------------

SAMPLED = (0, 1, 31, 32, 63, 64, 95, 96, 126, 127)


def linear_table(step=0.1e9, fine_span=0.25e9, base=2.0e9, fines=range(128)):
    return {(b, f): base + b * step + fine_span * f / 127 for b in range(8) for f in fines}


def test_tune_known_answer():
    fig = m.tune_figures(linear_table())
    assert fig["fmin_ghz"] == pytest.approx(2.0)
    assert fig["fmax_ghz"] == pytest.approx(2.0 + 0.7 + 0.25)
    # overlap = (fine_span - step) / fine_span = 60 %
    assert fig["overlap_pct_of_fine"] == pytest.approx(60.0)
    assert fig["codes_per_band"] == [128] * 8


def test_tune_sampled_gives_the_full_figures():
    full = m.tune_figures(linear_table())
    for codes in (SAMPLED, (0, 127), (0, 64, 127)):
        fig = m.tune_figures(linear_table(fines=codes))
        assert fig["codes_per_band"] == [len(codes)] * 8
        for name in ("fmin_ghz", "fmax_ghz", "overlap_pct_of_fine"):
            assert fig[name] == pytest.approx(full[name])


def test_tune_picks_the_worst_pair_in_either_order():
    for fines in (range(128), SAMPLED):
        table = linear_table(fines=fines)
        for b in range(3, 8):          # a larger step between bands 2 and 3, shifted up
            for f in fines:
                table[(b, f)] += 0.05e9
        assert m.tune_figures(table)["overlap_pct_of_fine"] == pytest.approx(40.0)
        table = linear_table(fines=fines)
        for b in range(6, 8):          # the same step between bands 5 and 6
            for f in fines:
                table[(b, f)] += 0.05e9
        assert m.tune_figures(table)["overlap_pct_of_fine"] == pytest.approx(40.0)


def test_tune_gap_is_negative():
    fig = m.tune_figures(linear_table(step=0.3e9, fines=SAMPLED))
    assert fig["overlap_pct_of_fine"] == pytest.approx(-20.0)


@pytest.mark.parametrize("band,code", [(5, 64), (2, 32), (0, 1), (7, 127)])
def test_tune_non_monotonic_raises(band, code):
    """A curve that falls between two sampled codes, early or late in the code range, in a low or
    a high band, makes the sampled figures invalid: no figure, an error."""
    for fines in (range(128), SAMPLED):
        table = linear_table(fines=fines)
        table[(band, code)] = table[(band, code - 1)] - 1e6
        with pytest.raises(m.MeasureError, match="not monotonic"):
            m.tune_figures(table)
        table[(band, code)] = table[(band, code - 1)]           # a flat step is not a rise either
        with pytest.raises(m.MeasureError, match="not monotonic"):
            m.tune_figures(table)


def test_tune_falling_curve_raises():
    """Codes and frequencies swapped in order: each band falls with its code."""
    table = {(b, f): 3.0e9 + b * 0.1e9 - 1e6 * f for b in range(8) for f in SAMPLED}
    with pytest.raises(m.MeasureError, match="not monotonic"):
        m.tune_figures(table)


def test_tune_missing_or_garbled_input():
    table = linear_table(fines=SAMPLED)
    del table[(4, 127)]                                          # a band end
    with pytest.raises(m.MeasureError, match="fine code 127"):
        m.tune_figures(table)
    table = linear_table(fines=SAMPLED)
    del table[(3, 0)]
    with pytest.raises(m.MeasureError, match="fine code 0"):
        m.tune_figures(table)
    table = {k: v for k, v in linear_table(fines=SAMPLED).items() if k[0] != 6}   # a whole band
    with pytest.raises(m.MeasureError):
        m.tune_figures(table)
    for bad in (float("nan"), -1.0, 0.0, "3.2e9x", None):
        table = linear_table(fines=SAMPLED)
        table[(1, 31)] = bad
        with pytest.raises(m.MeasureError):
            m.tune_figures(table)
    for key in ((1, 128), (8, 0), (1, -1), (1, 2.5), "b1f3", (1,)):
        table = linear_table(fines=SAMPLED)
        table[key] = 3.0e9
        with pytest.raises(m.MeasureError):
            m.tune_figures(table)
    with pytest.raises(m.MeasureError):
        m.tune_figures({})
    # a 5-bit table (codes 0..31) is not a 7-bit one: code 127 is missing
    with pytest.raises(m.MeasureError):
        m.tune_figures({(b, f): 2e9 + b * 1e8 + f * 1e7 for b in range(8) for f in range(32)})


def test_fine_steps_known_answer_and_worst_in_either_order():
    # linear in frequency: the largest step in % is at the lowest frequency (band 0, code 0)
    table = linear_table()
    lsb = 100 * (0.25e9 / 127) / 2.0e9
    fig = m.fine_steps(table)
    assert fig["lsb_max_pct"] == pytest.approx(lsb) and fig["lsb_max_at"] == (0, 0)
    assert fig["lsb_min_at"] == (7, 126) and fig["pairs"] == 8 * 127
    for band, code in ((6, 100), (1, 10)):
        table = linear_table()
        for f in range(code + 1, 128):                           # a double step at (band, code)
            table[(band, f)] += 0.25e9 / 127
        fig = m.fine_steps(table)
        assert fig["lsb_max_at"] == (band, code)
        assert fig["lsb_max_pct"] == pytest.approx(100 * 2 * 0.25e9 / 127 / table[(band, code)])


def test_fine_steps_sampled_and_bad_input():
    fig = m.fine_steps(linear_table(fines=SAMPLED))
    assert fig["pairs"] == 8 * 5 and fig["lsb_max_at"] == (0, 0)
    with pytest.raises(m.MeasureError, match="adjacent"):
        m.fine_steps(linear_table(fines=(0, 64, 127)))
    table = linear_table(fines=SAMPLED)
    table[(2, 64)] = table[(2, 63)] * 0.999
    with pytest.raises(m.MeasureError, match="not monotonic"):
        m.fine_steps(table)


def test_band_steps_known_answer_and_least_in_either_order():
    # bottoms 2.0, 2.1, ..., 2.7 GHz: steps 100 x 0.1 / (2.0 + 0.1 k) %, the least at the top (k = 6)
    fig = m.band_steps(linear_table(fines=SAMPLED))
    assert fig["steps_pct"][0] == pytest.approx(5.0) and fig["least_at"] == 6
    assert fig["least_pct"] == pytest.approx(100 * 0.1 / 2.6)
    for k in (1, 5):                                          # a band that runs as the one above it
        table = linear_table(fines=SAMPLED)
        for f in SAMPLED:
            table[(k, f)] = table[(k + 1, f)]
        fig = m.band_steps(table)
        assert fig["least_at"] == k and fig["least_pct"] == pytest.approx(0.0)
        assert fig["steps_pct"][k - 1] == pytest.approx(100 * 0.2 / (2.0 + 0.1 * (k - 1)))
    # a band slower than the one below gives a negative step
    table = linear_table(fines=SAMPLED)
    for f in SAMPLED:
        table[(3, f)] -= 0.15e9
    assert m.band_steps(table)["least_pct"] == pytest.approx(100 * (-0.05) / 2.2)   # 2.2 -> 2.15 GHz


def test_band_steps_bad_input():
    with pytest.raises(m.MeasureError):
        m.band_steps({})
    table = linear_table(fines=SAMPLED)
    del table[(4, 0)]
    with pytest.raises(m.MeasureError):
        m.band_steps(table)
    table = linear_table(fines=SAMPLED)
    table[(2, 0)] = float("nan")
    with pytest.raises(m.MeasureError):
        m.band_steps(table)


def test_nearest_code():
    table = {(0, 0): 3.0e9, (0, 1): 3.3e9, (1, 0): 3.15e9}
    assert m.nearest_code(table, 3.2e9) == ((1, 0), 3.15e9)
    with pytest.raises(m.MeasureError):
        m.nearest_code({}, 3.2e9)


# ---- lock -----------------------------------------------------------------------------------

def locked_edges(n=16, periods=40, f_ref=200e6, start_error=0.4, kappa=0.5, offset=0.1):
    """Reference edges and ring edges of an ideal realigned ring: one free-running period before
    the first reference edge at start_error UI from the settled phase `offset`, then an error
    that shrinks by (1 - kappa) at each reference edge."""
    t_ref = 1 / f_ref
    ref = np.arange(periods + 1) * t_ref
    ring = list(-t_ref + (offset + start_error + np.arange(n)) * t_ref / n)
    for i in range(periods):
        phase = offset + start_error * (1 - kappa) ** (i + 1)
        ring.extend(ref[i] + (phase + np.arange(n)) * t_ref / n)
    return ref, np.array(ring)


def test_lock_known_answer():
    ref, ring = locked_edges()
    fig = m.lock_figures(ref, ring, 16)
    assert fig["locked"] == 1
    assert fig["start_error_ui"] == pytest.approx(0.4, abs=1e-9)
    assert fig["settled_phase_ui"] == pytest.approx(0.1, abs=1e-6)


def test_lock_wrong_ratio_fails():
    ref, ring = locked_edges(n=16)
    assert m.lock_figures(ref, ring, 8)["locked"] == 0     # 16 edges where 8 were asked for
    ref, ring = locked_edges(n=8)
    assert m.lock_figures(ref, ring, 16)["locked"] == 0


def test_lock_not_settled_fails():
    ref, ring = locked_edges(periods=25, kappa=0.2)        # still moving by 0.4*0.2*0.8^5 = 0.026
    fig = m.lock_figures(ref, ring, 16)
    assert fig["counts_ok"] and fig["locked"] == 0
    assert fig["max_step_ui"] > 0.01


def test_lock_small_start_error_does_not_count():
    ref, ring = locked_edges(start_error=0.1)
    assert m.lock_figures(ref, ring, 16)["locked"] == 0


def test_lock_start_error_sign_either_way():
    ref, ring = locked_edges(start_error=-0.3, offset=0.35)
    fig = m.lock_figures(ref, ring, 16)
    assert fig["locked"] == 1 and fig["start_error_ui"] == pytest.approx(0.3, abs=1e-9)
    assert fig["phase_error_ui"][0] == pytest.approx(-0.3, abs=1e-9)


def test_lock_swapped_inputs_fail():
    ref, ring = locked_edges()
    with pytest.raises(m.MeasureError):
        m.lock_figures(ring[:5], ref[:3], 16)              # too few periods once swapped
    assert m.lock_figures(ring, ref, 16)["locked"] == 0


def test_lock_too_few_periods():
    ref, ring = locked_edges(periods=10)
    with pytest.raises(m.MeasureError):
        m.lock_figures(ref, ring, 16)


# ---- spur -----------------------------------------------------------------------------------

def test_spur_known_answer():
    t = np.arange(0, 100e-9, 2e-12)
    fc, fo = 800e6, 200e6
    a = 10 ** (-30 / 20)          # two sidebands of -30 dBc each: amplitude modulation
    v = np.sin(2 * math.pi * fc * t) + a * np.sin(2 * math.pi * (fc + fo) * t) + a * np.sin(2 * math.pi * (fc - fo) * t)
    assert m.spur_dbc(t, v, fc, fo) == pytest.approx(-30.0, abs=0.3)
    v = np.sin(2 * math.pi * fc * t) + 2 * a * np.sin(2 * math.pi * (fc - fo) * t)
    assert m.spur_dbc(t, v, fc, fo) == pytest.approx(-30.0 + 20 * math.log10(2), abs=0.3)


def test_spur_larger_sideband_on_either_side():
    # unequal sidebands, the larger one above the carrier and then below it: the figure is the
    # larger (-26 dBc) both times, never the lower alone nor the upper alone
    t = np.arange(0, 100e-9, 2e-12)
    fc, fo = 800e6, 200e6
    big, small = 10 ** (-26 / 20), 10 ** (-40 / 20)
    carrier = np.sin(2 * math.pi * fc * t)
    above = carrier + big * np.sin(2 * math.pi * (fc + fo) * t) + small * np.sin(2 * math.pi * (fc - fo) * t)
    below = carrier + small * np.sin(2 * math.pi * (fc + fo) * t) + big * np.sin(2 * math.pi * (fc - fo) * t)
    assert m.spur_dbc(t, above, fc, fo) == pytest.approx(-26.0, abs=0.3)
    assert m.spur_dbc(t, below, fc, fo) == pytest.approx(-26.0, abs=0.3)


def test_spur_garbled_waveform_fails():
    t = np.arange(0, 100e-9, 2e-12)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, np.sin(t)[:-1], 800e6, 200e6)        # columns of unequal length
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t[:8], np.sin(t[:8]), 800e6, 200e6)      # a few points only


def test_spur_bad_input():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, np.sin(t), 800e6, 200e6)             # under four offset periods
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, np.sin(t), 200e6, 800e6)


# ---- frequency and mean per window (benches/dev/ring_settle.py) ------------------------------

def chirp(f1, f2, t_switch, t_end, step=1e-12):
    """A sine at f1 up to t_switch and f2 after it, its phase continuous."""
    t = np.arange(0.0, t_end, step)
    phase = np.where(t < t_switch, f1 * t, f1 * t_switch + f2 * (t - t_switch))
    return t, np.sin(2 * math.pi * phase)


def test_window_frequencies_known_answer_both_orders():
    t, v = chirp(3.0e9, 3.3e9, 10e-9, 20e-9)
    early, late = m.window_frequencies(t, v, [(1e-9, 9e-9), (11e-9, 19e-9)])
    assert early == pytest.approx(3.0e9, rel=2e-4)
    assert late == pytest.approx(3.3e9, rel=2e-4)
    t, v = chirp(3.3e9, 3.0e9, 10e-9, 20e-9)
    assert m.window_frequencies(t, v, [(11e-9, 19e-9), (1e-9, 9e-9)]) == pytest.approx([3.0e9, 3.3e9], rel=2e-4)


def test_window_frequencies_rising_edges_only():
    # the falling crossings of -v are the rising ones of v: the same frequency, never twice it
    t, v = sine(2.5e9, 10e-9)
    assert m.window_frequencies(t, -v, [(1e-9, 9e-9)])[0] == pytest.approx(2.5e9, rel=2e-4)


@pytest.mark.parametrize("windows", [[(5e-9, 5e-9)], [(6e-9, 5e-9)], [(1e-9, 30e-9)], [(-1e-9, 2e-9)],
                                     [(1e-9, 2.2e-9)]])
def test_window_frequencies_bad_windows(windows):
    t, v = sine(3e9, 10e-9)
    with pytest.raises(m.MeasureError):
        m.window_frequencies(t, v, windows)


def test_window_frequencies_garbled():
    t, v = sine(3e9, 10e-9)
    v[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.window_frequencies(t, v, [(1e-9, 9e-9)])
    with pytest.raises(m.MeasureError):
        m.window_frequencies(t[:10], v[:5], [(0.0, 1e-12)])
    with pytest.raises(m.MeasureError):
        m.window_frequencies([], [], [(0.0, 1e-9)])


def test_window_means_known_answer_and_errors():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 6.0])
    # 0..2: (1 + 2) / 2 = 1.5; 2..4: 4; unequal windows in both orders
    assert m.window_means(t, x, [(0.0, 2.0), (2.0, 4.0)]) == pytest.approx([1.5, 4.0])
    assert m.window_means(t, x, [(2.0, 4.0), (0.0, 2.0)]) == pytest.approx([4.0, 1.5])
    with pytest.raises(m.MeasureError):
        m.window_means(t, x, [(2.5, 3.5)])          # one sample inside
    with pytest.raises(m.MeasureError):
        m.window_means(t, x, [(0.0, 5.0)])          # past the end
    with pytest.raises(m.MeasureError):
        m.window_means(t, np.array([0.0, np.inf, 1.0, 2.0]), [(0.0, 4.0)])
