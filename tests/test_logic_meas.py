"""Known-answer, order and garbled-input tests of meas/logic_meas.py (what the logic bench reads
from the loop model's logic bench and from the Icarus reset test)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import logic_meas as lm  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_logic_good():
    fig = lm.logic_figures(read("logic_out_good.txt"))
    assert fig == {"failures": 0, "calfail_raised": 1, "checks": 182, "cases": 11}


def test_logic_with_failures():
    text = read("logic_out_failures.txt")
    fig = lm.logic_figures(text)
    assert fig["failures"] == 2 and fig["calfail_raised"] == 0
    assert lm.failed_checks(text) == ["FAIL fast/ramp: lol raised 1 times in the ramp",
                                      "FAIL fast/out_of_band_low: cal_fail not raised for a target of 1.822e+09 Hz"]


@pytest.mark.parametrize("name", ["logic_out_garbled.txt", "logic_out_missing.txt", "logic_out_count_mismatch.txt",
                                  "logic_out_twice.txt", "logic_out_calfail_2.txt", "logic_out_nan.txt",
                                  "logic_out_no_checks.txt"])
def test_logic_bad(name):
    with pytest.raises(MeasureError):
        lm.logic_figures(read(name))


def test_logic_empty_and_none():
    with pytest.raises(MeasureError):
        lm.logic_figures("")
    with pytest.raises(MeasureError):
        lm.logic_figures(None)


def test_reset_figure():
    assert lm.count_figure("reset_unknown_outputs = 0\n", "reset_unknown_outputs") == 0
    assert lm.count_figure("* a comment\nreset_unknown_outputs = 7\n", "reset_unknown_outputs") == 7


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = -1\n", "reset_unknown_outputs = 1.5\n",
                                  "reset_unknown_outputs = x\n", "reset_unknown_outputs=0\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                                  "VCD info: dumpfile\nreset_unknown_outputs = 0\n"])
def test_reset_figure_bad(text):
    with pytest.raises(MeasureError):
        lm.count_figure(text, "reset_unknown_outputs")


def test_parse_figures_order():
    # the names come back as asked, whichever order they were printed in
    a = lm.parse_figures("b = 2\na = 1\n", ["a", "b"])
    b = lm.parse_figures("a = 1\nb = 2\n", ["b", "a"])
    assert a == {"a": 1.0, "b": 2.0} and list(b) == ["b", "a"]


def _logic_bench_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import logic  # noqa: E402
    return logic


def test_reset_test_two_lines():
    # the reset test prints its figure and its reset-value line; the figure reads through both
    text = "reset_unknown_outputs = 2\n* reset_wrong_values = 5\n"
    assert lm.count_figure(text, "reset_unknown_outputs") == 2
    assert _logic_bench_module().reset_wrong_values(text) == 5
    assert _logic_bench_module().reset_wrong_values("reset_unknown_outputs = 0\n* reset_wrong_values = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = 0\n", "* reset_wrong_values = -1\n",
                                  "* reset_wrong_values = 1.5\n", "* reset_wrong_values = x\n",
                                  "* reset_wrong_values = 1\n* reset_wrong_values = 1\n"])
def test_reset_wrong_values_bad(text):
    with pytest.raises(MeasureError):
        _logic_bench_module().reset_wrong_values(text)


def test_reset_unknown_flops():
    # the count and the names, which must agree; a clean run gives 0 and no name
    text = ("reset_unknown_outputs = 0\n* reset_wrong_values = 0\n* unknown flop: dut.u_seq.state_q\n"
            "* unknown flop: dut.u_seq.u_lock_det.tries_q\n* reset_unknown_flops = 2\n")
    assert _logic_bench_module().reset_unknown_flops(text) == (2, ["dut.u_seq.state_q", "dut.u_seq.u_lock_det.tries_q"])
    assert _logic_bench_module().reset_unknown_flops("* reset_unknown_flops = 0\n") == (0, [])


@pytest.mark.parametrize("text", ["", "* reset_wrong_values = 0\n", "* reset_unknown_flops = 1\n",
                                  "* unknown flop: dut.a_q\n* reset_unknown_flops = 0\n",
                                  "* reset_unknown_flops = x\n",
                                  "* reset_unknown_flops = 0\n* reset_unknown_flops = 0\n"])
def test_reset_unknown_flops_bad(text):
    # missing, garbled, repeated, or a count that the names do not match
    with pytest.raises(MeasureError):
        _logic_bench_module().reset_unknown_flops(text)
