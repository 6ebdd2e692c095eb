"""Known-answer, order and garbled-input tests of the output path's measurements
(meas/cml_meas.py): edge movement under a tone, and the safe-area check."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import cml_meas as c  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def modulated(f=800e6, fm=37e6, shift=5e-12, t_end=100e-9, step=1e-12, fall_shift=None):
    """A clock whose rising edges move by +-shift (peak) at fm, falling edges by +-fall_shift."""
    t = np.arange(0.0, t_end, step)
    mod = np.sin(2 * math.pi * fm * t)
    rise = 2 * math.pi * f * (t - shift * mod)
    v = np.sin(rise)
    if fall_shift is not None:
        # a square wave built from separately moved edges: high between rise and fall
        ph_r = (f * (t - shift * mod)) % 1.0
        ph_f = (f * (t - fall_shift * mod) - 0.5) % 1.0
        v = np.where(ph_r < ph_f, 1.0, -1.0)
    return t, v


def test_wander_known_shift():
    t, v = modulated(shift=5e-12)
    w = c.edge_wander(t, v, 0.0, "rise", after=5e-9)
    assert w["pp"] == pytest.approx(10e-12, rel=0.05)
    assert w["period"] == pytest.approx(1.25e-9, rel=1e-4)


def test_wander_still_clock():
    t, v = modulated(shift=0.0)
    assert c.edge_wander(t, v, 0.0, "rise")["pp"] < 0.05e-12


def test_sensitivity_known_and_units():
    t, v = modulated(shift=5e-12)
    sens, edge = c.edge_sensitivity(t, v, 0.0, tone_pp=0.040, after=5e-9)
    assert sens == pytest.approx(10.0 / 40.0, rel=0.05)


@pytest.mark.parametrize("rise_shift,fall_shift,worst", [(2e-12, 6e-12, "fall"), (6e-12, 2e-12, "rise")])
def test_sensitivity_picks_worse_edge(rise_shift, fall_shift, worst):
    t, v = modulated(shift=rise_shift, fall_shift=fall_shift, step=0.5e-12)
    sens, edge = c.edge_sensitivity(t, v, 0.0, tone_pp=0.020, after=5e-9)
    assert edge == worst
    assert sens == pytest.approx(2 * max(rise_shift, fall_shift) * 1e12 / 20.0, rel=0.08)


def test_wander_bad_inputs():
    t, v = modulated()
    with pytest.raises(MeasureError):
        c.edge_wander(t[:2000], v[:2000], 0.0)            # too few edges
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        c.edge_wander(t, bad, 0.0)
    gap = v.copy()
    gap[(t > 50e-9) & (t < 52e-9)] = -1.0                 # two edges missing
    with pytest.raises(MeasureError):
        c.edge_wander(t, gap, 0.0)
    with pytest.raises(MeasureError):
        c.edge_sensitivity(t, v, 0.0, tone_pp=0.0)
    with pytest.raises(MeasureError):
        c.edge_wander(t, v, 5.0)                          # level never crossed


def test_kit_devices_parse():
    devs = c.kit_devices((CASES / "cml_safe_deck.sp").read_text(), "X1")
    by = {d["name"]: d for d in devs}
    assert sorted(by) == ["x1.xm1", "x1.xm2", "x1.xq1"]
    assert by["x1.xq1"]["nodes"] == {"c": "top", "b": "in", "e": "x1.e", "bn": "0"}
    assert by["x1.xq1"]["nx"] == 2
    assert by["x1.xm1"]["kind"] == "lv" and by["x1.xm1"]["nodes"]["d"] == "out"
    assert by["x1.xm2"]["kind"] == "hv" and by["x1.xm2"]["nodes"]["s"] == "x1.mid"


def test_kit_devices_bad():
    with pytest.raises(MeasureError):
        c.kit_devices((CASES / "cml_safe_deck.sp").read_text(), "X9")     # no such instance
    with pytest.raises(MeasureError):
        c.kit_devices((CASES / "cml_safe_deck_bad.sp").read_text(), "X1")  # 3-node HBT
    with pytest.raises(MeasureError):
        c.kit_devices("title\n+ orphan continuation\n", "X1")


def _data(vce1, vce2, ic1=1e-3):
    t = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1, 11)
    return {"time": t, "top": 2.5 + 0 * t, "in": 1.0 + 0 * t, "out": 0.6 * ramp,
            "x1.e": 2.5 - vce1 * ramp, "x2.e": 2.5 - vce2 * ramp, "x1.mid": 2.0 + 0 * t,
            "x2.mid": 2.0 + 0 * t, "x2.out": 0 * t,
            "@q.x1.xq1.qnpn13g2[ic]": ic1 * ramp}


@pytest.mark.parametrize("vce1,vce2,worst", [(1.2, 1.5, "x2.xq1"), (1.5, 1.2, "x1.xq1")])
def test_safe_area_worst_both_orders(vce1, vce2, worst):
    deck = (CASES / "cml_safe_deck.sp").read_text() + "\nX2 top 0 in x2.out blk\n"
    data = _data(vce1, vce2)
    rows = c.safe_area(data, c.kit_devices(deck, "X1") + c.kit_devices(deck, "X2"))
    w = c.worst_rows(rows)
    assert w["vce_max"]["name"] == worst
    assert w["vce_max"]["vce_max"] == pytest.approx(max(vce1, vce2))
    assert not w["vce_max"]["ok"]                       # 1.5 V is over the 1.45 V kept limit
    assert w["ic_per_nx_max"]["ic_per_nx_max"] == pytest.approx(0.5e-3)   # 1 mA over Nx = 2
    # lv NMOS: drain 0.6 V, gate 1.0 V, source 0: |vgs| = 1.0 is its largest
    assert w["lv"]["which"] == "vgs" and w["lv"]["vmax"] == pytest.approx(1.0)
    # hv PMOS: drain 2.5 V, gate at out (0 at the start), source 2.0: |vgd| 2.5, within 3.3 V
    assert w["hv"]["which"] == "vgd" and w["hv"]["vmax"] == pytest.approx(2.5) and w["hv"]["ok"]


def test_safe_area_gate_to_bulk():
    deck = (CASES / "cml_safe_deck.sp").read_text()
    data = _data(1.0, 1.0)
    data["in"] = 1.4 + 0 * data["time"]          # gate 1.4 V over a bulk at 0, source and drain lower
    data["out"] = 0.5 + 0 * data["time"]
    lv = [r for r in c.safe_area(data, c.kit_devices(deck, "X1")) if r["kind"] == "lv"][0]
    assert lv["vmax"] == pytest.approx(1.4) and not lv["ok"]


def test_safe_area_after_window():
    deck = (CASES / "cml_safe_deck.sp").read_text()
    rows = c.safe_area(_data(1.5, 1.0), c.kit_devices(deck, "X1"), after=0.45e-9)
    hbt = [r for r in rows if r["kind"] == "hbt"][0]
    assert hbt["vce_min"] == pytest.approx(0.75)        # the ramp from t = 0.5 ns on


def test_safe_area_missing_node():
    deck = (CASES / "cml_safe_deck.sp").read_text()
    data = _data(1.0, 1.0)
    del data["x1.e"]
    with pytest.raises(MeasureError):
        c.safe_area(data, c.kit_devices(deck, "X1"))
    with pytest.raises(MeasureError):
        c.safe_area({"top": np.zeros(3)}, c.kit_devices(deck, "X1"))


def test_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "cml_meas.py"), "wander",
                           str(tmp_path / "absent.txt"), "v(out)", "0.6", "0.04", "0"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


def test_command_line_tag(tmp_path):
    t, v = modulated(shift=5e-12, step=2e-12)
    path = tmp_path / "wave.txt"
    path.write_text("time outv\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "cml_meas.py"), "wander", str(path), "outv",
                           "0", "0.04", "5e-9", "--tag", "_800_cm37"], capture_output=True, text=True)
    assert done.returncode == 0
    line = [x for x in done.stdout.splitlines() if x.startswith("edge_ps_per_mv_800_cm37 = ")]
    assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(0.25, rel=0.05)


# ---- nested subcircuits and the HBT peaks taken inside ngspice ---------------------------------

def test_kit_devices_follow_nested_instances():
    devs = c.kit_devices((CASES / "cml_nested_deck.sp").read_text(), "XT")
    by = {d["name"]: d for d in devs}
    assert sorted(by) == ["xt.xi1.xq1", "xt.xi2.xq1", "xt.xqa"]
    assert by["xt.xqa"]["nodes"] == {"c": "top", "b": "in", "e": "xt.e", "bn": "0"}
    # XI1's ports: vh -> top, a -> in, o -> x (XT's port mid)
    assert by["xt.xi1.xq1"]["nodes"] == {"c": "top", "b": "in", "e": "x", "bn": "0"}
    # XI2's ports: a -> x, o -> XT's inner node deep
    assert by["xt.xi2.xq1"]["nodes"] == {"c": "top", "b": "x", "e": "xt.deep", "bn": "0"}
    assert by["xt.xi2.xq1"]["nx"] == 4 and by["xt.xqa"]["nx"] == 1


def test_kit_devices_missing_inner_subcircuit_fails():
    with pytest.raises(MeasureError):
        c.kit_devices((CASES / "cml_nested_deck_missing.sp").read_text(), "XT")
    # a subcircuit that instances itself
    loop = ".subckt a p q\nXq1 p q p 0 npn13G2\nXs p q a\n.ends a\nX1 n1 n2 a\n"
    with pytest.raises(MeasureError):
        c.kit_devices(loop, "X1")
    # an inner instance with a port too many
    extra = ".subckt b p\nXq1 p p 0 0 npn13G2\n.ends b\n.subckt a p q\nXs p q b\n.ends a\nX1 n1 n2 a\n"
    with pytest.raises(MeasureError):
        c.kit_devices(extra, "X1")


def _peak_lines(values):
    return "\n".join(f"soa {name} {v:.6g} {i:.6g}" for name, (v, i) in values.items()) + "\n"


def test_hbt_peak_commands_name_the_vectors():
    devs = c.kit_devices((CASES / "cml_nested_deck.sp").read_text(), "XT")
    saves = c.hbt_peak_saves(devs)
    assert "@q.xt.xi2.xq1.qnpn13g2[ic]" in saves and "v(xt.deep)" in saves and "v(top)" in saves
    assert len(saves) == len(set(saves))
    lines = c.hbt_peak_commands(devs)
    assert "let soa_v = vecmax(v(top) - v(xt.deep))" in lines
    assert sum(line.startswith("echo soa ") for line in lines) == 3


@pytest.mark.parametrize("first,second", [((1.2, 2e-3), (1.6, 4e-3)), ((1.6, 4e-3), (1.2, 2e-3))])
def test_read_hbt_peaks_worst_both_orders(first, second):
    devs = c.kit_devices((CASES / "cml_nested_deck.sp").read_text(), "XT")
    # xt.xqa (Nx = 1) and xt.xi2.xq1 (Nx = 4) swap values; xt.xi1.xq1 stays low
    text = "noise line\n" + _peak_lines({"xt.xqa": first, "xt.xi1.xq1": (0.9, 1e-3), "xt.xi2.xq1": second})
    rows = c.read_hbt_peaks(text, devs)
    vce, ic = c.peak_worst(rows)
    assert vce["vce_max"] == pytest.approx(1.6)
    assert vce["name"] == ("xt.xi2.xq1" if second[0] > first[0] else "xt.xqa")
    # per emitter: 4 mA over Nx = 1 is 4 mA; 4 mA over Nx = 4 is 1 mA, under 2 mA over Nx = 1
    if first[1] > second[1]:
        assert ic["name"] == "xt.xqa" and ic["ic_per_nx_max"] == pytest.approx(4e-3)
    else:
        assert ic["name"] == "xt.xqa" and ic["ic_per_nx_max"] == pytest.approx(2e-3)


def test_read_hbt_peaks_negative_current_counts_by_magnitude():
    devs = c.kit_devices((CASES / "cml_nested_deck.sp").read_text(), "XT")
    text = _peak_lines({"xt.xqa": (1.0, -3.5e-3), "xt.xi1.xq1": (1.0, 1e-3), "xt.xi2.xq1": (1.0, 1e-3)})
    assert c.peak_worst(c.read_hbt_peaks(text, devs))[1]["ic_per_nx_max"] == pytest.approx(3.5e-3)


def test_read_hbt_peaks_missing_and_garbled_fail():
    devs = c.kit_devices((CASES / "cml_nested_deck.sp").read_text(), "XT")
    good = {"xt.xqa": (1.0, 1e-3), "xt.xi1.xq1": (1.0, 1e-3), "xt.xi2.xq1": (1.0, 1e-3)}
    for bad in (_peak_lines({k: v for k, v in good.items() if k != "xt.xi1.xq1"}),     # one missing
                _peak_lines(good) + "soa xt.xqa 1.0 1e-3\n",                          # twice
                _peak_lines(good).replace("soa xt.xqa 1 0.001", "soa xt.xqa 1.0x 0.001"),
                _peak_lines(good).replace("soa xt.xqa 1 0.001", "soa xt.xqa nan 0.001"),
                _peak_lines(good).replace("soa xt.xqa 1 0.001", "soa xt.xqa 1"),
                ""):
        with pytest.raises(MeasureError):
            c.read_hbt_peaks(bad, devs)
    with pytest.raises(MeasureError):
        c.peak_worst([])
