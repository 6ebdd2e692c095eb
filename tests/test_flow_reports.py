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
    with pytest.raises(MeasureError, match="no data derate -late"):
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


# ---- derate on data and on clock paths apart ----

def test_derates_apart_known_answers_both_ways():
    # A line with neither -data nor -clock covers both path types.
    assert fr.derates(read("flow_sdc_derate.sdc")) == {"data": pytest.approx(5.0), "clock": pytest.approx(5.0)}
    # The clock's late net derate 2 %: the clock figure alone drops, and so does derate_pct.
    assert fr.derates(read("flow_sdc_derate_clock_less.sdc")) == {"data": pytest.approx(5.0), "clock": pytest.approx(2.0)}
    assert fr.derate_pct(read("flow_sdc_derate_clock_less.sdc")) == pytest.approx(2.0)
    # The other way round: the data's early cell derate 4 %.
    assert fr.derates(read("flow_sdc_derate_data_less.sdc")) == {"data": pytest.approx(4.0), "clock": pytest.approx(5.0)}
    assert fr.derate_pct(read("flow_sdc_derate_data_less.sdc")) == pytest.approx(4.0)


def test_data_only_derate_is_not_counted_for_the_clock():
    with pytest.raises(MeasureError, match="no clock derate"):
        fr.derates(read("flow_sdc_derate_data_only.sdc"))
    with pytest.raises(MeasureError, match="no clock derate"):
        fr.derate_pct(read("flow_sdc_derate_data_only.sdc"))


def test_derate_on_objects_or_garbled_fails():
    with pytest.raises(MeasureError, match="unread derate"):
        fr.derates("set_timing_derate -late -cell_delay 1.05 [get_cells u1]\nset_timing_derate -early 0.95\n")
    with pytest.raises(MeasureError):
        fr.derates(read("flow_sdc_garbled.sdc"))
    with pytest.raises(MeasureError):
        fr.derates(None)


# ---- slack per path group ----

PARTS = {"logic": ("clk", "ckm", "ckr"), "sync": ("sync_pairs",), "gray": ("gray_bus",), "reset": ("asynchronous",)}
HOLD_PARTS = {"logic": ("clk", "ckm", "ckr"), "sync": ("sync_pairs",), "reset": ("asynchronous",)}


def test_group_slacks_known_answers():
    text = read("flow_report_groups.txt")
    setup = fr.group_slacks(fr.section(text, "setup"), "max")
    assert setup == {"sync_pairs": pytest.approx(0.7581), "gray_bus": pytest.approx(5.12),
                     "asynchronous": pytest.approx(1.5196), "ckm": pytest.approx(0.41),
                     "ckr": pytest.approx(5.912), "clk": pytest.approx(0.7211)}
    parts = fr.slack_by_part(setup, PARTS)
    # the logic's worst is ckm's here, not clk's (the group printed last)
    assert parts == {"logic": pytest.approx(0.41), "sync": pytest.approx(0.7581), "gray": pytest.approx(5.12),
                     "reset": pytest.approx(1.5196)}
    hold = fr.slack_by_part(fr.group_slacks(fr.section(text, "hold"), "min"), HOLD_PARTS)
    # the logic's worst hold is ckr's, the fourth of five groups
    assert hold == {"logic": pytest.approx(0.018), "sync": pytest.approx(0.0602), "reset": pytest.approx(0.3606)}


def test_group_worst_in_both_orders():
    # the same two groups, the worse one first and then last: the logic part takes it either way
    for name in ("flow_setup_order_a.txt", "flow_setup_order_b.txt"):
        groups = fr.group_slacks(read(name).splitlines(), "max")
        assert groups == {"ckm": pytest.approx(-0.12), "clk": pytest.approx(0.4321)}
        assert fr.slack_by_part(groups, {"logic": ("clk", "ckm")}) == {"logic": pytest.approx(-0.12)}


def test_missing_or_unknown_group_fails():
    text = read("flow_report_groups.txt")
    setup = fr.group_slacks(fr.section(text, "setup"), "max")
    with pytest.raises(MeasureError, match="no path group gray_bus"):
        fr.slack_by_part({k: v for k, v in setup.items() if k != "gray_bus"}, PARTS)
    with pytest.raises(MeasureError, match="path delay belongs to no part"):
        fr.slack_by_part(dict(setup, **{"path delay": 0.3}), PARTS)
    lines = fr.section(text, "setup")
    twice = lines + [line for line in lines if "group clk" in line]
    with pytest.raises(MeasureError, match="printed twice"):
        fr.group_slacks(twice, "max")
    with pytest.raises(MeasureError):
        fr.group_slacks([line.replace("0.7581 (MET)", "0.75x1 (MET)") for line in lines], "max")


# ---- check_setup and the electrical checks ----

