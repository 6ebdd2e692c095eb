"""Netlist transforms of the ring settling runs (benches/dev/ring_settle.py): the cascoded variant
and the held self-heating, on a cut of the ring netlist (tests/cases/ring_settle_netlist.spice)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dev"))
import ring_settle as rs  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "ring_settle_netlist.spice").read_text()


def test_cascoded_moves_every_tail_and_only_tails():
    text = rs.cascoded(CASE)
    assert "X28 vss ib ctm1 vss" in text and "X7 ctm4 ib vss vss" in text
    assert "X139 ctl1 ib vss vss" in text and "X280 vss ib ctl2 vss" in text
    assert "X899 pd ib vss vss" in text                     # the mirror copy keeps its drain
    assert text.count("Xcasm") == 4 and text.count("Xcasl") == 4
    assert "Xcasm1 tm1 vdl ctm1 vss" in text
    assert text.index("Xcasl4") < text.lower().index(".ends ring")


def test_cascoded_refuses_a_netlist_without_its_eight_tails():
    with pytest.raises(rs.em.MeasureError):
        rs.cascoded(CASE.replace("X7 tm4 ib", "X7 tm4 ibx"))


def wrdata(path, names, columns):
    lines = [" ".join(["time"] + names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{x:.6e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


def test_heat_held_takes_each_hbts_own_late_mean(tmp_path):
    t = np.linspace(0.0, 40e-9, 401)
    names = [f"v(xring.{h}.t)" for h in rs.HBTS]
    # xq1m1 ends at 2.0 K, xq1l1 at 0.5 K (different values, so a swap shows); the others 1 K
    cols = [t] + [np.where(t > 15e-9, {"xq1m1": 2.0, "xq1l1": 0.5}.get(h, 1.0), 9.0) for h in rs.HBTS]
    wrdata(tmp_path / "bias.txt", names, cols)
    netlist = CASE
    for h in rs.HBTS[2:]:
        netlist = netlist.replace(".ends ring", f"X{h[1:]} c b e vss npn13g2 nx=1\n.ends ring")
    text = rs.heat_held(netlist, tmp_path)
    assert "Xq1m1 xn on tm1 vss npn13g2 nx=1 selft=0 dtemp=2.0000" in text
    assert "Xq1l1 xn xp tl1 vss npn13g2 nx=1 selft=0 dtemp=0.5000" in text


def test_heat_held_fails_on_a_missing_thermal_node(tmp_path):
    t = np.linspace(0.0, 40e-9, 401)
    wrdata(tmp_path / "bias.txt", ["v(xring.xq1m1.t)"], [t, np.ones_like(t)])
    with pytest.raises(rs.em.MeasureError):
        rs.heat_held(CASE, tmp_path)
    with pytest.raises(rs.em.MeasureError):
        rs.heat_held(CASE, tmp_path / "absent")


def op_log(drop=None):
    """an op run's print lines: ctm 0.40 / tm 1.50 V, ctl 0.35 / tl 1.45 V in every stage, except
    stage 3's latch tail, whose drain sits at 0.20 V (so its margin is the least)"""
    lines = ["v(xring.vdl) = 1.2", "v(ib0) = 0.76"]
    for tail, mid, top in rs.TAILS:
        low = 0.20 if tail == "xm3l" else (0.40 if mid.startswith("ctm") else 0.35)
        lines += [f"v(xring.{mid}) = {low}", f"v(xring.{top}) = {low + 1.1}",
                  f"@n.xring.{tail}.nsg13_hv_nmos[vdss] = 0.15", f"@n.xring.{tail}c.nsg13_hv_nmos[vdss] = 0.30",
                  f"@n.xring.{tail}.nsg13_hv_nmos[ids] = 6e-4", f"@n.xring.{tail}c.nsg13_hv_nmos[ids] = 6e-4"]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def test_headroom_known_answer_picks_the_least_of_each_kind():
    least = rs.headroom_table(op_log())
    assert least["tail"] == pytest.approx(0.05)             # stage 3's latch tail, 0.20 - 0.15
    assert least["cascode"] == pytest.approx(0.80)          # 1.1 - 0.30 in every stage
    assert len(rs.TAILS) == 8


def test_headroom_fails_on_a_missing_value():
    with pytest.raises(rs.em.MeasureError):
        rs.headroom_table(op_log(drop="@n.xring.xm2tc.nsg13_hv_nmos[vdss]"))
    with pytest.raises(rs.em.MeasureError):
        rs.headroom_table("garbled\n")
