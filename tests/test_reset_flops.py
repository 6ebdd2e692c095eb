"""tests/rtl/reset_flops.py: the list of every flop of emilc_ctrl for the reset test."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "rtl" / "reset_flops.py"
CASES = "tests/cases/reset_flops"


def run(filelist, out):
    return subprocess.run([sys.executable, str(SCRIPT), filelist, str(out)], capture_output=True, text=True)


def test_known_design(tmp_path):
    # every flop by hierarchical name, the top's own first (sorted), then each instance's
    out = tmp_path / "flops.svh"
    done = run(f"{CASES}/good.f", out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    checks = [line.split("$isunknown(")[1].split(")")[0] for line in text.splitlines() if "$isunknown(" in line]
    assert checks == ["dut.b_q", "dut.hist_q", "dut.u_a.sync_q1", "dut.u_a.sync_q2", "dut.u_b.sync_q1",
                      "dut.u_b.sync_q2"]
    assert "localparam int NFlops = 6;" in text
    assert '5: return "dut.u_b.sync_q2";' in text


def test_the_project_rtl(tmp_path):
    # the controller itself: its state register and the flops named in the planted patches
    out = tmp_path / "flops.svh"
    done = run("rtl/emilc_ctrl.f", out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    for name in ["dut.u_seq.state_q", "dut.u_seq.wait_q", "dut.u_seq.u_lock_det.tries_q",
                 "dut.u_regs.rdata_q", "dut.u_main_cnt.u_gray_sync.sync_q1", "dut.u_repl_cnt.u_gray_cnt.gray_q"]:
        assert f"$isunknown({name})" in text


@pytest.mark.parametrize("filelist", ["missed.f", "no_leaf.f", "absent.f"])
def test_refused(tmp_path, filelist):
    # a flop-named variable that no always_ff assigns, an instance of a module not in the list, a
    # file that is not there: no output, exit status 2
    out = tmp_path / "flops.svh"
    done = run(f"{CASES}/{filelist}", out)
    assert done.returncode == 2
    assert not out.exists()
    assert "reset_flops:" in done.stderr
