"""scripts/ci_cost.py on a small made-up sign-off run of tests/cases/ci_cost/run/ (the folders
emilc, emilc_ring and injector as `signoff run` leaves them: report.json, .signoff, spec/BENCH/POINT/
command.log and command.log.cmd with benchlib's progress lines, two fault runs with nested runs),
whose file times the tests set from tests/cases/ci_cost/run.times (git keeps none): the table's
known answer (a CPU read in minutes for seconds, or a session line dropped, moves it); the longest
corner, fault run and spec check picked in both orders; the console log's table; a missing folder,
report or log, a garbled or nan progress line, a bench with no ended run, lost file times and a
console log of another run each fail with a message."""

import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ci_cost"
spec = importlib.util.spec_from_file_location("ci_cost", ROOT / "scripts" / "ci_cost.py")
cc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cc)

# 2026-12-22 00:00 UTC: the made-up run's start
T0 = 1797897600

EXPECTED_ROWS = """\
| bench | runs | ngspice CPU minutes | its longest chain (minutes) |
|---|---|---|---|
| loop | 3 | 12.0 | 30.0 (fast) |
| model | 2 | 5.5 | 20.0 (tt) |
| match | 1 | 1.5 | 2.0 (tt) |
| jitter | 1 | 4.0 | 5.0 (tt) |
| spine | 2 | 1.0 | 1.5 (tt) |
| lockrange | 1 | 2.0 | 3.0 (tt) |
| tune | 3 | 1.0 | 1.0 (tt) |
| dacmm | 1 | 0.1 | 0.5 (tt) |
| flow (OpenROAD on two pool slots; its CPU) | 1 flow run | 23.0 | 12.0 (tt) |
| logic (Verilator, Icarus; no ngspice) | no ngspice | 0.5 | 2.5 (tt) |
| ringx, injx (the drawn blocks' configurations) | 3 | 1.1 | 0.8 (ringx tt) |
| the spec check in all (wall) | 17 | 28.2 | 31.7 (emilc) |
| the fault phase (wall; its longest fault run) | 2 | 7.0 | 21.7 (emilc); longest fault run 18.3 (emilc f_model_slip) |
"""
WHOLE_FOLDERS = "| the whole run (wall) | 19 | 35.2 | 55.0 (signoff runs, first start to last end) |"
WHOLE_CI = "| the whole run (wall) | 19 | 35.2 | 61.7 (bash .ci/run, its own line) |"


def stamp(base, times):
    """Every file of base at T0, then the listed ones at T0 + their seconds."""
    for path in base.rglob("*"):
        if path.is_file():
            os.utime(path, (T0, T0))
    for rel, seconds in times.items():
        path = base / rel
        assert path.is_file(), rel
        os.utime(path, (T0 + seconds, T0 + seconds))


def read_times():
    times = {}
    for line in (CASES / "run.times").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rel, seconds = line.split()
            times[rel] = float(seconds)
    return times


@pytest.fixture
def run(tmp_path):
    base = tmp_path / "signoff"
    shutil.copytree(CASES / "run", base)
    times = read_times()
    stamp(base, times)
    return base, times


def table(capsys, *argv):
    code = cc.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_known_answer(run, capsys):
    base, _ = run
    code, out, err = table(capsys, "--runs", base)
    assert code == 0, err
    first, blank, *rest = out.splitlines()
    assert first == (f"CI time from the sign-off folders {base}/emilc (OPEN), {base}/emilc_ring (PASS), "
                     f"{base}/injector (PASS)")
    assert blank == ""
    assert "\n".join(rest[:15]) + "\n" == EXPECTED_ROWS
    assert rest[15] == WHOLE_FOLDERS
    # the notes: the flow's and the logic's own CPU stand apart
    assert any("23.5 minutes in all" in line for line in rest[16:])


