"""Tests of meas/reset_check.py (every flop of the synthesised netlist has its reset): known
answers on small netlists in Yosys's forms (tests/cases/reset_*.v against a Liberty of a few
cells typed in the kit's form, tests/cases/reset_cells.lib), the kit's own Liberty read, missing
and garbled input failing, and the planted bug tests/faults/ctrl_state_no_reset.patch caught on
a copy of the RTL synthesised by rtl/synth.tcl (Yosys, some 10 s)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import reset_check as rc  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIB = (CASES / "reset_cells.lib").read_text()


def read(name):
    return (CASES / name).read_text()


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's Liberty can't be read (a check that can't run fails)"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.is_file(), f"no {path}"
    return path


def test_every_flop_reset_passes():
    # the synchroniser from rst_n, the rest from its second stage through an assign, a buffer and
    # two inverters; the clock gate is no flop
    report = rc.reset_report(read("reset_good.v"), LIB, exceptions={})
    assert report == {"flops": 4, "non_reset": [], "excepted": []}


def test_four_kinds_of_non_reset_flop_are_each_caught():
    report = rc.reset_report(read("reset_four_bad.v"), LIB, exceptions={})
    assert report["flops"] == 8
    found = {name: reason for name, _, reason in report["non_reset"]}
    assert set(found) == {"u_seq.state_q[0]$_DFF_PN0_", "u_seq.state_q[1]$_DFF_PN0_", "_6_", "_8_"}
    assert found["u_seq.state_q[0]$_DFF_PN0_"] == "RESET_B tied to 1"
    assert found["u_seq.state_q[1]$_DFF_PN0_"] == "RESET_B tied to 1 by sg13g2_tiehi _5_"
    assert "no reset pin" in found["_6_"]
    assert "driven by logic" in found["_8_"]
    # the Q net is named for each
    assert ("u_seq.state_q[1]$_DFF_PN0_", "u_seq.state_q[1]", found["u_seq.state_q[1]$_DFF_PN0_"]) in report["non_reset"]


def test_an_exception_is_listed_apart_and_only_where_it_matches():
    report = rc.reset_report(read("reset_four_bad.v"), LIB, exceptions={r"hold_q": "a test reason"})
    assert [name for name, _, _ in report["non_reset"]] == ["u_seq.state_q[0]$_DFF_PN0_", "u_seq.state_q[1]$_DFF_PN0_", "_8_"]
    assert report["excepted"] == [("_6_", "a test reason")]
    # the project lists none
    assert rc.EXCEPTIONS == {}


def test_the_kit_liberty_reads():
    cells = rc.liberty_cells(kit_liberty().read_text(), "kit")
    assert cells["sg13g2_dfrbpq_1"]["kind"] == "storage" and cells["sg13g2_dfrbpq_1"]["resets"] == ["RESET_B"]
    assert cells["sg13g2_sdfbbp_1"]["resets"] == ["RESET_B", "SET_B"]
    assert cells["sg13g2_dlhq_1"]["storage"] and cells["sg13g2_dlhq_1"]["resets"] == []
    assert not cells["sg13g2_lgcp_1"]["storage"]
    assert cells["sg13g2_tiehi"]["kind"] == "const1" and cells["sg13g2_tielo"]["kind"] == "const0"
    assert cells["sg13g2_buf_4"]["kind"] == "buffer" and cells["sg13g2_inv_1"]["kind"] == "inverter"
    assert cells["sg13g2_nand2_1"]["kind"] == "logic"


@pytest.mark.parametrize("name, match", [
    ("reset_garbled.v", "expected"),
    ("reset_unknown_cell.v", "not in the Liberty"),
    ("reset_cut.v", "ends early"),
])
def test_garbled_netlist_fails(name, match):
    with pytest.raises(MeasureError, match=match):
        rc.reset_report(read(name), LIB, exceptions={})


def test_missing_or_flopless_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        rc.reset_report("", LIB)
    with pytest.raises(MeasureError, match="no Liberty"):
        rc.reset_report(read("reset_good.v"), "")
    with pytest.raises(MeasureError):
        rc.reset_report(read("reset_good.v"), LIB.replace("  cell (sg13g2_buf_4) {", "  cell (sg13g2_buf_4) {{"))
    with pytest.raises(MeasureError, match="no flop"):
        rc.reset_report("module m(a, y);\n input a;\n wire a;\n output y;\n wire y;\n"
                        " sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\n", LIB)
    with pytest.raises(MeasureError, match="driven twice"):
        rc.reset_report(read("reset_good.v").replace("assign rst_alias = rst_clk_n;",
                                                     "assign rst_alias = rst_clk_n;\n  assign rst_alias = rst_n;"), LIB)
    # the command: a missing file fails, a netlist with a non-reset flop fails, a clean one passes
    command = [sys.executable, str(ROOT / "meas" / "reset_check.py")]
    missing = subprocess.run(command + [str(tmp_path / "none.v"), str(CASES / "reset_cells.lib")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "non_reset_flops" not in missing.stdout
    bad = subprocess.run(command + [str(CASES / "reset_four_bad.v"), str(CASES / "reset_cells.lib")],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "non_reset_flops = 4" in bad.stdout
    good = subprocess.run(command + [str(CASES / "reset_good.v"), str(CASES / "reset_cells.lib")],
                          capture_output=True, text=True)
    assert good.returncode == 0 and "non_reset_flops = 0" in good.stdout


def test_planted_bug_state_q_without_reset_is_caught(tmp_path):
    """tests/faults/ctrl_state_no_reset.patch on a copy of rtl/, synthesised by rtl/synth.tcl:
    the four flops of the sequencer's state register come out with their reset pin tied."""
    assert shutil.which("yosys"), "yosys is not on PATH: the planted bug can't be checked"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests" / "faults" / "ctrl_state_no_reset.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"the planted bug does not apply: {applied.stdout}{applied.stderr}"
    env = dict(os.environ, TMPDIR="/tmp")
    synth = subprocess.run(["yosys", "-q", "-c", str(tmp_path / "rtl" / "synth.tcl")], cwd=tmp_path,
                           capture_output=True, text=True, env=env)
    assert synth.returncode == 0, synth.stdout[-2000:] + synth.stderr[-2000:]
    netlist = tmp_path / "build" / "logic" / "synth" / "emilc_ctrl_syn.v"
    report = rc.reset_report(netlist.read_text(), kit_liberty().read_text(), netlist_source=str(netlist))
    assert report["flops"] > 600
    assert len(report["non_reset"]) == 4
    assert all(reason == "RESET_B tied to 1" for _, _, reason in report["non_reset"])
