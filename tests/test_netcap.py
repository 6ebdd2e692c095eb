"""layout/netcap.py: the capacitance on named nets of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import netcap  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "netcap_small.spice"


def test_totals_of_known_nets_with_their_worst_neighbour():
    caps = netcap.capacitors(SMALL)
    t = netcap.net_totals(caps, ["xp", "xn", "u1"])
    # xp: 2 + 0.5 + 1; xn: 0.5 + 4.5 + 0.25 (continued line); u1: 1 + 0.25, its self loop ignored
    assert t["xp"][0] == pytest.approx(3.5e-15)
    assert t["xn"][0] == pytest.approx(5.25e-15)
    assert t["u1"][0] == pytest.approx(1.25e-15)
    assert max(t["xp"][1], key=t["xp"][1].get) == "vss"
    assert max(t["u1"][1], key=t["u1"][1].get) == "xp"


def test_pair_is_the_same_in_both_orders():
    caps = netcap.capacitors(SMALL)
    assert netcap.pair(caps, "xp", "xn") == pytest.approx(0.5e-15)
    assert netcap.pair(caps, "xn", "xp") == pytest.approx(0.5e-15)
    assert netcap.pair(caps, "u1", "xn") == pytest.approx(0.25e-15)


def test_command_line_prints_fF():
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "netcap.py"), str(SMALL), "xn", "xp"],
                         capture_output=True, text=True, check=True).stdout.split("\n")
    assert out[0].split() == ["xn", "5.25", "vss", "4.50"]
    assert out[1].split() == ["xp", "3.50", "vss", "2.00"]


@pytest.mark.parametrize("name", ["netcap_garbled.spice", "netcap_empty.spice", "netcap_none.spice"])
def test_garbled_empty_and_missing_files_fail(name):
    with pytest.raises(netcap.NetcapError):
        caps = netcap.capacitors(CASES / name)
        netcap.net_totals(caps, ["xp"])


def test_unknown_net_and_absent_pair_fail():
    caps = netcap.capacitors(SMALL)
    with pytest.raises(netcap.NetcapError):
        netcap.net_totals(caps, ["xq"])
    with pytest.raises(netcap.NetcapError):
        netcap.pair(caps, "vss", "u1")
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "netcap.py"), str(SMALL), "nope"],
                       capture_output=True, text=True)
    assert r.returncode != 0