def test_folders_given_in_another_order_give_the_same_rows(run, capsys):
    base, _ = run
    _, first, _ = table(capsys, base / "emilc", base / "emilc_ring", base / "injector")
    code, second, err = table(capsys, base / "injector", base / "emilc", base / "emilc_ring")
    assert code == 0, err
    assert first.splitlines()[2:] == second.splitlines()[2:]


def test_longest_corner_picked_in_both_orders(run, capsys):
    base, times = run
    # loop: fast longer than tt (30.0 against 25.0); model: tt longer than fast (20.0 against 11.0).
    # Make loop's tt and model's fast the longer (each still holds its bench's own wall time).
    swapped = dict(times)
    swapped["emilc/spec/loop/tt/command.log"] = 100 + 1900
    swapped["emilc/spec/model/fast/command.log"] = 100 + 1300
    stamp(base, swapped)
    code, out, err = table(capsys, "--runs", base)
    assert code == 0, err
    assert "| loop | 3 | 12.0 | 31.7 (tt) |" in out
    assert "| model | 2 | 5.5 | 21.7 (fast) |" in out


def test_longest_fault_run_and_spec_check_picked_in_both_orders(run, capsys):
    base, times = run
    swapped = dict(times)
    swapped["emilc/faults/f_logic/run.log"] = 3200        # now 1200 s, longer than f_model_slip's 1100
    stamp(base, swapped)
    report = json.loads((base / "emilc_ring" / "report.json").read_text())
    report["checks"]["spec"]["seconds"] = 1950.0          # the ring's spec check now the longest
    (base / "emilc_ring" / "report.json").write_text(json.dumps(report))
    os.utime(base / "emilc_ring" / "report.json", (T0 + 2000, T0 + 2000))
    code, out, err = table(capsys, "--runs", base)
    assert code == 0, err
    assert "longest fault run 20.0 (emilc f_logic)" in out
    assert "| the spec check in all (wall) | 17 | 28.2 | 32.5 (emilc_ring) |" in out


def test_console_log_gives_the_whole_run(run, capsys):
    base, _ = run
    code, out, err = table(capsys, "--runs", base, "--ci-log", CASES / "ci_console.log")
    assert code == 0, err
    assert WHOLE_CI in out.splitlines()
    assert out.splitlines()[0].endswith(f"and the console log {CASES / 'ci_console.log'}")


def test_console_only(capsys):
    code, out, err = table(capsys, "--ci-log", CASES / "ci_console.log", "--console-only")
    assert code == 0, err
    lines = out.splitlines()
    assert lines[0].startswith("CI time from the console log") and "emilc, injector, emilc_ring" in lines[0]
    assert "| loop | not in the console log | not in the console log | not in the console log |" in lines
    assert "| the spec check in all (wall) | not in the console log | not in the console log | 31.7 (emilc) |" in lines
    assert ("| the fault phase (wall; its longest fault run) | not in the console log | not in the console log | "
            "21.7 (emilc); its runs are not in the console log |") in lines
    assert "| the whole run (wall) | not in the console log | not in the console log | 61.7 (bash .ci/run, its own line) |" in lines


def fails(capsys, words, *argv):
    code, out, err = table(capsys, *argv)
    assert code == 1
    assert out == ""
    assert words in err, err


@pytest.mark.parametrize("case, words", [
    ("garbled_nan.log", "a run that exited 0 with no CPU figure"),
    ("garbled_unit.log", "a progress line that does not read"),
    ("garbled_cut.log", "a progress line that does not read"),
    ("none_ended.log", "has no ended ngspice run"),
])
def test_garbled_or_empty_log_fails(run, capsys, case, words):
    base, _ = run
    log = base / "emilc" / "spec" / "match" / "tt" / "command.log"
    shutil.copy(CASES / case, log)
    os.utime(log, (T0 + 220, T0 + 220))
    fails(capsys, words, "--runs", base)