def test_check_setup_counts_known_answers():
    text = read("flow_report_groups.txt")
    counts = fr.check_setup_counts(fr.section(text, "check_setup"))
    assert counts["unconstrained_endpoints"] == 3
    assert counts["other"] == 1
    clean = fr.check_setup_counts(fr.section(read("flow_report_clean_checks.txt"), "check_setup"))
    assert clean == {"unconstrained_endpoints": 0, "other": 0}


def test_check_setup_garbled_or_cut_fails():
    lines = fr.section(read("flow_report_groups.txt"), "check_setup")
    with pytest.raises(MeasureError, match="check_setup done"):
        fr.check_setup_counts([line for line in lines if line != "check_setup done"])
    with pytest.raises(MeasureError, match="lists 2"):
        fr.check_setup_counts([line for line in lines if line != "  cm[1]"])
    with pytest.raises(MeasureError, match="unread check_setup line"):
        fr.check_setup_counts(["Warning: 3 endpoints without constraints."] + lines)
    with pytest.raises(MeasureError, match="no section check_setup"):
        fr.section(read("flow_report_slow.txt"), "check_setup")


def test_electrical_counts_known_answers():
    text = read("flow_report_groups.txt")
    assert fr.electrical_counts(fr.section(text, "electrical")) == {"max_slew": 2, "max_capacitance": 1, "max_fanout": 3}
    clean = fr.section(read("flow_report_clean_checks.txt"), "electrical")
    assert fr.electrical_counts(clean) == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}


def test_electrical_garbled_or_missing_fails():
    lines = fr.section(read("flow_report_groups.txt"), "electrical")
    with pytest.raises(MeasureError, match="no violation_count max_fanout"):
        fr.electrical_counts([line for line in lines if "count max_fanout" not in line])
    with pytest.raises(MeasureError, match="2 max_fanout violators listed, the timer counts 3"):
        fr.electrical_counts([line for line in lines if not line.startswith("_4108_")])
    with pytest.raises(MeasureError, match="unread line"):
        fr.electrical_counts([line.replace("9.9949   -7.4875", "9.99x9   -7.4875") for line in lines])
    with pytest.raises(MeasureError, match="not a count"):
        fr.electrical_counts([line.replace("max_slew 2", "max_slew 2.5") for line in lines])
    with pytest.raises(MeasureError, match="empty"):
        fr.section("=== emilc begin electrical\n=== emilc end electrical\n", "electrical")


def test_most_over_corners_both_orders():
    slow = {"max_slew": 0, "max_fanout": 4}
    fast = {"max_slew": 2, "max_fanout": 1}
    assert fr.most({"slow": slow, "fast": fast}) == {"max_slew": 2, "max_fanout": 4}
    assert fr.most({"fast": fast, "slow": slow}) == {"max_slew": 2, "max_fanout": 4}
    with pytest.raises(MeasureError, match="no max_fanout count at fast"):
        fr.most({"slow": slow, "fast": {"max_slew": 0}})
    with pytest.raises(MeasureError):
        fr.most({})


# ---- the clocks' periods as the timer held them (the ring clocks' bound) ----

def test_clock_periods_known_answer_and_loosest_both_orders():
    periods = fr.clock_periods(read("flow_sdc_clocks.sdc"))
    assert periods == {"clk": pytest.approx(10.0), "ckm": pytest.approx(6.3), "ckr": pytest.approx(6.5)}
    # the looser (greater) period of the two ring clocks, whichever of them it is
    assert fr.loosest_period(periods, ("ckm", "ckr")) == pytest.approx(6.5)
    swapped = fr.clock_periods(read("flow_sdc_clocks_swapped.sdc"))
    assert swapped["ckm"] == pytest.approx(6.5) and swapped["ckr"] == pytest.approx(6.3)
    assert fr.loosest_period(swapped, ("ckm", "ckr")) == pytest.approx(6.5)
    # the derate file's single clock reads too (and has no ring clock)
    assert fr.clock_periods(read("flow_sdc_derate.sdc")) == {"clk": pytest.approx(10.0)}


def test_clock_periods_missing_and_garbled_fail():
    with pytest.raises(MeasureError, match="no clock ckr"):
        fr.loosest_period(fr.clock_periods(read("flow_sdc_clocks_no_ckr.sdc")), ("ckm", "ckr"))
    with pytest.raises(MeasureError, match="not a number"):
        fr.clock_periods(read("flow_sdc_clocks_garbled.sdc"))
    with pytest.raises(MeasureError, match="unread create_clock"):
        fr.clock_periods(read("flow_sdc_clocks_no_period.sdc"))
    with pytest.raises(MeasureError, match="no create_clock"):
        fr.clock_periods("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(MeasureError, match="no constraints"):
        fr.clock_periods("")
    with pytest.raises(MeasureError, match="defined twice"):
        fr.clock_periods("create_clock -name ckm -period 6.3 [get_ports {ckm}]\n"
                         "create_clock -name ckm -period 6.5 [get_ports {ckm}]\n")
    with pytest.raises(MeasureError, match="not positive"):
        fr.clock_periods("create_clock -name ckm -period 0 [get_ports {ckm}]\n")
