"""The loop model's own tests, run from pytest: the C++ unit tests (model/tests/test_model.cpp,
through `make -f model/model.mk test`), then the command line of build/model/emilc_model on
known answers and on input that it must refuse. Builds the model under build/model/."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import logic_meas as lm  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "model"
GOOD = CASES / "logic_model_params_good.txt"


def make(target):
    done = subprocess.run(["make", "-s", "-f", "model/model.mk", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def model():
    make("build/model/emilc_model")  # the rule's own (relative) name, as model/model.mk writes it
    return BUILD / "emilc_model"


def no_figure(stdout):
    """True when nothing but comment lines was printed."""
    return all(line.startswith("* ") or not line.strip() for line in stdout.splitlines())


def run(model, *args):
    return subprocess.run([str(model), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_cpp_unit_tests():
    out = make("test")
    assert ", 0 failed" in out


def test_check_scenario(model):
    done = run(model, "--params", GOOD, "--scenario", "check")
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["params_ok", "fmin_hz", "fmax_hz", "kappa", "code_lines"])
    assert fig == {"params_ok": 1, "fmin_hz": 1.0e9, "fmax_hz": 4.3e9, "kappa": 0.35, "code_lines": 17}
    assert "lock_range_pct_n16" not in done.stdout


@pytest.mark.parametrize("name", ["garbled_number", "missing_kappa", "missing_fine127", "unknown_key", "empty",
                                  "truncated", "absent"])
def test_bad_params_refused(model, name):
    done = run(model, "--params", CASES / f"logic_model_params_{name}.txt", "--scenario", "check")
    assert done.returncode != 0
    assert no_figure(done.stdout)


@pytest.mark.parametrize("args", [["--scenario", "warp"], ["--scenario", "check", "--periods", "3"],
                                  ["--scenario", "coldstart", "--n", "17"], ["--scenario", "coldstart", "--n", "1x"],
                                  ["--scenario", "step"], ["--scenario", "step", "--step-ui", "0.6"],
                                  ["--scenario", "step", "--step-ui", "0.2", "--band", "3"],
                                  ["--scenario", "ramp", "--vdd-step-ms", "12"], ["--scenario"], []])
def test_bad_command_lines_refused(model, args):
    done = run(model, "--params", GOOD, *args) if args != [] else run(model)
    assert done.returncode != 0
    assert no_figure(done.stdout)


def test_coldstart_known(model):
    done = run(model, "--params", GOOD, "--scenario", "coldstart")
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["coldstart_us", "f_main_free_hz", "band_main", "fine_main", "offset"])
    # band 5 (3.0 to 3.5 GHz, 127 codes of 0.126 %) holds 3.2 GHz; the searched code lies within
    # two codes of it, and the controller's sequence takes 60 to 100 us
    assert fig["band_main"] == 5
    assert abs(fig["f_main_free_hz"] / 3.2e9 - 1) < 0.003
    assert 60 < fig["coldstart_us"] < 100
    # identical rings (no mismatch): the two searches agree within one code (a window's count is
    # known to +-1)
    assert abs(fig["offset"]) <= 1


@pytest.mark.parametrize("x", [0.2, -0.3])
def test_step_known(model, x):
    # band 5 fine 51 is 3.2008 GHz in the test table: held, a step of x decays as (1 - 0.35)^k
    done = run(model, "--params", GOOD, "--scenario", "step", "--band", 5, "--fine", 51, "--step-ui", x, "--periods", 12)
    assert done.returncode == 0, done.stderr
    steps = [line.split() for line in done.stdout.splitlines() if line.startswith("step ")]
    assert [int(k) for _, k, _ in steps] == list(range(13))
    for _, k, e in steps:
        assert float(e) == pytest.approx(x * 0.65 ** int(k), abs=2e-3 * abs(x))
    fig = lm.parse_figures("\n".join(line for line in done.stdout.splitlines() if not line.startswith("step ")),
                           ["step_kappa_fit", "step_e0_ui"])
    assert fig["step_kappa_fit"] == pytest.approx(0.35, abs=0.005)


def test_step_without_lock_fails(model):
    # band 0 fine 0 is 1.0 GHz, far outside any lock at 3.2 GHz: an error, and no response printed
    done = run(model, "--params", GOOD, "--scenario", "step", "--band", 0, "--fine", 0, "--step-ui", 0.2)
    assert done.returncode != 0
    assert "no lock" in done.stderr
    assert no_figure(done.stdout)
