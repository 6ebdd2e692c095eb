"""Known-answer, sign, order, missing-section and garbled-input tests of meas/flow_reports.py (what
flow/run.py reads from flow/report.tcl's sessions, from write_sdc and from the router's metrics).
The report texts in tests/cases/flow_* are shortened copies of OpenROAD's formats."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import flow_reports as fr  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_slow_known_answers():
    text = read("flow_report_slow.txt")
    assert fr.worst_slack(fr.section(text, "setup"), "max") == pytest.approx(0.4321)
    assert fr.worst_slack(fr.section(text, "hold"), "min") == pytest.approx(0.0612)
    assert fr.async_check(fr.section(text, "recovery"), "recovery") == pytest.approx(1.1639)
    assert fr.async_check(fr.section(text, "removal"), "removal") == pytest.approx(1.0652)
    assert fr.antenna_violations(fr.section(text, "antenna")) == 0


def test_negative_slack_stays_negative():
    text = read("flow_report_negative.txt")
    assert fr.worst_slack(fr.section(text, "setup"), "max") == pytest.approx(-0.25)


@pytest.mark.parametrize("name", ["flow_setup_order_a.txt", "flow_setup_order_b.txt"])
def test_worst_of_several_in_both_orders(name):
    lines = read(name).splitlines()
    assert fr.worst_slack(lines, "max") == pytest.approx(-0.12)


def test_worst_end_point_below_a_better_worst_line_is_taken():
    # The end points are read too: a worse end point than the worst-slack line wins.
    lines = read("flow_setup_order_b.txt").replace("worst slack max -0.1200", "worst slack max 0.3000").splitlines()
    assert fr.worst_slack(lines, "max") == pytest.approx(-0.12)


def test_missing_section_fails():
    text = read("flow_report_no_hold.txt")
    with pytest.raises(MeasureError, match="no section hold"):
        fr.section(text, "hold")
    # The other sections are still read.
    assert fr.worst_slack(fr.section(text, "setup"), "max") == pytest.approx(0.4321)


def test_garbled_end_point_fails():
    text = read("flow_report_garbled.txt")
    with pytest.raises(MeasureError):
        fr.worst_slack(fr.section(text, "hold"), "min")


def test_cut_off_session_fails():
    with pytest.raises(MeasureError, match="never closed"):
        fr.section(read("flow_report_cut.txt"), "setup")


def test_empty_or_missing_output_fails():
    with pytest.raises(MeasureError):
        fr.sections("")
    with pytest.raises(MeasureError):
        fr.sections(None)
    with pytest.raises(MeasureError, match="empty"):
        fr.section("=== emilc begin setup\n\n=== emilc end setup\n", "setup")


def test_wrong_side_and_lone_worst_line_fail():
    lines = read("flow_setup_order_a.txt").splitlines()
    with pytest.raises(MeasureError):
        fr.worst_slack(lines, "min")
    with pytest.raises(MeasureError, match="no path group"):
        fr.worst_slack(["worst slack max 0.5"], "max")


def test_tag_that_contradicts_the_sign_fails():
    lines = read("flow_setup_order_a.txt").replace("-0.1200 (VIOLATED)", "-0.1200 (MET)").splitlines()
    with pytest.raises(MeasureError, match="tagged"):
        fr.worst_slack(lines, "max")


def test_removal_check_missing_fails():
    text = read("flow_report_no_removal.txt")
    with pytest.raises(MeasureError, match="no removal check"):
        fr.async_check(fr.section(text, "removal"), "removal")


def test_antenna_counts():
    assert fr.antenna_violations(["[INFO ANT-0002] Found 3 net violations.",
                                  "[INFO ANT-0001] Found 4 pin violations."]) == 3
    with pytest.raises(MeasureError):
        fr.antenna_violations(["[INFO ANT-0002] Found 3 net violations."])
    with pytest.raises(MeasureError):
        fr.antenna_violations(["[INFO ANT-0002] Found 0 net violations.",
                               "[INFO ANT-0001] Found 2 pin violations."])


def test_derate_read_back():
    assert fr.derate_pct(read("flow_sdc_derate.sdc")) == pytest.approx(5.0)
    # The least of the four margins, here the nets' late 3 %.
    assert fr.derate_pct(read("flow_sdc_derate_split.sdc")) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="no derate"):
        fr.derate_pct(read("flow_sdc_no_late.sdc"))
    with pytest.raises(MeasureError):
        fr.derate_pct(read("flow_sdc_garbled.sdc"))
    with pytest.raises(MeasureError):
        fr.derate_pct("")


def test_route_violations():
    assert fr.route_violations(read("flow_route_metrics.json")) == 3
    with pytest.raises(MeasureError, match="no detailedroute"):
        fr.route_violations(read("flow_route_metrics_missing.json"))
    with pytest.raises(MeasureError):
        fr.route_violations(read("flow_route_metrics_garbled.json"))
    with pytest.raises(MeasureError):
        fr.route_violations('{"detailedroute__route__drc_errors": -1}')


def test_typical_area_cells_power():
    text = read("flow_report_typ.txt")
    assert fr.design_area(fr.section(text, "area")) == pytest.approx(84021)
    assert fr.cell_count(fr.section(text, "cells")) == 8487 - 2210 - 401
    assert fr.total_power_mw(fr.section(text, "power")) == pytest.approx(5.074607)


def test_typical_garbled_fails():
    text = read("flow_report_typ.txt")
    cells = fr.section(text, "cells")
    with pytest.raises(MeasureError, match="add up"):
        fr.cell_count([line.replace("8487", "8488") for line in cells])
    power = fr.section(text, "power")
    with pytest.raises(MeasureError):
        fr.total_power_mw([line.replace("5.074607e-03", "5.0x4607e-03") for line in power])
    with pytest.raises(MeasureError):
        fr.total_power_mw([line for line in power if not line.startswith("Total")])
    with pytest.raises(MeasureError):
        fr.design_area(["Design area  um^2 41% utilization."])
