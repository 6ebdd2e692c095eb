"""The match bench's solver: its one session runs on KLU, and where an operating point fails with
KLU (at any transient), the whole session runs again from its start on the sparse solver, so that
the residual comes from one solver and one mismatch sample (a stand-in session in place of
ngspice, with rings whose frequency follows the codes and the temperature)."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from standin import RecordingSession  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import match  # noqa: E402

OP_FAILED = "ngspice failed: ['Error: Transient op failed, timestep too small']"


def ring_hz(band, fine, temp, tempco):
    return 2.9e9 * 1.1 ** (band - 4) * (1 + 0.002 * (fine - 64)) * (1 + tempco * (temp - 27))


class StandInSession(RecordingSession):
    """Stands in for NgspiceSession on the match deck: each transient writes its wrdata file with
    both rings' differential outputs as sines at ring_hz of their codes and the temperature. A
    KLU deck fails at its operating point in transient `klu_fails_at` (from 1; 0: never) and, up
    to there, gives the replica a larger temperature coefficient, so that a figure that mixed the
    sessions would show it."""
    made = []
    klu_fails_at = 0

    def setup(self):
        self.codes, self.temp, self.trans = {}, 27.0, 0

    def code(self, ring, kind, bits):
        return sum(int(self.codes.get(f"v{kind}{ring}{bit}", 0) > 0.6) << bit for bit in range(bits))

    def do(self, *commands, pause=False):
        alters, temp, stop, name = self.read_commands(commands)
        self.codes.update(alters)
        self.temp = self.temp if temp is None else temp
        if stop is None:
            return ""
        self.start_transient(StandInSession.klu_fails_at)
        klu = self.solver == "KLU"
        f_m = ring_hz(self.code("m", "c", 3), self.code("m", "f", 7), self.temp, 3.0e-4)
        f_r = ring_hz(self.code("r", "c", 3), self.code("r", "f", 7), self.temp, 6.0e-4 if klu else 3.3e-4)
        t = np.arange(0.0, stop, 2e-12)
        rows = np.column_stack([t, np.sin(2 * np.pi * f_m * t), np.sin(2 * np.pi * f_r * t)])
        np.savetxt(self.folder / name, rows, header="time dm dr", comments="")
        return ""


def run(monkeypatch, tmp_path, capsys, fails_at):
    monkeypatch.setattr(benchlib, "NgspiceSession", StandInSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    corner = SimpleNamespace(name="tt", views="schematic", temp=27.0, vdd=1.2, dir=tmp_path, deck=lambda title, body: f"{title}\n{body}\n.end\n")
    monkeypatch.setattr(match, "Corner", lambda: corner)
    StandInSession.made, StandInSession.klu_fails_at = [], fails_at
    match.main()
    out = capsys.readouterr().out
    return out, float(re.search(r"^residual_pct = (\S+)$", out, re.M).group(1))


def test_match_runs_on_klu(monkeypatch, tmp_path, capsys):
    out, residual = run(monkeypatch, tmp_path, capsys, 0)
    assert [s.solver for s in StandInSession.made] == ["KLU"]
    assert "(KLU solver)" in out and benchlib.solver_notes() == []
    assert residual > 1.5    # the stand-in's KLU replica: 3e-4 / K more than the main ring's, 78 K from the trim


def test_match_reruns_the_whole_session_on_the_sparse_solver(monkeypatch, tmp_path, capsys):
    # the operating point fails at the 105 C transients: every transient runs again, without KLU
    out, residual = run(monkeypatch, tmp_path, capsys, 8)
    first, second = StandInSession.made
    assert first.solver == "KLU" and first.closed_with is benchlib.BenchError and first.trans == 8
    assert second.solver == "sparse" and second.folder == tmp_path / "rings" / "sparse" and second.trans >= 8
    assert out.count("band search of the replica") == 1 and "(sparse solver)" in out
    # the residual is the sparse session's alone: 0.3e-4 / K between the rings' tempcos (the KLU
    # session's 0 C point alone would give 0.8 %)
    assert 0.1 < residual < 0.35, residual
    assert len(benchlib.solver_notes()) == 1 and str(tmp_path / "rings") in benchlib.solver_notes()[0]
