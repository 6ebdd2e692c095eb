"""The free-running ring's sessions on KLU (benchlib.ring_frequencies with klu, as the tune bench
runs its bands; the lockrange bench's preset search): where an operating point fails with KLU,
the whole session runs again on the sparse solver and every figure is that run's (a stand-in
session in place of ngspice, with a ring whose frequency follows its codes)."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from standin import RecordingSession  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import lockrange  # noqa: E402
import tune  # noqa: E402


def ring_hz(band, fine):
    return 2.9e9 * 1.1 ** (band - 4) * (1 + 0.002 * (fine - 64))


class StandInSession(RecordingSession):
    """Each transient writes its wrdata file (one vector, ringd) with a sine at ring_hz of the
    codes last set by `alter vc<bit>` / `vf<bit>`; on KLU 1 % faster, so that a table mixing the
    solvers shows, and failing at its operating point in transient `klu_fails_at` (0: never)."""
    made, klu_fails_at = [], 0

    def setup(self):
        self.codes, self.trans = {}, 0

    def do(self, *commands, pause=False):
        alters, _, stop, name = self.read_commands(commands)
        self.codes.update({k: v > 0.5 for k, v in alters.items() if re.fullmatch(r"v[cf]\d", k)})
        if stop is None:
            return ""
        self.start_transient(StandInSession.klu_fails_at)
        band = sum(self.codes.get(f"vc{b}", 0) << b for b in range(3))
        fine = sum(self.codes.get(f"vf{b}", 0) << b for b in range(7))
        f = ring_hz(band, fine) * (1.01 if self.solver == "KLU" else 1.0)
        t = np.arange(0.0, stop, 2e-12)
        np.savetxt(self.folder / name, np.column_stack([t, np.sin(2 * np.pi * f * t)]), header="time ringd",
                   comments="")
        return ""


@pytest.fixture
def standin(monkeypatch):
    monkeypatch.setattr(benchlib, "NgspiceSession", StandInSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    StandInSession.made = []
    return StandInSession


def corner(tmp_path):
    return SimpleNamespace(name="tt", vdd=1.2, dir=tmp_path, deck=lambda title, body: f"{title}\n{body}\n.end\n")


@pytest.mark.parametrize("fails_at, solvers, scale", [(0, ["KLU"], 1.01), (4, ["KLU", "sparse"], 1.0)])
def test_tune_band_on_klu_and_again_on_the_sparse_solver(standin, tmp_path, fails_at, solvers, scale):
    standin.klu_fails_at = fails_at
    table = tune.measure_sampled(corner(tmp_path), 3)
    assert [s.solver for s in standin.made] == solvers
    assert sorted(table) == [(3, f) for f in tune.sampled_codes(3)]
    for (band, fine), f in table.items():
        assert f == pytest.approx(ring_hz(band, fine) * scale, rel=2e-4)
    if fails_at:
        assert standin.made[0].closed_with is benchlib.BenchError
        assert standin.made[1].folder == tmp_path / "tune" / "band3" / "sparse"
        assert len(benchlib.solver_notes()) == 1
    else:
        assert benchlib.solver_notes() == []


def test_ring_frequencies_without_klu_stays_on_the_sparse_solver(standin, tmp_path):
    # the model and loop benches' code tables
    standin.klu_fails_at = 1
    table = benchlib.ring_frequencies(corner(tmp_path), tmp_path / "band0", [(0, 0), (0, 127)])
    assert [s.solver for s in standin.made] == ["sparse"] and table[(0, 127)] == pytest.approx(ring_hz(0, 127), rel=2e-4)


def test_lockrange_search_again_on_the_sparse_solver(standin, tmp_path, monkeypatch):
    monkeypatch.setattr(lockrange, "circuit", lambda en: "* the circuit\n")
    standin.klu_fails_at = 3
    band, fine, f, bands, ended, count = lockrange.search_codes(corner(tmp_path))
    assert [s.solver for s in standin.made] == ["KLU", "sparse"]
    # the search's figures are the sparse run's: 3.2 GHz within a code, no 1 % KLU offset
    assert f == pytest.approx(ring_hz(band, fine), rel=2e-4) and abs(f / 3.2e9 - 1) < 0.002
    assert count == standin.made[1].trans and len(benchlib.solver_notes()) == 1
