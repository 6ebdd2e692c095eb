"""The model bench's check of the phase-transfer curve run (benches/model.py lag_points): whether
the decays left enough lag-side errors near the lock point, counted as kappa_run reads them."""

import sys
from pathlib import Path

import numpy as np
import pytest

from standin import RecordingSession  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import benchlib  # noqa: E402
from benchlib import meas  # noqa: E402


def phases_of(lock, decays):
    """Phases (bench sign: an early ring reads lower) of a ring locked at `lock` with the given
    decays one after the other (each x in realign's sign, x = -(phase - lock)), 4 locked phases
    before the first; returns (phases, spans)."""
    p, spans = [lock] * 4, []
    for x in decays:
        start = len(p)
        p += [lock - v for v in x] + [lock, lock]
        spans.append((start, len(p)))
    return np.array(meas.wrap(np.array(p))), spans


def test_lag_points_counts_the_lag_side_near_the_lock():
    lead = [0.42, 0.12, 0.04, 0.015]
    lag = [-0.42, -0.07, -0.025, -0.008]        # three lag-side errors within 0.1 UI
    phases, spans = phases_of(-0.15, [lead, lag])
    assert model.lag_points(phases, spans) == 3


def test_lag_points_none_when_every_decay_ends_on_the_lead_side():
    lead = [0.42, 0.12, 0.04, 0.015]
    overpulled = [-0.427, 0.074, 0.025, 0.008]  # pulled past the lock point at the first edge
    small = [0.1, 0.033, 0.011]
    phases, spans = phases_of(-0.15, [lead, overpulled, small])
    assert model.lag_points(phases, spans) == 0


def test_lag_points_across_the_wrap_and_far_errors_not_counted():
    lag = [-0.42, -0.3, -0.2, -0.12, -0.09]      # one within 0.1 UI; the lock near -0.48 wraps
    phases, spans = phases_of(-0.48, [lag])
    assert model.lag_points(phases, spans) == 1


def test_lag_points_fails_on_a_span_with_too_few_edges():
    phases, _ = phases_of(0.0, [[0.2, 0.05]])
    with pytest.raises(meas.MeasureError):
        model.lag_points(phases, [(1, 3)])


class FakeSession(RecordingSession):
    """Stands in for benchlib.NgspiceSession: records each deck; the first transient of a deck
    with KLU fails at its operating point when `klu_fails`, as ngspice reports it."""
    made = []
    klu_fails = True

    def setup(self):
        pass

    def do(self, *commands, pause=False):
        if any(c.startswith("tran") for c in commands) and ".options klu" in self.deck and FakeSession.klu_fails:
            raise model.BenchError(f"ngspice failed in {self.folder} during 'save': ['Error: Transient op failed, "
                                   "timestep too small', 'Error: The operating point could not be simulated "
                                   "successfully.']")
        if any(c.startswith("tran") for c in commands) and "bad deck" in self.deck:
            raise model.BenchError("ngspice failed: ['Error: unknown subckt']")
        return ""


class FakeCorner:
    vdd = 1.2

    def __init__(self, extra=""):
        self.extra = extra

    def deck(self, title, body):
        return f"{title}\n{self.extra}{body}\n.end\n"


