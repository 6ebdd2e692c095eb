"""Tests of the spine bench (benches/spine.py): the operating-point holds on the converter's gates
and on the TSPC stages' dynamic node, found by name in the cell netlist; the window duties (whole
periods at each window's end, an even count) and the settling test that decides whether a run
needs more windows."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from standin import RecordingSession  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spine  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corner(name, vdd=1.08):
    return SimpleNamespace(netlist=CASES / name, vdd=vdd)


def ic_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(lines) == 1
    return lines[0].split()[1:]


def test_holds_found_and_set():
    c = corner("spine_cells_holds.spice")
    assert spine.converter_gates(c) and spine.tspc_outputs(c)
    assert ic_line(spine.start_lines(c, True)) == [
        "v(ck4)=0", "v(xcv.g1p)=0.54000", "v(xcv.g1n)=0.54000",
        "v(xt1.z)=1.08000", "v(xt2.z)=1.08000", "v(xt3.z)=1.08000"]


def test_tspc_held_high_not_at_half_supply():
    # z high (q low, the next clock low); vdd/2 or 0 would leave nodes undriven
    holds = ic_line(spine.start_lines(corner("spine_cells_holds.spice", vdd=1.26), False))
    assert holds == ["v(ck4)=0", "v(xt1.z)=1.26000", "v(xt2.z)=1.26000", "v(xt3.z)=1.26000"]


def test_names_only_in_comments_or_other_cells_do_not_count():
    c = corner("spine_cells_no_holds.spice")
    assert not spine.converter_gates(c)
    assert not spine.tspc_outputs(c)
    assert ic_line(spine.start_lines(c, False)) == ["v(ck4)=0"]


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        spine.tspc_outputs(corner("no_such_cells.spice"))


# ---- the settling test and its windows ------------------------------------------------------------

def approach(limit, start, ratio):
    return [limit + (start - limit) * ratio ** k for k in range(3)]


def test_settled_from_known_limit():
    # 0.4 points below 50 %, halving each window: the limit is 50 %, not the last window's 49.9
    limit, last = spine.settled_from(approach(50.0, 49.6, 0.5))
    assert limit == pytest.approx(50.0, abs=1e-9)
    assert last == pytest.approx(49.9, abs=1e-9)
    limit, _ = spine.settled_from(approach(50.0, 50.4, 0.5))      # from above
    assert limit == pytest.approx(50.0, abs=1e-9)


def test_settling_problem_none_when_every_node_settles():
    duties = {"v(ck4)": approach(49.9, 49.5, 0.6), "v(t0)": approach(50.1, 50.3, 0.5),
              "v(t1)": [50.0, 50.001, 50.001]}                   # within TINY: settled
    assert spine.settling_problem(duties) is None


@pytest.mark.parametrize("order", [1, -1])
def test_settling_problem_names_the_unsettled_node(order):
    # growing steps (as slow sample 4's taps in the first three windows) beside a settled node
    items = [("v(t3)", approach(50.0, 49.8, 0.5)), ("v(t5)", [49.692, 49.701, 49.711])][::order]
    problem = spine.settling_problem(dict(items))
    assert problem is not None and problem.startswith("v(t5)")


def test_settling_problem_too_far_to_extrapolate():
    # ratio 0.9: a limit 1.8 points beyond the last window
    problem = spine.settling_problem({"v(t0)": approach(50.0, 47.5, 0.9)})
    assert problem is not None and "too far" in problem
    assert spine.settling_problem({"v(t0)": approach(50.0, 47.5, 0.5)}) is not None   # 0.625 points: too far
    assert spine.settling_problem({"v(t0)": approach(50.0, 49.4, 0.5)}) is None       # 0.15 points


def test_settling_problem_garbled_input_raises():
    with pytest.raises(spine.meas.MeasureError):
        spine.settling_problem({"v(t0)": [50.0, float("nan"), 50.0]})
    with pytest.raises(spine.meas.MeasureError):
        spine.settling_problem({"v(t0)": [50.0, 50.1]})


def clock(t, period, duty, vdd, edge=20e-12, other=None):
    """A 0 / vdd clock: a linear rise of `edge` from each period's start, a linear fall of `edge`
    from duty * period, so that the vdd/2 points lie duty * period apart; with `other`, every
    second period (from the first) has that duty instead."""
    phase = (t / period) % 1.0
    share = np.full_like(t, duty)
    if other is not None:
        share = np.where(np.floor(t / period) % 2 == 0, other, duty)
    return vdd * np.clip(np.minimum(phase / (edge / period), (share + edge / period - phase) / (edge / period)), 0, 1)


def windows_from(start, period, count=3):
    length = spine.WINDOW_PERIODS * period
    return [(start + j * length, start + (j + 1) * length) for j in range(count)]


def test_window_duties_known_and_glitch():
    freq, vdd = 3.2e9, 1.2
    period = 4 / freq
    t = np.arange(0, 20e-9, 1e-12)
    data = {"time": t}
    for k, node in enumerate(spine.SAVED):
        data[node] = clock(t, period, 0.45 + 0.01 * k, vdd)
    windows = windows_from(2.5e-9, period)
    duties = spine.window_duties(data, vdd / 2, windows, period)
    for k, node in enumerate(spine.SAVED):
        assert duties[node] == pytest.approx([100 * (0.45 + 0.01 * k)] * 3, abs=0.005)
    bad = dict(data)
    bad["v(t2)"] = data["v(t2)"].copy()
    inside = (t > 6.2e-9) & (t < 6.25e-9)
    bad["v(t2)"][inside] = vdd - bad["v(t2)"][inside]
    with pytest.raises(spine.meas.MeasureError):
        spine.window_duties(bad, vdd / 2, windows, period)


@pytest.mark.parametrize("shift", [0.0, 0.3, 0.55, 0.9])
@pytest.mark.parametrize("pair", [(0.49, 0.51), (0.51, 0.49)])
def test_window_duties_cancel_an_alternation_at_any_alignment(shift, pair):
    # alternate periods at 49 and 51 %: every window must give their mean, 50 %, wherever the
    # windows fall against the edges (three whole periods in a window would give 49.67 or 50.33)
    freq, vdd = 2.4e9, 1.2
    period = 4 / freq
    t = np.arange(0, 24e-9, 1e-12)
    data = {"time": t}
    for node in spine.SAVED:
        data[node] = clock(t, period, pair[0], vdd, other=pair[1])
    duties = spine.window_duties(data, vdd / 2, windows_from(2.5e-9 + shift * period, period), period)
    for node in spine.SAVED:
        assert duties[node] == pytest.approx([50.0] * 3, abs=0.005)


def test_window_duties_too_little_waveform_raises():
    freq, vdd = 3.2e9, 1.2
    period = 4 / freq
    t = np.arange(0, 8e-9, 1e-12)
    data = {"time": t, **{node: clock(t, period, 0.5, vdd) for node in spine.SAVED}}
    with pytest.raises(spine.meas.MeasureError):
        spine.window_duties(data, vdd / 2, windows_from(2.5e-9, period), period)    # the last window ends at 17.5 ns


# ---- the solver: KLU, and the whole run again on the sparse solver where its operating point fails

import re  # noqa: E402

import benchlib  # noqa: E402


class StandInSession(RecordingSession):
    """Stands in for NgspiceSession on a path run: each pause writes spine.txt up to the stop time
    with every saved node a clock at duty[solver] (a tap's period, 4 ring cycles). A KLU deck
    fails at its operating point when klu_fails; a deck with `gates_fail` in it fails on any
    solver while the converter's gates are held (a .ic line with g1p)."""
    made, klu_fails = [], True
    duty = {"KLU": 0.48, "sparse": 0.50}

    def setup(self):
        pass

    def do(self, *commands, pause=False):
        stop = [float(m.group(1)) for c in commands if (m := re.fullmatch(r"stop when time > (\S+)", c))]
        if any(c.startswith("tran") for c in commands):
            if self.solver == "KLU" and StandInSession.klu_fails:
                raise benchlib.BenchError("ngspice failed: ['Error: Transient op failed, timestep too small']")
            if "gates_fail" in self.deck and "xcv.g1p" in self.deck:
                raise benchlib.BenchError("ngspice failed: ['Error: The operating point could not be simulated']")
        freq = float(re.search(r"output path at (\S+) GHz", self.deck).group(1)) * 1e9
        t = np.arange(0, stop[0], 1e-12)
        data = [t] + [clock(t, 4 / freq, StandInSession.duty[self.solver], 1.2) for _ in spine.SAVED]
        np.savetxt(self.folder / "spine.txt", np.column_stack(data), header=" ".join(["time"] + spine.SAVED),
                   comments="")
        return ""


def path_run(monkeypatch, tmp_path, klu_fails, extra=""):
    monkeypatch.setattr(benchlib, "NgspiceSession", StandInSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    StandInSession.made, StandInSession.klu_fails = [], klu_fails
    c = SimpleNamespace(vdd=1.2, vddh=2.5, dir=tmp_path, netlist=CASES / "spine_cells_holds.spice",
                        deck=lambda title, body: f"{title}\n{extra}{body}.end\n")
    monkeypatch.setattr(spine, "path_circuit", lambda: "* the path\n")
    data, windows, note = spine.path_run(c, 3.2e9, True)
    duty = spine.window_duties(data, 0.6, windows, 4 / 3.2e9)["v(t0)"]
    return duty, note


def test_path_run_on_klu(monkeypatch, tmp_path):
    duty, note = path_run(monkeypatch, tmp_path, False)
    assert [s.solver for s in StandInSession.made] == ["KLU"] and "KLU solver" in note
    assert duty == pytest.approx([48.0] * 3, abs=0.01) and benchlib.solver_notes() == []


def test_path_run_again_on_the_sparse_solver_when_klu_finds_no_operating_point(monkeypatch, tmp_path):
    duty, note = path_run(monkeypatch, tmp_path, True)
    first, second = StandInSession.made
    assert first.solver == "KLU" and first.closed_with is benchlib.BenchError
    assert second.solver == "sparse" and second.folder == tmp_path / "path_3.2g" / "gates" / "sparse"
    assert "sparse solver" in note and duty == pytest.approx([50.0] * 3, abs=0.01)
    assert len(benchlib.solver_notes()) == 1


def test_path_run_from_the_plain_operating_point_after_both_solvers_fail_with_the_gates(monkeypatch, tmp_path):
    duty, note = path_run(monkeypatch, tmp_path, False, extra="* gates_fail\n")
    # KLU with the gates held fails at its operating point, so does the sparse solver; then the
    # plain start on KLU
    assert [(s.solver, s.folder.relative_to(tmp_path).as_posix()) for s in StandInSession.made] == [
        ("KLU", "path_3.2g/gates"), ("sparse", "path_3.2g/gates/sparse"), ("KLU", "path_3.2g/plain")]
    assert note.startswith("the operating point with the gates at vdd/2 failed") and duty == pytest.approx([48.0] * 3, abs=0.01)
    # the note names the log and quotes none of ngspice's words, which signoff reads as a failed run
    assert "gates/sparse/run.log" in note and "error" not in note.lower() and "timestep" not in note.lower()
