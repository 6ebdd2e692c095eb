"""Known-answer tests of tests/rtl/tb_check.svh, the failure count, check and verdict lines that
the Icarus benches of tests/rtl/ share: a failing and an unknown condition must each count and
print as a failure (with and without the time), the case verdicts must follow them, and a bench
with a failure must exit non-zero; a bench whose checks all pass exits 0. Needs iverilog and vvp
(a missing tool fails the test)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, name, *defines):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found: the test of the benches' checks cannot run"
    vvp = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), *[f"-D{d}" for d in defines],
                    "-o", str(vvp), str(CASES / f"{name}.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    # the bench's own lines (not the simulator's $fatal and $finish notes)
    own = [line for line in done.stdout.splitlines()
           if not line.startswith(("FATAL", " ")) and "$finish called" not in line]
    return done.returncode, own, done.stdout


@pytest.mark.parametrize("at", [False, True])
def test_failures_counted_and_printed(tmp_path, at):
    rc, lines, out = run_bench(tmp_path, "tb_check_cases_tb", *(["TB_FAIL_AT"] if at else []))
    suffix = " (at 1.50 us)" if at else ""
    assert rc != 0 and "tb_check_cases_tb failed" in out
    assert lines == [
        "FAIL tb_check_cases: a failing check" + suffix,
        "tb_check_cases_tb: case one: FAIL",
        "FAIL tb_check_cases: an unknown condition" + suffix,
        "tb_check_cases_tb: case two: FAIL",
        "tb_check_cases_tb: case three: pass",
        "tb_check_cases_tb: 4 checks, 2 failures",
    ]


def test_all_pass_exits_zero(tmp_path):
    rc, lines, out = run_bench(tmp_path, "tb_check_pass_tb")
    assert rc == 0 and "failed" not in out
    assert lines == ["tb_check_pass_tb: case one: pass", "tb_check_pass_tb: 2 checks, 0 failures"]
