"""Known-answer, sign and garbled-input tests of the injector charge bench's measurements
(meas/injx_meas.py) and of its figures from a charge run's columns (benches/injx.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "benches"))
import injx_meas as m  # noqa: E402
from emilc_meas import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pulse_current(amps=2e-3, start=11.2e-9, width=120e-12, step=1e-12, stop=16e-9):
    """A rectangular current pulse of amps for width from start (with one-step edges)."""
    t = np.arange(0.0, stop + step / 2, step)
    i = np.where((t >= start) & (t < start + width), amps, 0.0)
    return t, i


def test_charge_known_pulse():
    t, i = pulse_current()
    assert m.charge(t, i, 11e-9, 16e-9) == pytest.approx(2e-3 * 120e-12, rel=0.01)


def test_charge_sign_and_window():
    t, i = pulse_current()
    assert m.charge(t, -i, 11e-9, 16e-9) == pytest.approx(-240e-15, rel=0.01)
    # a window that misses the pulse holds nothing; half a ramp interpolated at the edge
    assert m.charge(t, i, 12e-9, 16e-9) == 0.0
    ramp = np.linspace(0.0, 1.0, 11)
    assert m.charge(ramp, ramp, 0.25, 0.75) == pytest.approx(0.25, rel=1e-9)


def test_charge_bad_inputs():
    t, i = pulse_current()
    with pytest.raises(MeasureError):
        m.charge(t, i, 11e-9, 17e-9)           # past the data
    with pytest.raises(MeasureError):
        m.charge(t, i, 12e-9, 11e-9)           # empty window
    with pytest.raises(MeasureError):
        m.charge(t[:1], i[:1], 0.0, 1e-12)
    bad = i.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError):
        m.charge(t, bad, 11e-9, 16e-9)
    with pytest.raises(MeasureError):
        m.charge(t[::-1], i, 11e-9, 16e-9)


def test_pulse_width_and_dip():
    t = np.arange(0.0, 16e-9, 1e-12)
    v = np.where((t > 11.1e-9) & (t < 11.1e-9 + 121.4e-12), 1.2, 0.0)
    assert m.pulse_width(t, v, 0.6, 11e-9) == pytest.approx(121.4e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        m.pulse_width(t, v, 0.6, 12e-9)        # no pulse after 12 ns
    x = 2.28 - 0.81 * np.exp(-((t - 11.3e-9) / 50e-12) ** 2)
    assert m.dip(t, x, 10.9e-9, 11e-9, 12e-9) == pytest.approx(0.81, rel=1e-3)
    with pytest.raises(MeasureError):
        m.dip(t, x, 10.9e-9, 11e-9, 17e-9)


def test_bench_figures_from_case():
    """The bench's figures on a stored charge run (a two-pulse stand-in written as ngspice's
    wrdata would): 2 mA for 120 ps into xp in the third period, nothing into xn."""
    import injx
    data = read_wrdata(CASES / "injx_charge.txt")
    got = injx.figures(data, 1.2)
    assert got["charge_fc"] == pytest.approx(240.0, rel=0.02)
    assert got["qn_fc"] == pytest.approx(0.0, abs=0.5)
    assert got["q1c_fc"] == pytest.approx(240.0, rel=0.02)
    assert got["wpp_ps"] == pytest.approx(120.0, abs=3.0)
    assert got["dxp_mv"] == pytest.approx(800.0, rel=0.02)
    assert got["i_vddh_ma"] == pytest.approx(2.7, rel=0.01)


def test_bench_figures_missing_column(tmp_path):
    import injx
    data = read_wrdata(CASES / "injx_charge.txt")
    del data["i(vmxp)"]
    with pytest.raises(MeasureError):
        injx.figures(data, 1.2)
    garbled = tmp_path / "injx.txt"
    text = (CASES / "injx_charge.txt").read_text().splitlines()
    garbled.write_text("\n".join(text[:50] + [text[50].replace("e", "x", 1)] + text[51:]))
    with pytest.raises(MeasureError):
        read_wrdata(garbled)


def test_node_cap_deck_takes_the_ring_node(tmp_path):
    """The node estimate copies xp's elements of analog/ring.sp (not its load) and the band
    switches behind the bank, and holds every band unit out at band 7."""
    import injx

    class Stub:
        header = tmp_path / "header.spice"
    deck = injx.node_cap_deck(Stub(), band=7)
    names = {line.split()[0].lower() for line in deck.splitlines() if line[:1].lower() in "xc"}
    assert {"xq1m2", "xq1l1", "xq1l2", "xq2m1", "xc1p0", "xs1p6"} <= names
    assert "xr1p" not in names and "xq1m1" not in names and "xc1n0" not in names
    assert "vbt0 bt0 0 {vddh * 0}" in deck
    assert "vbt6 bt6 0 {vddh * 1}" in injx.node_cap_deck(Stub(), band=6)
