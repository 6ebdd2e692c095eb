"""The run store of benches/benchlib.py: a deck's key follows what ngspice reads and nothing else
(comments, unreached cells, the project's root in the start-up file), a deck run twice is run once,
and a failed run leaves nothing to copy."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402

CELLS = """* The cells of bench tune
.subckt stage a b vdd
r1 a b rppd w=1u l=2u
.ends
.subckt ring o vdd
x1 o n1 vdd stage
x2 n1 o vdd stage
.ends
.subckt bgr v vdd
r9 v vdd rsil w=1u l=1u
.ends
"""


def deck(tmp_path, cells, body="x0 out vdd ring\nvv vdd 0 1.2\n", header="* tt\n.temp 27\n", name="a"):
    h = tmp_path / f"header_{name}.spice"
    h.write_text(header)
    n = tmp_path / f"cells_{name}.spice"
    n.write_text(cells)
    return f"EMILC test deck\n.include {h}\n.include {n}\n{body}.end\n"


def key(tmp_path, **kw):
    return benchlib.run_key(deck(tmp_path, **kw), spiceinit=False)


def test_comments_and_unreached_cells_do_not_count(tmp_path):
    base = key(tmp_path, cells=CELLS)
    other_bench = CELLS.replace("bench tune", "bench model") + ".subckt spine a\nr1 a 0 rppd w=1u l=1u\n.ends\n"
    assert key(tmp_path, cells=other_bench, name="b") == base
    # the cell that nothing reaches may change
    assert key(tmp_path, cells=CELLS.replace("rsil w=1u l=1u", "rsil w=1u l=9u"), name="c") == base
    assert key(tmp_path, cells=CELLS, header="* tt, run of bench model\n.temp 27\n", name="d") == base


def test_a_reached_cell_counts_through_its_parent(tmp_path):
    base = key(tmp_path, cells=CELLS)
    assert key(tmp_path, cells=CELLS.replace("l=2u", "l=4u"), name="b") != base       # stage, inside ring
    assert key(tmp_path, cells=CELLS, header="* tt\n.temp 105\n", name="c") != base
    assert key(tmp_path, cells=CELLS, body="x0 out vdd ring\nvv vdd 0 1.3\n", name="d") != base


def test_continuation_lines_are_joined(tmp_path):
    split = CELLS.replace("r1 a b rppd w=1u l=2u", "r1 a b rppd\n+ w=1u l=2u")
    assert key(tmp_path, cells=split, name="b") == key(tmp_path, cells=CELLS)


def test_start_up_file_counts_but_its_source_path(tmp_path):
    text = deck(tmp_path, cells=CELLS)
    one, two, three = (tmp_path / n for n in ("i1", "i2", "i3"))
    one.write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/work/main' )\n")
    two.write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/tmp/copy' )\n")
    three.write_text("set num_threads=2\nsetcs sourcepath = ( $sourcepath '/work/main' )\n")
    assert benchlib.run_key(text, spiceinit=one) == benchlib.run_key(text, spiceinit=two)
    assert benchlib.run_key(text, spiceinit=one) != benchlib.run_key(text, spiceinit=three)


def test_missing_include_and_broken_netlist_fail(tmp_path):
    with pytest.raises(benchlib.BenchError):
        benchlib.run_key(f"t\n.include {tmp_path / 'nothing.spice'}\n.end\n", spiceinit=False)
    with pytest.raises(benchlib.BenchError):
        key(tmp_path, cells=".subckt ring o vdd\nr1 o vdd rppd w=1u l=1u\n")          # no .ends
    with pytest.raises(benchlib.BenchError):
        key(tmp_path, cells=CELLS + CELLS.split("* The cells of bench tune\n")[1], name="b")  # twice


TINY = """EMILC run store test
v1 a 0 1.5
r1 a b 1k
r2 b 0 2k
.control
op
print v(b) > vb.txt
.endc
.end
"""


def test_a_deck_is_run_once(tmp_path, monkeypatch):
    monkeypatch.setattr(benchlib, "RUN_STORE", tmp_path / "store")
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path / "slots")
    benchlib.run_ngspice(tmp_path / "first", TINY)
    assert "1.0" in (tmp_path / "first" / "vb.txt").read_text()
    assert not (tmp_path / "first" / "shared_from.txt").exists()
    benchlib.run_ngspice(tmp_path / "second", TINY)
    assert (tmp_path / "second" / "shared_from.txt").is_file()
    assert (tmp_path / "second" / "vb.txt").read_text() == (tmp_path / "first" / "vb.txt").read_text()
    benchlib.run_ngspice(tmp_path / "third", TINY.replace("2k", "1k"))
    assert not (tmp_path / "third" / "shared_from.txt").exists()
    assert "7.5" in (tmp_path / "third" / "vb.txt").read_text()


def test_a_failed_run_stores_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(benchlib, "RUN_STORE", tmp_path / "store")
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path / "slots")
    bad = TINY.replace("r2 b 0 2k", "r2 b 0 2k\nx9 b 0 nosuchcell")
    for name in ("one", "two"):
        with pytest.raises(benchlib.BenchError):
            benchlib.run_ngspice(tmp_path / name, bad)
        assert not (tmp_path / name / "shared_from.txt").exists()
