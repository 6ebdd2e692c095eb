"""layout/merge_parallel.py: parallel MOS fingers of an extracted netlist merged into one instance."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel as mp  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "Xx"}


def params(line):
    return {k: mp.spice_number(v) for k, v in (w.split("=", 1) for w in line.split() if "=" in w)
            if k in ("ad", "as", "pd", "ps", "m", "w", "l")}


def test_fingers_merge_with_their_junctions_summed():
    out = instances(mp.merge(CASE.read_text()))
    assert set(out) == {"X0", "X3", "X4", "X5"}          # X1, X2 went into X0
    p = params(out["X0"])
    assert p["m"] == 3
    # on X0's drain node d: 1p + 5p (X1's source is on d) + 1p = 7p over 3 fingers
    assert p["ad"] == pytest.approx(7e-12 / 3)
    assert p["as"] == pytest.approx(7e-12 / 3)           # 2p + 3p + 2p
    assert p["pd"] == pytest.approx(18e-6 / 3)           # 4u + 10u + 4u
    assert p["ps"] == pytest.approx(20e-6 / 3)           # 6u + 8u + 6u
    assert out["X0"].split()[1:5] == ["d", "g", "s", "vss"]


def test_other_widths_dummies_resistors_and_caps_pass():
    text = mp.merge(CASE.read_text())
    out = instances(text)
    assert "m=" not in out["X3"] and params(out["X3"])["w"] == pytest.approx(2e-6)
    assert out["X4"].startswith("X4 s s s vss sg13_lv_nmos")
    assert "rppd" in out["X5"]
    assert "C0 d vss 1.5e-15" in text and "C1 g s 2f" in text


def test_multiplier_on_input_weights():
    text = """.subckt b d g s vss
X0 d g s vss sg13_lv_pmos ad=1p as=1p pd=1u ps=1u w=1u l=0.13u m=2
X1 d g s vss sg13_lv_pmos ad=4p as=4p pd=4u ps=4u w=1u l=0.13u
.ends b
"""
    p = params(instances(mp.merge(text))["X0"])
    assert p["m"] == 3 and p["ad"] == pytest.approx(6e-12 / 3)


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(mp.MergeError):
        mp.merge("")
    with pytest.raises(mp.MergeError):
        mp.merge("X0 d g s b sg13_lv_nmos w=1u l=1u\n")                     # no .subckt
    with pytest.raises(mp.MergeError):
        mp.merge(".subckt b d g s vss\nX0 d g s vss sg13_lv_nmos w=1u\n.ends\n")   # no l
    with pytest.raises(mp.MergeError):
        mp.merge(".subckt b d g s vss\nX0 d g s vss sg13_lv_nmos w=1uu? l=1u\n.ends\n")
    with pytest.raises(mp.MergeError):
        mp.merge(".subckt b d g s vss\nX0 d g s vss sg13_lv_nmos w=1u l=1u\nX0 d g s vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "out.spice").exists()


ONE_NET = ROOT / "tests" / "cases" / "merge_one_net.spice"


def test_one_net_dummies_left_out_and_gate_capacitors_merged():
    text = mp.merge(ONE_NET.read_text())
    out = instances(text)
    # X10, X11 (all four terminals on vss) are gone and counted; X21..X23 went into X20
    assert set(out) == {"X20", "X30", "X40"}
    assert "* 2 MOS with all four terminals on one net left out" in text
    p = params(out["X20"])
    assert p["m"] == 4 and p["w"] == pytest.approx(10e-6) and p["l"] == pytest.approx(2e-6)
    assert out["X20"].split()[1:6] == ["vss", "vdl", "vss", "vss", "sg13_lv_nmos"]
    # a finger whose source and drain are one net but whose bulk is another passes as it was
    assert out["X30"].startswith("X30 d g d vdl sg13_lv_pmos")
    assert "m=" not in out["X40"]
    assert "C0 d vss 1f" in text


def test_one_net_rule_needs_the_bulk_on_that_net_too():
    # the same gate capacitors with their bulk on another net keep every finger: their junctions
    # lie between vss and that net, where the figures count
    text = ONE_NET.read_text().replace("X21 vss vdl vss vss", "X21 vss vdl vss vdl")
    out = instances(mp.merge(text))
    assert "X21" in out and params(out["X20"])["m"] == 3