def start(tmp_path, monkeypatch, corner):
    monkeypatch.setattr(model, "NgspiceSession", FakeSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    FakeSession.made = []
    ring = model.InjectedRing(corner, tmp_path, (4, 79), 8, "title")
    with ring:
        ring._start(["save v(ref)", "stop when time > 1e-9", "tran 5e-12 4e-8", "wrdata curve.txt"])
    return ring


def test_injected_ring_runs_again_without_klu_when_its_operating_point_fails(tmp_path, monkeypatch):
    FakeSession.klu_fails = True
    ring = start(tmp_path, monkeypatch, FakeCorner())
    assert len(FakeSession.made) == 2
    assert ".options klu" in FakeSession.made[0].deck and ".options klu" not in FakeSession.made[1].deck
    assert FakeSession.made[0].closed_with is model.BenchError
    assert ring.run_folder == tmp_path / "sparse" and "KLU found no operating point" in ring.solver_note
    assert benchlib.solver_notes() == [ring.solver_note]          # bench_main prints it


def test_injected_ring_keeps_klu_when_it_converges(tmp_path, monkeypatch):
    FakeSession.klu_fails = False
    ring = start(tmp_path, monkeypatch, FakeCorner())
    assert len(FakeSession.made) == 1 and ring.run_folder == tmp_path and ring.solver_note is None


def test_injected_ring_other_errors_are_not_retried(tmp_path, monkeypatch):
    FakeSession.klu_fails = False
    with pytest.raises(model.BenchError, match="unknown subckt"):
        start(tmp_path, monkeypatch, FakeCorner("* bad deck\n"))
    assert len(FakeSession.made) == 1


class LinearRing(model.InjectedRing):
    """Stands in for the injected ring in kappa_run: a ring whose phase against the reference is
    pulled by kappa times its error at each injected edge (e <- (1 - kappa) e), locked at `lock`
    UI; phase_step moves every later edge, as the reference source's alter does."""

    def __init__(self, corner, folder, code, edges_max, title, priority=None, kappa=0.6, lock=-0.1):
        self.kappa, self.lock_ui, self.edges_n = kappa, lock, edges_max
        self.shift = np.zeros(edges_max)           # the reference's shift at each phase index (UI)
        self.solver_note, self.at = None, -1

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def phase_step(self, first, step_ui):
        self.shift[first - 1:] += step_ui

    def advance(self, k):
        ring = self.lock_ui - 0.3                   # the ring's phase on a fixed time base
        phases = []
        for i in range(k):
            phases.append(ring - self.shift[i])
            ring += self.kappa * (self.shift[i] + self.lock_ui - ring)
        self.at = k
        return meas.wrap(np.array(phases))


@pytest.mark.parametrize("kappa", [0.45, 0.8])
def test_kappa_run_on_a_linear_ring(monkeypatch, tmp_path, kappa):
    monkeypatch.setattr(model, "InjectedRing", lambda *a, **k: LinearRing(*a, kappa=kappa, **k))
    got = model.kappa_run(FakeCorner(), tmp_path, (4, 79), f0=16 * 200e6)
    assert got["kappa"] == pytest.approx(kappa, rel=0.02)
    # locked once the moves are at most LOCK_TOL a period (a move of kappa e): the mean of the
    # locked phases is within LOCK_TOL / kappa of the lock
    assert got["lock_phase_ui"] == pytest.approx(-0.1, abs=model.LOCK_TOL / kappa)
    assert [name for name, _ in got["branches"]] == ["lead", "lag", "small", "small lag"]
    lag = dict(got["branches"])["small lag"]
    assert lag[0] == pytest.approx(-model.SMALL_LAG_UI, abs=0.005)      # an advance: the ring lags
    assert got["lag_points_before"] >= 0


# ---- the carries the ramp crosses, the kick table, the lock point's drift (benches/model.py) ----

FINE_STEPS = """* ramp 0 -> 105 C
ramp_lost_lock = 0
* fine_step 6 64 63 2
* fine_step 6 63 64 2
* fine_step 6 63 62 1
* fine_step 6 56 55 1
* fine_step 6 55 56 1
* fine_step 6 60 59 3
* fine_step 6 62 61 1
"""


def test_fine_steps_and_the_carries_crossed():
    steps = model.parse_fine_steps(FINE_STEPS)
    assert steps[0] == (6, 64, 63, 2) and len(steps) == 7
    carries, ranges = model.crossed_carries(steps)
    # 63/62 changes one bit: not a carry; 62/61 two, 60/59 three, 56/55 four, 64/63 seven
    assert carries == {6: [(55, 56), (59, 60), (61, 62), (63, 64)]}
    assert ranges == {6: (55, 64)}
    assert [model.bits_changed(a, b) for a, b in carries[6]] == [4, 3, 2, 7]


@pytest.mark.parametrize("text", ["ramp_lost_lock = 0\n", "* fine_step 6 64 x 2\n", "* fine_step 6 64 63\n",
                                  "* fine_step 9 64 63 2\n", "* fine_step 6 64 64 2\n", ""])
def test_fine_steps_missing_or_garbled_fail(text):
    with pytest.raises(meas.MeasureError):
        model.parse_fine_steps(text)


# kick_plan and kick_table: tests/test_model_freekick.py


def test_extra_lines_read_by_the_model_and_left_out_for_loopfit():
    lines = model.extra_lines({(7, -1): -0.15, (2, 1): 0.03}, -2.5e-4)
    assert lines == ["kick 2 up +3.000000e-02", "kick 7 down -1.500000e-01", "lock_phase_per_k -2.500000e-04"]
    text = "corner tt\n# kick 9 in a comment\n" + "\n".join(lines) + "\n"
    assert model.without_extra(text) == "corner tt\n# kick 9 in a comment\n"
    with pytest.raises(meas.MeasureError):
        model.extra_lines({}, float("nan"))


def test_lock_point_shift_known_answer():
    # the pulse path's delay alone moves the phase: p = d f (+ a fixed lock point): no drift left
    f = {0.0: 3.15e9, 105.0: 3.27e9}
    d = {0.0: 171e-12, 105.0: 178e-12}
    lam = 0.12
    p = {t: d[t] * f[t] + lam for t in f}
    per_k, _ = model.lock_point_shift({t: float(meas.wrap(v)) for t, v in p.items()}, d, f)
    assert per_k == pytest.approx(0.0, abs=1e-12)
    # a lock point 0.021 UI later in the ring's cycle at 105 C: the model's delta falls by 0.021
    p2 = {**p, 105.0: p[105.0] + 0.021}
    per_k, delta = model.lock_point_shift(p2, d, f)
    assert per_k == pytest.approx(-0.021 / 105, rel=1e-9)
    # and the other way, across the wrap
    p3 = {**p, 105.0: p[105.0] - 0.03 + 1.0}
    assert model.lock_point_shift(p3, d, f)[0] == pytest.approx(0.03 / 105, rel=1e-9)


def test_source_word():
    assert model.source_word("schematic") == "schematic"
    assert model.source_word("extracted injector and ring, schematic otherwise") == \
        "extracted_injector_and_ring,schematic_otherwise"


def test_pwl_vector_within_what_alter_takes():
    # the curve run's plan, moved at its earliest possible lock (edge LOCK_LEAST): within the limit
    edges_max = (model.LOCK_MOST + 2 * (model.DECAY_MOST + 1) + 2 * model.SMALL_AFTER
                 + len(model.WIDE_LAG_UI) * model.WIDE_AFTER + 4)
    rises = 1e-9 + model.T_REF * np.arange(edges_max)
    text = model.pwl_vector(rises[model.LOCK_LEAST:], 1.2)
    assert len(text.split()) - 2 <= model.ALTER_MOST_NUMBERS
    assert text.split()[1:3] == ["0.000000000e+00", "0"]          # low before the first listed edge
    with pytest.raises(model.BenchError, match="alter"):
        model.pwl_vector(1e-9 + model.T_REF * np.arange(200), 1.2)


def test_session_fails_on_an_alter_refused():
    assert "too many args" in benchlib.NgspiceSession.BAD


def test_describe_names_the_map_and_its_creep(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "InjectedRing", lambda *a, **k: LinearRing(*a, kappa=0.6, **k))
    kap = model.kappa_run(FakeCorner(), tmp_path, (4, 79), f0=16 * 200e6)
    assert kap["map"]["creep_ui"] == pytest.approx(0.0, abs=1e-3)       # a linear ring that does not creep
    assert kap["kappa"] == pytest.approx(0.6, rel=0.02)

    class Corner:
        temp, vdd, vddh = 27.0, 1.2, 2.5
    coeff = {"freqs_t": {0.0: 3.19e9, 27.0: 3.2e9, 105.0: 3.23e9}, "tc": {"linear_miss_ppm": 10.0},
             "f_vdd": 3.2e9, "f_vddh": 3.201e9}
    result = {"coeff": coeff, "kappa": kap, "delay": {"by_temp": {27.0: 172e-12}}, "code": (4, 79), "f0": 3.2e9}
    text = "\n".join(model.describe(Corner(), result))
    assert "one map with the ring's creep" in text and "-0.2, -0.12 UI" in text
    assert f"kappa {kap['kappa']:.4f}" in text


# ---- the frequency steps' comparison (row model_freq, run by bench loop) ---------------------------

def freq_run(errors, step_at=12):
    return {"errors": np.array(errors, float), "step_at": step_at, "drift": 0.0}


@pytest.mark.parametrize("worse", [0.3, -0.3])
def test_compare_freq_takes_the_worse_step_either_way(monkeypatch, worse):
    # transistors settle at -0.1 UI (+0.3 %) and +0.1 UI (-0.3 %); the model misses one step by
    # 0.02 UI (20 %) and the other by 0.005 UI (5 %), in both orders
    measured = {0.3: [-0.05, -0.08, -0.1, -0.1, -0.1, -0.1], -0.3: [0.05, 0.08, 0.1, 0.1, 0.1, 0.1]}
    miss = {worse: 0.02, -worse: 0.005}
    seen = []

    def fake(folder, path, code, pct, periods, creep=None):
        seen.append((pct, periods, creep))
        e = np.array(measured[pct]) + np.sign(pct) * np.array([0, miss[pct], 0, 0, 0, 0])
        return e, float(e[-1])

    monkeypatch.setattr(model, "model_freqstep", fake)
    runs = {pct: freq_run(e) for pct, e in measured.items()}
    figure, lines = model.compare_freq("f", "p", (4, 70), runs)
    assert figure == pytest.approx(20.0)
    assert sorted(p for p, _, _ in seen) == [-0.3, 0.3] and all(n == 5 and c is None for _, n, c in seen)
    assert len(lines) == 2


def test_compare_freq_passes_the_creep_left_at_each_run_s_lock_edge(monkeypatch):
    seen = {}

    def fake(folder, path, code, pct, periods, creep=None):
        seen[pct] = creep
        return np.full(periods + 1, -0.1 * np.sign(pct)), -0.1 * np.sign(pct)

    monkeypatch.setattr(model, "model_freqstep", fake)
    fit = {"first": 6, "creep_ui": 0.02, "creep_periods": 20.0}
    runs = {0.3: freq_run([-0.1] * 6, step_at=11), -0.3: freq_run([0.1] * 6, step_at=16)}
    figure, lines = model.compare_freq("f", "p", (4, 70), runs, fit)
    assert figure == pytest.approx(0.0)
    assert seen[0.3] == pytest.approx((0.02 * np.exp(-(10 - 6) / 20.0), 20.0))
    assert seen[-0.3] == pytest.approx((0.02 * np.exp(-(15 - 6) / 20.0), 20.0))


def test_compare_freq_fails_on_a_step_with_no_settled_shift(monkeypatch):
    monkeypatch.setattr(model, "model_freqstep", lambda *a, **k: (np.zeros(6), 0.0))
    with pytest.raises(meas.MeasureError):
        model.compare_freq("f", "p", (4, 70), {0.3: freq_run([0.0, 0.001, 0.0, 0.0, 0.0, 0.0])})


def test_model_freqstep_gives_the_mode_s_n_to_the_model(monkeypatch, tmp_path):
    calls = []
    text = "".join(f"freqstep {k} {-0.01 * k:.3f}\n" for k in range(5)) + "freqstep_settled_ui = -0.03\n"
    monkeypatch.setattr(model, "build_model", lambda folder: "bin")
    monkeypatch.setattr(model, "model_scenario", lambda binary, folder, path, scenario, *opts: calls.append(opts) or text)
    try:
        e, settled = model.model_freqstep(tmp_path, "p", (4, 70), 0.3, 4)
        assert "--n" not in calls[-1] and settled == pytest.approx(-0.03) and e[4] == pytest.approx(-0.04)
        model.set_mode(12)
        model.model_freqstep(tmp_path, "p", (4, 70), 0.3, 4, creep=(0.01, 20.0))
        opts = list(calls[-1])
        assert opts[opts.index("--n") + 1] == 12 and "--creep-ui" in opts
    finally:
        model.set_mode(16)
