"""The model bench's carries on the injected ring (benches/model.py item 6: carry_run, the kick
table's reading, carry_sequences, CarryRing.step_code) and meas/kick.py's dac_kick and
model_step_kick: known answers on a stand-in injected ring (a linear map with a planted kick),
both signs and directions, a swapped sign caught, missing and garbled input refused."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
from benchlib import meas  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402
from standin import RecordingSession  # noqa: E402

_spec = importlib.util.spec_from_file_location("kick_meas", ROOT / "meas" / "kick.py")
kick = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kick)

N = model.N
F_LOCK = 3.2e9
T_REF = N / F_LOCK
SPAN = T_REF - model.CARRY_STEP_AFTER - model.CARRY_EDGE / 2


def ring_hz(code):
    return F_LOCK * (1 + 0.002 * (code - 63))


# ---- meas/kick.py dac_kick: the first phase after the step less the ideal step ---------------

@pytest.mark.parametrize("direction", [+1, -1])
@pytest.mark.parametrize("kick_k", [+0.012, -0.02])
def test_dac_kick_known_answer_both_ways(direction, kick_k):
    f0, f1 = ring_hz(63), ring_hz(63 + direction)
    s = 1 if f1 > f0 else -1
    ideal = (f1 - f0) * SPAN
    # model sign e: settled at 0.05, the first edge after the step moved by the ideal step plus K s
    e = [0.05] * 4 + [0.05 + ideal + kick_k * s, 0.06, 0.07]
    got = kick.dac_kick(-np.array(e), 4, f0, f1, SPAN, direction)
    assert got["ideal_ui"] == pytest.approx(ideal)
    assert got["signed_kick_ui"] == pytest.approx(kick_k, abs=1e-12)
    # the ideal step's part is not small against the kick: leaving it in is a factor-of-2 miss
    assert abs(ideal) > abs(kick_k)


def test_dac_kick_sign_swapped_is_caught():
    f0, f1 = ring_hz(63), ring_hz(64)
    ideal = (f1 - f0) * SPAN
    e = [0.0] * 4 + [ideal + 0.01, 0.0]
    # phases in the model's sign (not cycle_phases' sign) read the opposite kick
    right = kick.dac_kick(-np.array(e), 4, f0, f1, SPAN, +1)["signed_kick_ui"]
    wrong = kick.dac_kick(np.array(e), 4, f0, f1, SPAN, +1)["signed_kick_ui"]
    assert right == pytest.approx(0.01) and abs(wrong - 0.01) > 0.05


@pytest.mark.parametrize("args", [
    ([0.0, 0.0], 2, 3.2e9, 3.21e9, SPAN, 1),           # no phase after the step
    ([0.0] * 5, 1, 3.2e9, 3.21e9, SPAN, 1),            # fewer than the window before
    ([0.0] * 5, 3, -3.2e9, 3.21e9, SPAN, 1),           # a negative frequency
    ([0.0] * 5, 3, 3.2e9, 3.21e9, 1e-6, 1),            # a span of many periods
    ([0.0] * 5, 3, 3.2e9, float("nan"), SPAN, 1),
    ([0.0] * 5, 3.5, 3.2e9, 3.21e9, SPAN, 1),
    ([0.0] * 5, 3, 3.2e9, 3.21e9, SPAN, 0),            # no direction
    (["x"] * 5, 3, 3.2e9, 3.21e9, SPAN, 1),
])
def test_dac_kick_refuses(args):
    with pytest.raises(MeasureError):
        kick.dac_kick(*args)


LINEAR = [(-0.4, -0.2), (-0.2, -0.1), (0.2, 0.1), (0.4, 0.2)]     # g = 0.5 e
CURVE = [(-0.4, -0.3), (-0.2, -0.12), (-0.05, -0.03), (0.05, 0.03), (0.2, 0.12), (0.4, 0.3)]


def test_model_step_kick_no_kick_settles_without_excursion_and_a_kick_shows():
    # kappa 0.6 about the lock: an ideal step approaches its settled shift from one side
    dd = 0.01
    got, e = kick.model_step_kick(CURVE, 0.0, dd, 0.75 * dd, 0.0, +1)
    assert got["kick_ui"] == pytest.approx(0.0, abs=1e-6)
    assert got["shift_ui"] == pytest.approx(-dd / 0.6, rel=1e-3)       # measured sign: the ring leads
    # an overshoot K = +0.02 shows about as itself, the wrong way (K = -0.02) as a wrong-way move
    over, _ = kick.model_step_kick(CURVE, 0.0, dd, 0.75 * dd, +0.02, +1)
    wrong, _ = kick.model_step_kick(CURVE, 0.0, dd, 0.75 * dd, -0.02, +1)
    assert over["overshoot_ui"] > 0.005 and over["kick_ui"] == pytest.approx(over["overshoot_ui"])
    assert wrong["wrong_way_ui"] > 0.005 and wrong["kick_ui"] == pytest.approx(wrong["wrong_way_ui"])
    with pytest.raises(MeasureError):
        kick.model_step_kick(CURVE, 0.0, dd, 0.75 * dd, 0.01, 0)
    with pytest.raises(MeasureError):
        kick.model_step_kick([(0.1, 0.05)], 0.0, dd, 0.75 * dd, 0.01, 1)


# ---- the bench: sequences, the bit sources, carry_run on a stand-in injected ring -------------

def test_carry_sequences_walk_shared_codes_and_refuse_bad_pairs():
    assert model.carry_sequences([(63, 64), (64, 65), (55, 56)]) == [(55, 56, 55), (63, 64, 65, 64, 63)]
    assert model.kick_plan([(55, 56), (59, 60), (61, 62), (63, 64), (65, 66)], (55, 66)) == \
        [(55, 56), (59, 60), (61, 62), (63, 64), (64, 65)]
    for bad in ([(63, 65)], [(64, 63)], [(127, 128)]):
        with pytest.raises(model.BenchError):
            model.carry_sequences(bad)


class MapCarryRing(model.InjectedRing):
    """The injected ring as a linear map: the error e (model sign) at each edge before its
    injection, e <- e - kappa e + gain - N a period, gain the ring's cycles over the period (the
    old code up to the step, the new one after it) plus a planted kick K s at each step."""
    kicks = {}
    kappa = 0.5

    def __init__(self, corner, folder, band, fine, f_ring, edges_max, title, priority=None):
        self.folder = Path(folder)
        self.t_ref, self.t_ring = N / f_ring, 1 / f_ring
        self.edges = model.KAPPA_FIRST + self.t_ref * np.arange(edges_max)
        self.fine, self.at, self.started, self.solver_note = fine, -1, True, None
        self.plan = []                              # (phase index first moved, old, new, time)

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        return self

    def __exit__(self, *exc):
        return False

    def step_code(self, new):
        t = self.edges[self.at] + model.CARRY_STEP_AFTER + model.CARRY_EDGE / 2
        self.plan.append((self.at, self.fine, new, t))
        self.fine = new
        return t, float(self.edges[self.at + 1] - t)

    def advance(self, k):
        e, code, out = 0.3, self.plan[0][1] if self.plan else self.fine, []
        steps = {i: (a, b, t) for i, a, b, t in self.plan}
        for i in range(k):
            out.append(e)
            e = e - self.kappa * e
            j = i + 1                               # the next phase index
            if j in steps:
                a, b, t = steps[j]
                gain = ring_hz(a) * (t - self.edges[j]) + ring_hz(b) * (self.edges[j + 1] - t)
                s = 1 if ring_hz(b) > ring_hz(a) else -1
                e += gain - N + self.kicks.get((a, b), 0.0) * s
                code = b
            else:
                e += ring_hz(code) * self.t_ref - N
        self.at = k
        return meas.wrap(-np.array(out))


def test_carry_run_reads_the_planted_kicks_and_the_rows_excursion(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CarryRing", MapCarryRing)
    MapCarryRing.kicks = {(63, 64): +0.05, (64, 65): 0.0, (65, 64): -0.004, (64, 63): -0.05}
    freqs = {(6, c): ring_hz(c) for c in (63, 64, 65)}
    run = model.carry_run(None, tmp_path, 6, (63, 64, 65, 64, 63), freqs)
    got = {(s["from"], s["to"]): s for s in run["steps"]}
    for pair, k in MapCarryRing.kicks.items():
        # (within 1e-3: the stand-in's gain runs to the reference edge, the bench's ideal step to
        # the ring edge before it)
        assert got[pair]["signed_kick_ui"] == pytest.approx(k, abs=1e-3), pair
        assert got[pair]["carry_bits"] == model.bits_changed(*pair)
    # the row's reading on a map of kappa 0.5: a settled shift of 0.032 / 0.5 UI up, first 0.75 of
    # 0.032 plus the kick: 0.074 UI, an overshoot of 0.010; down, 0.05 - 0.024 the wrong way (within
    # the settling criterion: the window before and after each step still moves up to CARRY_TOL)
    assert got[(63, 64)]["overshoot_ui"] == pytest.approx(0.010, abs=model.CARRY_TOL)
    assert got[(64, 63)]["wrong_way_ui"] == pytest.approx(0.026, abs=model.CARRY_TOL)
    assert got[(64, 65)]["kick_ui"] == pytest.approx(0.0, abs=1e-3)
    # and the stand-in model (the curve's map) given the measured kick reads the same row figure
    for s in run["steps"]:
        row, _ = model.model_reading(LINEAR, run, s)
        assert row["kick_ui"] == pytest.approx(s["kick_ui"], abs=model.CARRY_TOL)
    table, used = model.kick_table(run["steps"])
    assert table[(7, 1)] == pytest.approx(0.05, abs=1e-3) and table[(7, -1)] == pytest.approx(-0.05, abs=1e-3)
    assert table[(1, -1)] == pytest.approx(-0.004, abs=1e-3)
    assert (tmp_path / "phases.txt").is_file()


def test_carry_run_refuses_a_jump_and_a_missing_frequency(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CarryRing", MapCarryRing)
    MapCarryRing.kicks = {}
    with pytest.raises(model.BenchError):
        model.carry_run(None, tmp_path, 6, (63, 65), {(6, 63): 3.2e9, (6, 65): 3.21e9})
    with pytest.raises(KeyError):
        model.carry_run(None, tmp_path, 6, (63, 64, 63), {(6, 64): 3.2e9})


class AlterSession(RecordingSession):
    made = []

    def setup(self):
        self.commands = []

    def do(self, *commands, pause=False):
        self.commands += commands
        return ""


def test_carry_ring_steps_only_the_changed_bits_after_the_paused_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "NgspiceSession", AlterSession)

    class Corner:
        vdd = 1.2

        def deck(self, title, body):
            return f"{title}\n{body}\n.end\n"
    ring = model.CarryRing(Corner(), tmp_path, 6, 63, 3.2e9, 20, "t")
    assert "vfb6 fb6 0 pwl(" in ring.body and "rfb6 fb6 f6 1k" in ring.body and "vf6 " not in ring.body
    with pytest.raises(model.BenchError):
        ring.step_code(64)                           # not paused yet
    ring.started, ring.at = True, 5
    middle, span = ring.step_code(64)
    alters = [c for c in ring.spice.commands if c.startswith("alter")]
    assert len(alters) == 7                          # 63 -> 64 changes every bit
    bit6 = [float(w) for w in re.fullmatch(r"alter @vfb6\[pwl\] = \[ (.*) \]", alters[-1]).group(1).split()]
    assert bit6[1] == 0 and bit6[3] == 0 and bit6[5] == pytest.approx(1.2) and len(bit6) == 8
    assert bit6[2] == pytest.approx(ring.edges[5] + model.CARRY_STEP_AFTER)
    assert span == pytest.approx(ring.t_ref - model.CARRY_STEP_AFTER - model.CARRY_EDGE / 2)
    ring.spice.commands.clear()
    ring.step_code(65)
    assert [c.split()[1] for c in ring.spice.commands] == ["@vfb0[pwl]"]


def test_carry_measurements_and_their_lines_on_stand_ins(monkeypatch, tmp_path):
    # every run of item 6 stood in: the frequencies, the injected runs (MapCarryRing), the lock
    # points, the free ring's reading; the kick table, the figure and every printed line are made
    monkeypatch.setattr(model, "CarryRing", MapCarryRing)
    MapCarryRing.kicks = {(63, 64): +0.02, (64, 63): -0.03}
    monkeypatch.setattr(model, "ring_frequencies", lambda corner, folder, codes, **k: {c: ring_hz(c[1]) for c in codes})
    monkeypatch.setattr(model, "corner_copy", lambda corner, folder, **k: corner)
    monkeypatch.setattr(model, "lock_point_run", lambda corner, folder, code, f: {"phase": 0.1 + 1e-12 * f})

    def free_reading(band, at_s):
        # the windows' reading 0.018 / -0.028; moved by the first edge's time: the ideal step plus 0.019
        # (up, K = +0.019) and the ideal step (down) plus 0.029 (K = -0.029)
        ideal = (ring_hz(64) - ring_hz(63)) * at_s
        kicks = [{"from": 63, "to": 64, "signed_kick_ui": 0.018, "excesses_ui": [0.018, 0.018],
                  "move_ui": 0.001 + ideal + 0.019},
                 {"from": 64, "to": 63, "signed_kick_ui": -0.028, "excesses_ui": [0.028, 0.028],
                  "move_ui": 0.001 - ideal + 0.029}]
        return {"band": band, "kicks": kicks, "control_move_ui": 0.001}
    monkeypatch.setattr(model, "free_kicks", lambda corner, folder, band, pairs, at_s: free_reading(band, at_s))
    steps = [(6, 56, 55, 2), (6, 55, 56, 2), (6, 59, 60, 1), (6, 60, 59, 1)]
    result = {"code": (6, 58), "coeff": {"freqs_t": {0.0: 3.1e9, 27.0: 3.2e9, 105.0: 3.3e9}},
              "kappa": {"curve": {"points": LINEAR}}, "delay": {"by_temp": {0.0: 170e-12, 27.0: 172e-12, 105.0: 178e-12}}}
    carry = model.carry_measurements(None, tmp_path, result, steps)
    assert carry["sequences"][6] == [(55, 56, 55), (59, 60, 59), (63, 64, 65, 64, 63)]
    assert carry["table"][(7, 1)] == pytest.approx(0.02, abs=1e-3)
    assert carry["table"][(7, -1)] == pytest.approx(-0.03, abs=1e-3)
    assert carry["code_kick_ui"] == max(s["kick_ui"] for run in carry["runs"] for s in run["steps"])
    lines = model.describe_carries(carry)
    text = "\n".join(lines)
    assert re.search(r"difference [+-]0\.00[0-3]\d UI", text)
    assert "+0.0190 UI from the free-running ring read at the same time" in text
    assert "-0.0290 UI from the free-running ring read at the same time" in text
    assert "kick table" in text and "lock_phase_per_k" in text and "NOT MADE" not in text
    # the free ring's reading refused: said so, the rest stands
    monkeypatch.setattr(model, "free_kicks", lambda *a: (_ for _ in ()).throw(meas.MeasureError("not ended")))
    carry = model.carry_measurements(None, tmp_path / "b", result, steps)
    assert "NOT MADE: not ended" in "\n".join(model.describe_carries(carry))


def test_free_reading_refused_inside_its_job_other_errors_raised(monkeypatch):
    # the comparison's free-ring reading runs as a side job: a refused reading must come back as
    # its reason from inside the job (an error that escapes a side job ends a bench: BenchPool),
    # and any other error must still escape
    monkeypatch.setattr(model, "free_kicks", lambda *a: (_ for _ in ()).throw(meas.MeasureError("not settled")))
    assert model._free_or_error(None, "f", 4) == (None, "not settled")
    monkeypatch.setattr(model, "free_kicks", lambda *a: (_ for _ in ()).throw(model.BenchError("ngspice failed")))
    with pytest.raises(model.BenchError):
        model._free_or_error(None, "f", 4)
    monkeypatch.setattr(model, "free_kicks", lambda corner, folder, band, pairs, at_s: {"band": band, "at": at_s})
    assert model._free_or_error(None, "f", 4) == ({"band": 4, "at": model.FREE_EDGE_AT}, None)


# ---- meas/freekick.py move_at: the free ring read at the injected ring's first edge -------------

def test_move_at_known_answer_and_refusals():
    import freekick
    f0, f1, t_s = 3.2e9, 3.21e9, 6e-9
    # a ring that loses 0.03 UI over the 2 ns after its step (a slow tail), at the new frequency
    t = np.linspace(0, 12e-9, 200001)
    lost = -0.03 * np.clip((t - t_s) / 2e-9, 0, 1)
    phase = f0 * t + (f1 - f0) * np.clip(t - t_s, 0, None) + lost + 0.3
    k = np.arange(np.ceil(phase[0]), np.floor(phase[-1]))
    crossings = np.interp(k, phase, t)
    for at, want in ((1e-9, -0.015), (3.7e-9, -0.03)):
        got = freekick.move_at(crossings, t_s, (-2e-9, -0.05e-9), at)
        # the move less the ideal step's part is the loss by then
        assert got["move_ui"] - (f1 - f0) * at == pytest.approx(want, abs=5e-4)
    with pytest.raises(MeasureError):
        freekick.move_at(crossings, t_s, (-2e-9, -0.05e-9), 20e-9)      # past the last crossing
    with pytest.raises(MeasureError):
        freekick.move_at(crossings, t_s, (-2e-9, -0.05e-9), -1e-9)
    with pytest.raises(MeasureError):
        freekick.move_at(crossings, t_s, (0.1e-9, 1e-9), 1e-9)
    with pytest.raises(MeasureError):
        freekick.move_at(["x", "y"], t_s, (-2e-9, -0.05e-9), 1e-9)
