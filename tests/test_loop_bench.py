"""The loop bench's start delay (benches/loop.py start_delay): a known ring and settled phase give a
known start error; too little or garbled input fails."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from benchlib import meas  # noqa: E402


def ring_wave(period, phase_s, t_end=loop.T_PAUSE, step=1e-12):
    """op - on of a free-running ring: rising zero crossings at phase_s + k period."""
    t = np.arange(0.0, t_end, step)
    return t, np.sin(2 * math.pi * (t - phase_s) / period)


@pytest.mark.parametrize("period_share,phase_s,lock_phase", [(1.0, 37e-12, 0.498), (1.002, 201e-12, -0.31),
                                                             (0.998, 5e-12, 0.05)])
def test_start_delay_gives_the_target_start_error(period_share, phase_s, lock_phase):
    period = loop.T_RING * period_share
    t, v = ring_wave(period, phase_s)
    delay, free, settled = loop.start_delay(t, v, lock_phase)
    assert 0 <= delay < loop.T_RING
    # the first injected edge's crossing with that delay, against the ring's own edges
    first = loop.T_FIRST + loop.T_REF + delay + loop.model.EDGE / 2
    before = phase_s + math.floor((first - phase_s) / period) * period
    phase = float(meas.wrap((before - first) / loop.T_RING))
    assert float(meas.wrap(phase - settled)) == pytest.approx(loop.TARGET_START_UI, abs=0.01)
    assert settled == pytest.approx(lock_phase)


def test_start_delay_wraps_the_settled_phase():
    t, v = ring_wave(loop.T_RING, 37e-12)
    assert loop.start_delay(t, v, 0.7)[2] == pytest.approx(-0.3)
    assert loop.start_delay(t, v, 0.7)[0] == pytest.approx(loop.start_delay(t, v, -0.3)[0])


def test_start_delay_moves_with_the_settled_phase():
    t, v = ring_wave(loop.T_RING, 37e-12)
    d1 = loop.start_delay(t, v, 0.2)[0]
    d2 = loop.start_delay(t, v, 0.3)[0]
    # a settled phase 0.1 UI later asks for a reference 0.1 UI earlier
    assert float(meas.wrap((d2 - d1) / loop.T_RING)) == pytest.approx(-0.1, abs=0.002)
    d3 = loop.start_delay(t, v, 0.1)[0]
    assert float(meas.wrap((d3 - d1) / loop.T_RING)) == pytest.approx(0.1, abs=0.002)


def test_start_delay_fails_without_a_ring():
    t = np.arange(0.0, loop.T_PAUSE, 1e-12)
    with pytest.raises(meas.MeasureError):
        loop.start_delay(t, np.ones_like(t), 0.2)                  # no edge
    t2, v2 = ring_wave(loop.T_RING * 3, 10e-12)
    with pytest.raises(meas.MeasureError):
        loop.start_delay(t2, v2, 0.2)                               # too few edges, too slow
    t3, v3 = ring_wave(loop.T_RING / 3, 10e-12)
    with pytest.raises(meas.MeasureError):
        loop.start_delay(t3, v3, 0.2)                               # far too fast
    t4, v4 = ring_wave(loop.T_RING, 37e-12)
    with pytest.raises(meas.MeasureError):
        loop.start_delay(t4, v4, float("nan"))                      # no settled phase


def test_reference_edges_step():
    rises = loop.reference_edges(100e-12, 60e-9, step_at=2)
    assert rises[0] == loop.T_KICK and rises[1] == pytest.approx(loop.T_FIRST + 100e-12)
    injected = [r for r in rises if r > loop.T_EN]
    gaps = np.diff(injected)
    assert gaps[0] == pytest.approx(loop.T_REF) and gaps[1] == pytest.approx(loop.T_REF + loop.model.STEP_UI * loop.T_RING)
    assert gaps[2] == pytest.approx(loop.T_REF)


def test_spur_split_lines_print_the_split_or_say_it_is_not_measured(tmp_path, capsys):
    """The bench's spur split: on a synthetic whole run of the split's own tests, its figures and a
    spur_split.txt; with a vector missing, NOT MEASURED and no figure (never a value)."""
    import types
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import test_spur_split as synth
    data, refs = synth.whole_run()
    corner = types.SimpleNamespace(name="tt", views="synthetic", vdd=synth.VDD, dir=tmp_path)
    figures = dict(loop.spur_split_lines(data, refs, corner, -40.0))
    assert set(figures) >= {"spur_ring_dbc", "spur_tap_dbc", "spur_detune_dbc", "spur_path_dbc"}
    assert (tmp_path / "spur_split.txt").read_text().startswith("spur split at tt")
    lost = {k: v for k, v in data.items() if k != "div2d"}
    assert loop.spur_split_lines(lost, refs, corner, -40.0) == []
    assert "spur split NOT MEASURED at tt" in capsys.readouterr().out


class _Corner:
    def __init__(self, folder):
        self.dir = folder


def test_whole_loop_reruns_with_the_replica_at_reset_codes_only_where_the_operating_point_fails(
        tmp_path, monkeypatch, capsys):
    calls = []

    def failing_then_good(corner, band, fine, settled, replica, folder):
        calls.append((replica, folder))
        if len(calls) == 1:
            raise loop.BenchError("ngspice failed in x: ['Error: The operating point could not be simulated "
                                  "successfully.']")
        return "data", "peaks", "start"

    monkeypatch.setattr(loop, "whole_run", failing_then_good)
    assert loop.whole_loop(_Corner(tmp_path), 2, 56, 0.1) == ("data", "peaks", "start")
    assert calls == [((2, 56), tmp_path / "whole"), ((4, 64), tmp_path / "whole" / "replica_reset")]
    note = capsys.readouterr().out
    assert "reset codes (band 4 fine 64)" in note and "error" not in note.lower()

    calls.clear()
    monkeypatch.setattr(loop, "whole_run", lambda *a: calls.append(a[4]) or ("d", "p", "s"))
    assert loop.whole_loop(_Corner(tmp_path), 2, 56, 0.1) == ("d", "p", "s")
    assert calls == [(2, 56)]                  # converged at the main's codes: one run, no rerun

    def other_failure(*args):
        raise loop.BenchError("ngspice in x ran past its guard")

    monkeypatch.setattr(loop, "whole_run", other_failure)
    with pytest.raises(loop.BenchError):
        loop.whole_loop(_Corner(tmp_path), 2, 56, 0.1)


# ---- the code table's ends, the parameter file, the frequency steps (row model_freq) -------------

def test_table_ends_asks_fine_0_and_127_of_every_band_once(tmp_path, monkeypatch):
    asked = []

    def frequencies(corner, folder, codes, **kw):
        asked.append((Path(folder).name, tuple(codes), kw.get("klu")))
        return {(b, f): 2.0e9 + 0.3e9 * b + 4e6 * f for b, f in codes}

    monkeypatch.setattr(loop.model, "ring_frequencies", frequencies)
    table = loop.table_ends(None, tmp_path)
    assert sorted(asked) == [(f"band{b}", ((b, 0), (b, 127)), True) for b in range(loop.BANDS)]
    assert sorted(table) == sorted((b, f) for b in range(loop.BANDS) for f in (0, 127))
    assert table[(3, 127)] == pytest.approx(2.0e9 + 0.9e9 + 4e6 * 127)


def fake_corner(folder):
    import types
    return types.SimpleNamespace(name="tt", views="extracted ring and injector, schematic otherwise", temp=27.0,
                                 vdd=1.2, vddh=2.5, dir=folder)


def fake_kap():
    points = [(-0.4, -0.3), (-0.2, -0.15), (-0.05, -0.04), (0.05, 0.04), (0.2, 0.15), (0.4, 0.3)]
    return {"kappa": 0.75, "curve": {"points": points}}


def done(value):
    from concurrent.futures import Future
    job = Future()
    job.set_result(value)
    return job


def ends(f_of):
    return {(b, f): f_of(b, f) for b in range(loop.BANDS) for f in (0, 127)}


def test_block_side_file_holds_the_ends_and_the_preset_code_the_model_reads(tmp_path):
    import loopfit
    table = ends(lambda b, f: 2.6e9 + 0.1e9 * b + 4e6 * f)     # band 4: 3.0 .. 3.508 GHz
    result = loop.block_side(fake_corner(tmp_path), (4, 70), 60e-12, done(table), fake_kap(), 3.2e9)
    text = result["path"].read_text()
    _, got = loopfit.read_params(text, loop.BANDS, loop.FINES - 1)
    assert got[(4, 70)] == pytest.approx(3.2e9)
    assert len(got) == 2 * loop.BANDS + 1
    assert "step and freqstep scenarios" in text and "NOT MEASURED" in text


def test_block_side_refuses_a_preset_code_off_its_band(tmp_path):
    table = ends(lambda b, f: 2.6e9 + 0.1e9 * b + 4e6 * f)     # band 4: 3.0 .. 3.508 GHz
    # a preset frequency above its band's fine 127 (a code of another band, or a garbled one) fails
    with pytest.raises(meas.MeasureError):
        loop.block_side(fake_corner(tmp_path), (4, 70), 60e-12, done(table), fake_kap(), 4.0e9)
    with pytest.raises(meas.MeasureError):
        loop.block_side(fake_corner(tmp_path), (4, 70), 60e-12, done(table), fake_kap(), float("nan"))


def test_freq_steps_run_in_the_signoff_mode_alone():
    plain = {"n": 16, "temp_c": None, "codes": None, "lock_periods": None}
    assert loop.freq_steps_wanted(plain)
    for key, value in (("n", 12), ("temp_c", 0.0), ("codes", (4, 64)), ("lock_periods", 12)):
        assert not loop.freq_steps_wanted(dict(plain, **{key: value}))


def freq_runs(f0, points):
    import realign
    runs = {}
    for pct in (0.3, -0.3):
        e = realign.freqstep_standin(points, f0, loop.F_REF, loop.N, pct, 14)
        runs[pct] = {"errors": e, "drift": 0.0, "step_at": 10, "pct": pct}
    return runs


def test_freq_comparison_prints_the_figure_or_says_why_not(tmp_path, monkeypatch, capsys):
    corner, kap = fake_corner(tmp_path), fake_kap()
    kap["map"] = {"fit": "the curve run's"}
    runs = freq_runs(3.2064e9, kap["curve"]["points"])
    seen = []

    def compare(folder, path, code, steps, fit):
        seen.append((path, code, sorted(steps), fit))
        return 4.25, ["frequency step +0.3 %: model line"]

    monkeypatch.setattr(loop.model, "compare_freq", compare)
    assert loop.freq_comparison(corner, {"path": tmp_path / "p.txt"}, (4, 70), 3.2064e9, kap, runs) == 4.25
    assert seen == [(tmp_path / "p.txt", (4, 70), [-0.3, 0.3], {"fit": "the curve run's"})]
    out = capsys.readouterr().out
    assert "* frequency step +0.3 %: model line" in out and "0.0 % of the settled shift" in out

    def broken(*args):
        raise meas.MeasureError("the model gave no freqstep_settled_ui")

    monkeypatch.setattr(loop.model, "compare_freq", broken)
    assert loop.freq_comparison(corner, {"path": tmp_path / "p.txt"}, (4, 70), 3.2064e9, kap, runs) is None
    assert "model_freq_error_pct NOT MEASURED at tt: the model gave no" in capsys.readouterr().out
    assert loop.freq_comparison(corner, {"path": tmp_path / "p.txt"}, (4, 70), 3.2064e9, kap, None) is None
    assert "model_freq_error_pct NOT RUN at tt" in capsys.readouterr().out


def test_the_model_s_step_and_freqstep_read_only_the_held_code_of_the_table(tmp_path):
    """What table_ends rests on: the C++ model's step and freqstep scenarios, the rings held at a
    code of the table, give the same response when every other code of the table moves (each band
    apart from the held code scaled, rising still), and another response when the held code moves."""
    import re
    import subprocess
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["make", "-s", "-f", "model/model.mk", "build/model/emilc_model"], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    binary = root / "build" / "model" / "emilc_model"
    text = (root / "tests" / "cases" / "model_params_tt.txt").read_text()
    held = ("6", "80")

    def moved(factor_other, factor_held):
        def line(row):
            m = re.match(r"code (\d) (\d+) (\S+)\s*$", row)
            if not m:
                return row
            if (m[1], m[2]) == held:
                return f"code {m[1]} {m[2]} {float(m[3]) * factor_held:.6e}"
            side = 1 if (m[1], int(m[2])) > (held[0], int(held[1])) else -1
            return f"code {m[1]} {m[2]} {float(m[3]) * factor_other ** side:.6e}"
        return "\n".join(line(row) for row in text.splitlines()) + "\n"

    def responses(params):
        path = tmp_path / f"p{len(list(tmp_path.iterdir()))}.txt"
        path.write_text(params)
        out = []
        for scenario, extra in (("step", ["--step-ui", "0.1"]), ("freqstep", ["--fref-step-pct", "0.3"])):
            run = subprocess.run([str(binary), "--params", str(path), "--scenario", scenario, "--band", held[0],
                                  "--fine", held[1], "--periods", "6", *extra], capture_output=True, text=True)
            assert run.returncode == 0, run.stdout + run.stderr
            rows = [row for row in run.stdout.splitlines() if row.startswith(f"{scenario} ")]
            assert len(rows) == 7
            out.append(rows)
        return out

    plain = responses(text)
    assert responses(moved(1.03, 1.0)) == plain
    assert responses(moved(1.0, 1.0005)) != plain