def test_run_stopped_by_a_signal_counts_as_started_not_ended(tmp_path):
    # a bench that ends at its first failed run stops its other ngspice runs (exit -9, CPU nan):
    # they are started and not ended, their CPU not counted; the others' CPU still is
    log = tmp_path / "command.log"
    log.write_text(
        "* bench model started: corner tt, mismatch seed none, folder /x/emilc/spec/model/tt\n"
        "* ngspice run started: a/deck.sp (EMILC made-up deck (a test)), after 0 s for a pool slot\n"
        "* ngspice session started: b/deck.sp (EMILC made-up deck (a test)), after 2 s for a pool slot\n"
        "* ngspice run ended: a, exit 0, CPU 90.0 s, 91 s in its slot\n"
        "* ngspice session (7 commands) ended: b, exit -9, CPU nan s, 142 s in its slot\n"
        "* bench model ended without its figures after 150 s (the line above says why)\n")
    runs, cpu_s, started, own_cpu, own_wall = cc.read_log("model", log)
    assert (runs, cpu_s, started, own_wall) == (1, 90.0, 2, 150.0)
    assert own_cpu is None


@pytest.mark.parametrize("rel, words", [
    ("emilc_ring", "there is no folder"),
    ("injector/report.json", "there is no"),
    ("emilc/spec/model/fast/command.log", "there is no"),
    ("emilc/spec/model/fast/command.log.cmd", "there is no"),
    ("emilc/spec/jitter", "no run folder of bench jitter"),
    ("emilc/faults/f_model_slip/run/report.json", "the sign-off run did not end"),
    ("emilc/.signoff", "not a folder of a signoff run"),
])
def test_missing_input_fails(run, capsys, rel, words):
    base, _ = run
    path = base / rel
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    fails(capsys, words, "--runs", base)


def test_garbled_report_fails(run, capsys):
    base, _ = run
    (base / "emilc" / "report.json").write_text('{"verdict": "OPEN", "checks": {"spec": {"seconds": "x"}}}')
    os.utime(base / "emilc" / "report.json", (T0 + 3300, T0 + 3300))
    fails(capsys, "check spec has no seconds", "--runs", base)
    (base / "emilc" / "report.json").write_text("{not json")
    fails(capsys, "not a report", "--runs", base)


def test_flow_without_its_cpu_line_fails(run, capsys):
    base, _ = run
    log = base / "emilc" / "spec" / "flow" / "tt" / "command.log"
    log.write_text("setup_slack_slow_ns = 1.0\n")
    os.utime(log, (T0 + 820, T0 + 820))
    fails(capsys, "printed no line of its CPU", "--runs", base)


def test_lost_file_times_fail(run, capsys):
    base, _ = run
    # a copy without its times: every file at one moment
    stamp(base, {})
    fails(capsys, "does not hold the run's times", "--runs", base)


def test_console_log_of_another_run_or_without_its_wall_fails(run, capsys):
    base, _ = run
    fails(capsys, "not the same run", "--runs", base, "--ci-log", CASES / "ci_console_other_run.log")
    fails(capsys, "no line '== ci: N s of wall time'", "--ci-log", CASES / "ci_console_no_wall.log", "--console-only")
    fails(capsys, "there is no folder", "--runs", base / "nowhere")


def test_a_bench_outside_the_readme_rows_gets_its_own_row(run, capsys):
    base, _ = run
    folder = base / "emilc" / "spec" / "kick" / "tt"
    shutil.copytree(base / "emilc" / "spec" / "match" / "tt", folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("bench match", "bench kick"))
    os.utime(folder / "command.log.cmd", (T0 + 100, T0 + 100))
    os.utime(log, (T0 + 400, T0 + 400))
    code, out, err = table(capsys, "--runs", base)
    assert code == 0, err
    lines = out.splitlines()
    assert lines.index("| kick | 1 | 1.5 | 5.0 (tt) |") == lines.index(
        "| the spec check in all (wall) | 18 | 29.7 | 31.7 (emilc) |") - 1
