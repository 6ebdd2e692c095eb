"""benchlib's checks of a batch run's output, and the top level's wire estimates as benches read
them."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "  error on line 3", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Fatal error: out of memory",
                                  "ngspice: fatal: cannot open", "Simulation interrupted", "No simulations run"])
def test_batch_failures_catch_each_kind(line):
    text = "Circuit: deck\nNo. of Data Rows : 120\n" + line + "\nNote: done\n"
    assert benchlib.batch_failures(text) == [line.strip()]


def test_batch_failures_pass_a_clean_log():
    text = ("Circuit: EMILC loop\nWarning: vector v(x) is not saved\nDoing analysis at TEMP = 27.0\n"
            "No. of Data Rows : 2447\nNote: Simulation executed from .control section\n")
    assert benchlib.batch_failures(text) == []


def test_top_wire_loads_as_the_top_level_writes_them():
    top = (benchlib.ROOT / "analog" / "emilc_top.sp").read_text()
    assert f"Cwd1pm d1pm vss {benchlib.top_wire_load('Cwd1pm')}" in top
    assert benchlib.top_wire_load("Cwopm") == "{cw_ring_div}"
    with pytest.raises(benchlib.BenchError):
        benchlib.top_wire_load("Cwnothere")
    # the first divider's load: the wire to the second divider plus about 3 fF of its input
    wire = float(benchlib.top_wire_load("Cwd1pm").rstrip("f"))
    assert float(benchlib.first_divider_load().rstrip("f")) == pytest.approx(wire + 3.0)


def test_first_divider_load_needs_a_number(monkeypatch):
    monkeypatch.setattr(benchlib, "top_wire_load", lambda name: "{cw_x}")
    with pytest.raises(benchlib.BenchError):
        benchlib.first_divider_load()


def test_netlist_views_names_the_extracted_blocks():
    text = ("* The cells of bench x\n* ring, extracted by Magic\n.subckt ring a b\n.ends ring\n"
            "* bgr\n.subckt bgr a b\n.ends bgr\n* injector, extracted by the project\n.subckt injector a b\n.ends\n")
    assert benchlib.netlist_views(text) == "extracted injector and ring, schematic otherwise"
    assert benchlib.netlist_views("* bgr\n.subckt bgr a b\n.ends bgr\n") == "schematic"


def test_netlist_views_refuses_a_netlist_with_no_block():
    with pytest.raises(benchlib.BenchError):
        benchlib.netlist_views("* ring, extracted by Magic\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.netlist_views("")


def test_views_beside_reads_the_run_folders_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text("* ring, extracted by the project\n.subckt ring a b\n.ends ring\n"
                                          "* bgr\n.subckt bgr a b\n.ends bgr\n")
    assert benchlib.views_beside(tmp_path / "loop.csv") == "extracted ring, schematic otherwise"
    (tmp_path / "cells.spice").write_text("* bgr\n.subckt bgr a b\n.ends bgr\n")
    assert benchlib.views_beside(tmp_path / "tune.csv") == "schematic"


def test_views_beside_fails_without_a_netlist(tmp_path):
    with pytest.raises(benchlib.BenchError):
        benchlib.views_beside(tmp_path / "loop.csv")
    (tmp_path / "cells.spice").write_text("garbled\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.views_beside(tmp_path / "loop.csv")
