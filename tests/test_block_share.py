"""The block measurements that benches model and loop share (benches/model.py): the entry's key
follows every input and ignores the comment lines that name the bench; a stored result is read
back without new runs; a failed run leaves nothing for the next to read."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def corner(tmp_path, netlist_text, name="tt"):
    header = tmp_path / f"header_{name}.spice"
    header.write_text(f"* {name}\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / f"cells_{name}_{abs(hash(netlist_text))}.spice"
    netlist.write_text(netlist_text)
    return SimpleNamespace(header=header, netlist=netlist, name=name, vdd=1.2, vddh=2.5, temp=27.0)


CELLS = "* The cells of bench model\n.subckt ring a b\nr1 a b rppd w=1u l=2u\n.ends\n"


def test_key_ignores_the_bench_named_in_a_comment(tmp_path):
    a = corner(tmp_path, CELLS)
    b = corner(tmp_path, CELLS.replace("bench model", "bench loop"))
    assert model.measurement_key(a) == model.measurement_key(b)


def test_key_follows_the_netlist_and_the_corner(tmp_path):
    base = model.measurement_key(corner(tmp_path, CELLS))
    assert model.measurement_key(corner(tmp_path, CELLS.replace("l=2u", "l=4u"))) != base
    other = corner(tmp_path, CELLS)
    other.temp = 105.0
    assert model.measurement_key(other) != base
    assert model.measurement_key(corner(tmp_path, CELLS, name="slow")) != base


def test_second_ask_reads_the_first_result(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SHARE_DIR", tmp_path / "share")
    calls = []

    def measure(c, folder):
        calls.append(folder)
        return {"params": {"kappa": 0.42}, "n": len(calls)}

    monkeypatch.setattr(model, "block_measurements", measure)
    c = corner(tmp_path, CELLS)
    first, made_first = model.shared_block_measurements(c, tmp_path / "run_model" / "blocks")
    second, made_second = model.shared_block_measurements(c, tmp_path / "run_loop" / "blocks")
    assert len(calls) == 1
    assert first == second == {"params": {"kappa": 0.42}, "n": 1}
    assert made_first == made_second == str((tmp_path / "run_model" / "blocks").resolve())
    assert (tmp_path / "run_loop" / "blocks" / "shared_from.txt").is_file()
    # another netlist is measured anew
    model.shared_block_measurements(corner(tmp_path, CELLS + "* x\nr2 a b rsil w=1u l=1u\n"), tmp_path / "r3")
    assert len(calls) == 2


def test_a_failed_run_leaves_no_result(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SHARE_DIR", tmp_path / "share")

    def fail(c, folder):
        raise model.BenchError("ngspice failed")

    monkeypatch.setattr(model, "block_measurements", fail)
    c = corner(tmp_path, CELLS)
    with pytest.raises(model.BenchError):
        model.shared_block_measurements(c, tmp_path / "a")
    calls = []
    monkeypatch.setattr(model, "block_measurements", lambda c, f: calls.append(f) or {"n": 1})
    assert model.shared_block_measurements(c, tmp_path / "b")[0] == {"n": 1}
    assert len(calls) == 1
