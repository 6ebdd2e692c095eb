"""scripts/results_table.py on a small sign-off run folder of tests/cases/results_table/ (a
configuration with an included locked part; report.json, spec/values.csv and the benches'
cells.spice as signoff leaves them): the table's known answer; the worst sample picked in both
orders and by the row's bound; a missing, garbled or sectionless report.json, a row that the
report does not hold, a garbled value and an unknown view each fail with a message."""

import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results_table"
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

# 2026-12-22 04:00 UTC
STAMP = 1797912000

EXPECTED = """\
Sign-off run of abc1234 (`signoff run`, report.json of 2026-12-22 04:00 UTC): small SIGNOFF OPEN. Made by scripts/results_table.py; views as that script decides them.

| Row (figure) | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| **small** | | | | | | |
| `range_high` (tune.fmax_ghz) | at least 3.2 GHz | 4.2284 | - | 4.8253 | extracted ring, schematic otherwise | met |
| `replica_match` (match.residual_pct) | at most 0.5 %, 3 mismatch samples | 0.266 (greatest of 3 samples) | - | - | schematic | met |
| `ref_spur` (tune.spur_dbc) | at most -35 dBc (stretch: gates nothing) | -48.89 | - | - | extracted ring, schematic otherwise | stretch: met on the layout |
| `ramp_phase` (model.ramp_peak_phase_ui) | at most 0.1 UI | 0.0515 | - | - | model (parameters measured on extracted injector and ring, schematic otherwise) | met |
| `flow_period` (flow.ring_period_ns) | at most 10 ns | one run: 6.3 | - | - | routed layout | met |
| `jitter` (jitter.rms_ps) | at most 5 ps | - | - | - | - | not measured: 1 of 1 runs gave no value: at tt, no line 'rms_ps = number' was printed |
| goal `period_margin_ns` | at least 0 | 2.368 (over the corners) |  |  | formula of rows: 32 / spec.range_high - spec.flow_period | met |
"""


@pytest.fixture
def case(tmp_path):
    """A copy of the case (configurations and run folder), report.json dated STAMP."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    os.utime(root / "runs" / "small" / "report.json", (STAMP, STAMP))
    return root


def make(root):
    return rt.table(["signoff/small.toml"], root / "runs", root, commit="abc1234")


def test_known_answer(case):
    assert make(case) == EXPECTED


def test_main_prints_the_table_and_exits_0(case, capsys):
    assert rt.main(["--root", str(case), "--runs", str(case / "runs"), "--commit", "abc1234", "signoff/small.toml"]) == 0
    assert capsys.readouterr().out == EXPECTED


def test_worst_sample_in_both_orders_and_by_bound():
    high_first = [(1, "0.3", 0.3), (2, "0.1", 0.1)]
    high_last = [(1, "0.1", 0.1), (2, "0.3", 0.3)]
    for entries in (high_first, high_last):
        assert rt.corner_cell({"max": 0.5}, entries) == "0.3 (greatest of 2 samples)"
        assert rt.corner_cell({"min": 0.0}, entries) == "0.1 (least of 2 samples)"
        assert rt.corner_cell({"min": 0.0, "max": 1.0}, entries) == "0.1 to 0.3 (2 samples)"
    assert rt.corner_cell({"max": 1}, []) == "-"


def fails(root, match):
    with pytest.raises(rt.TableError, match=match):
        make(root)
    assert rt.main(["--root", str(root), "--runs", str(root / "runs"), "--commit", "x", "signoff/small.toml"]) == 1


def test_missing_report_fails(case):
    (case / "runs" / "small" / "report.json").unlink()
    fails(case, "there is no .*report.json")


def test_garbled_report_fails(case):
    path = case / "runs" / "small" / "report.json"
    path.write_text(path.read_text()[:200])
    fails(case, "not a report")


def test_report_without_spec_section_fails(case):
    path = case / "runs" / "small" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    fails(case, "no spec section")


def test_row_the_report_does_not_hold_fails(case):
    path = case / "runs" / "small" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "ramp_phase"]
    path.write_text(json.dumps(report))
    fails(case, "no item of row ramp_phase")
    # a stretch row is found only through its note
    report["checks"]["spec"]["notes"] = []
    path.write_text(json.dumps(report))
    fails(case, "no item of row")


def test_goal_the_report_does_not_hold_fails(case):
    path = case / "runs" / "small" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["goals"]["items"] = []
    path.write_text(json.dumps(report))
    fails(case, "no item of goal period_margin_ns")


def test_passed_row_without_value_fails(case):
    path = case / "runs" / "small" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("ramp_phase")))
    fails(case, "ramp_phase is pass with no value")


def test_garbled_or_missing_values_fail(case):
    path = case / "runs" / "small" / "spec" / "values.csv"
    text = path.read_text()
    path.write_text(text.replace("0.0515", "0.05x5"))
    fails(case, "unread entry")
    path.write_text(text.replace("ramp_phase,tt,", "ramp_phase,tt sample,"))
    fails(case, "unread entry")
    path.unlink()
    fails(case, "there is no .*values.csv")


def test_unknown_view_fails(case):
    (case / "runs" / "small" / "spec" / "model" / "tt" / "cells.spice").unlink()
    fails(case, "view of bench model at tt is unknown")
    (case / "runs" / "small" / "spec" / "model" / "tt" / "cells.spice").write_text("* no block\n")
    fails(case, "holds no .subckt")


def test_sample_folders_give_the_view_where_no_plain_run_is(case):
    # a bench that runs mismatch samples only has CORNER_sample_K folders and no CORNER folder
    spec = case / "runs" / "small" / "spec" / "match"
    (spec / "tt").rename(spec / "tt_sample_1")
    assert make(case) == EXPECTED
    (spec / "tt_sample_1").rename(spec / "other")
    fails(case, "view of bench match at tt is unknown")


def test_missing_configuration_fails(case):
    (case / "signoff" / "small.limits.toml").unlink()
    fails(case, "small.limits.toml")


def test_model_bench_transistor_figure_has_the_blocks_view(case):
    # the code kick is read on the model bench's injected transistor runs: its view is the blocks',
    # where the bench's model figures are "model (parameters measured on ...)"
    folder = case / "runs" / "small"
    kick = rt.row_view(folder, {"figure": "model.code_kick_ui"}, ["tt"])
    ramp = rt.row_view(folder, {"figure": "model.ramp_peak_phase_ui"}, ["tt"])
    assert ramp == f"model (parameters measured on {kick})"
    assert not kick.startswith("model")
