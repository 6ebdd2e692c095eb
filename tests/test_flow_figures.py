"""flow/run.py's read_figures on a whole set of report files assembled from the test cases of
tests/test_flow_reports.py: the figures that the flow bench prints, and a section or file left
out failing the bench rather than giving a figure of 0."""

import importlib.util
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run_figures", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
sys.path.insert(0, str(ROOT / "meas"))
import flow_reports as fr  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pick(name, wanted):
    """The named sections of a test case, with their begin and end lines."""
    found = fr.sections((CASES / name).read_text(), name)
    return "".join(f"=== emilc begin {s}\n" + "\n".join(found[s]) + f"\n=== emilc end {s}\n" for s in wanted)


def corner_session(corner):
    text = pick("flow_report_groups.txt", ["setup", "hold", "check_setup", "electrical"])
    text += pick("flow_report_slow.txt", ["recovery", "removal"] + (["antenna"] if corner == "slow" else []))
    return text


@pytest.fixture
def reports(tmp_path):
    lib_root = os.environ.get("PDK_ROOT")
    assert lib_root, "PDK_ROOT is not set"
    lib_dir = Path(lib_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    results = tmp_path / "results"
    logs = tmp_path / "logs"
    results.mkdir()
    logs.mkdir()
    for corner in ("slow", "fast"):
        shutil.copy(CASES / "flow_sdc_clocks.sdc", tmp_path / f"report_{corner}.sdc")
    shutil.copy(CASES / "flow_route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "reset_good.v", results / "1_2_yosys.v")
    sessions = {"slow": corner_session("slow"), "fast": corner_session("fast"),
                "typ": (CASES / "flow_report_typ.txt").read_text()}
    return sessions, tmp_path, results, logs, lib_dir


def test_figures_known_answers(reports):
    fig, comments = flow_run.read_figures(*reports)
    assert fig["setup_slack_logic_fast_ns"] == pytest.approx(0.41)
    assert fig["setup_slack_sync_slow_ns"] == pytest.approx(0.7581)
    assert fig["setup_slack_gray_fast_ns"] == pytest.approx(5.12)
    assert fig["hold_slack_logic_slow_ns"] == pytest.approx(0.018)
    assert fig["hold_slack_sync_fast_ns"] == pytest.approx(0.0602)
    assert fig["recovery_slack_slow_ns"] == pytest.approx(1.5196)
    assert fig["removal_slack_fast_ns"] == pytest.approx(0.3606)
    assert fig["unconstrained_endpoints"] == 3 and fig["timing_check_warnings"] == 1
    assert (fig["slew_violations"], fig["cap_violations"], fig["fanout_violations"]) == (2, 1, 3)
    assert fig["non_reset_flops"] == 0
    assert fig["derate_data_pct"] == pytest.approx(5) and fig["derate_clock_pct"] == pytest.approx(5)
    assert fig["route_violations"] == 3
    # the looser ring clock (ckr 6.5 ns against ckm 6.3 ns in the case)
    assert fig["ring_period_ns"] == pytest.approx(6.5)
    assert any("4 flops, 0 without their reset" in line for line in comments)


def test_a_larger_count_at_fast_is_the_figure(reports):
    sessions = dict(reports[0])
    row = "u_clk_rst_sync.rst_no$_DFF_PN0_/Q       0.3000    3.8704   -3.5704 (VIOLATED)"
    assert row in sessions["fast"]
    sessions["fast"] = sessions["fast"].replace("violation_count max_capacitance 1", "violation_count max_capacitance 2").replace(
        row, row + "\n_5403_/Y                                0.3000    0.4883   -0.1883 (VIOLATED)")
    fig, _ = flow_run.read_figures(sessions, *reports[1:])
    assert fig["cap_violations"] == 2


@pytest.mark.parametrize("section", ["check_setup", "electrical", "setup", "removal"])
def test_a_missing_section_fails(reports, section):
    sessions = dict(reports[0])
    found = fr.sections(sessions["fast"])
    sessions["fast"] = "".join(f"=== emilc begin {s}\n" + "\n".join(lines) + f"\n=== emilc end {s}\n"
                               for s, lines in found.items() if s != section)
    with pytest.raises(MeasureError, match=f"no section {section}"):
        flow_run.read_figures(sessions, *reports[1:])


def test_a_missing_netlist_or_sdc_fails(reports):
    sessions, folder, results, logs, lib_dir = reports
    (folder / "report_fast.sdc").write_text("# no derate\n")
    with pytest.raises(MeasureError, match="no data derate"):
        flow_run.read_figures(*reports)
    shutil.copy(CASES / "flow_sdc_clocks.sdc", folder / "report_fast.sdc")
    (results / "1_2_yosys.v").unlink()
    with pytest.raises(flow_run.FlowError, match="1_2_yosys.v"):
        flow_run.read_figures(*reports)
    shutil.copy(CASES / "reset_four_bad.v", results / "1_2_yosys.v")
    fig, _ = flow_run.read_figures(*reports)
    assert fig["non_reset_flops"] == 4


def test_ring_period_the_looser_clock_and_corners_that_disagree_fail(reports):
    folder = reports[1]
    for corner in ("slow", "fast"):
        shutil.copy(CASES / "flow_sdc_clocks_swapped.sdc", folder / f"report_{corner}.sdc")
        with open(folder / f"report_{corner}.sdc", "a") as sdc:
            sdc.write("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    fig, _ = flow_run.read_figures(*reports)
    assert fig["ring_period_ns"] == pytest.approx(6.5)
    shutil.copy(CASES / "flow_sdc_clocks.sdc", folder / "report_fast.sdc")
    with pytest.raises(MeasureError, match="clock periods"):
        flow_run.read_figures(*reports)
    shutil.copy(CASES / "flow_sdc_clocks_no_ckr.sdc", folder / "report_fast.sdc")
    with open(folder / "report_fast.sdc", "a") as sdc:
        sdc.write("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    shutil.copy(folder / "report_fast.sdc", folder / "report_slow.sdc")
    with pytest.raises(MeasureError, match="no clock ckr"):
        flow_run.read_figures(*reports)
