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

def linear_table(step=0.1e9, fine_span=0.25e9, base=2.0e9):
    return {(b, f): base + b * step + fine_span * f / 31 for b in range(8) for f in range(32)}


def test_tune_known_answer():
    fig = m.tune_figures(linear_table())
    assert fig["fmin_ghz"] == pytest.approx(2.0)
    assert fig["fmax_ghz"] == pytest.approx(2.0 + 0.7 + 0.25)
    # overlap = (fine_span - step) / fine_span = 60 %
    assert fig["overlap_pct_of_fine"] == pytest.approx(60.0)


def test_tune_picks_the_worst_pair_in_either_order():
    table = linear_table()
    for b in range(3, 8):          # a larger step between bands 2 and 3, shifted up
        for f in range(32):
            table[(b, f)] += 0.05e9
    assert m.tune_figures(table)["overlap_pct_of_fine"] == pytest.approx(40.0)
    table = linear_table()
    for b in range(6, 8):          # the same step between bands 5 and 6
        for f in range(32):
            table[(b, f)] += 0.05e9
    assert m.tune_figures(table)["overlap_pct_of_fine"] == pytest.approx(40.0)


def test_tune_gap_is_negative():
    fig = m.tune_figures(linear_table(step=0.3e9))
    assert fig["overlap_pct_of_fine"] == pytest.approx(-20.0)


def test_tune_missing_code():
    table = linear_table()
    del table[(4, 17)]
    with pytest.raises(m.MeasureError):
        m.tune_figures(table)
    table = linear_table()
    table[(1, 1)] = float("nan")
    with pytest.raises(m.MeasureError):
        m.tune_figures(table)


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


def test_spur_bad_input():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, np.sin(t), 800e6, 200e6)             # under four offset periods
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, np.sin(t), 200e6, 800e6)
