"""benchlib's KLU helpers: KLU added to a deck, and the sparse solver's rerun where KLU finds no
operating point (a stand-in session and a stand-in batch run in place of ngspice)."""

import sys
from pathlib import Path

import pytest

from standin import RecordingSession  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402

OP_FAILED = ("ngspice failed in x during 'tran': ['Error: Transient op failed, timestep too small', "
             "'Error: The operating point could not be simulated successfully.']")


@pytest.fixture(autouse=True)
def no_notes(monkeypatch):
    monkeypatch.setattr(benchlib, "_solver_notes", [])


def test_with_klu_puts_the_option_before_the_end():
    deck = "title\n.include h\nr1 a 0 1\n.end\n"
    assert benchlib.with_klu(deck) == "title\n.include h\nr1 a 0 1\n.options klu\n.end\n"


@pytest.mark.parametrize("deck", ["title\nr1 a 0 1\n", "", "title\n.control\nnoise v(a) i1 dec 10 1 1e9\n.endc\n.end\n",
                                  "title\n.noise v(a) i1 dec 10 1 1e9\n.end\n"])
def test_with_klu_refuses_a_deck_without_end_or_with_noise(deck):
    with pytest.raises(benchlib.BenchError):
        benchlib.with_klu(deck)


@pytest.mark.parametrize("text, failed", [(OP_FAILED, True), ("['Error: Transient op failed']", True),
                                          ("['doAnalyses: TRAN:  Timestep too small']", False),
                                          ("['Error: unknown subckt ring']", False), ("", False)])
def test_operating_point_failed_reads_the_error(text, failed):
    assert benchlib.operating_point_failed(benchlib.BenchError(text)) is failed


class StandInSession(RecordingSession):
    """Stands in for NgspiceSession: every deck it was given, in order; a deck with KLU fails at
    its operating point in the transient numbered `klu_fails_at` (counted from 1, 0: never)."""
    made = []
    klu_fails_at = 1

    def setup(self):
        self.trans = 0

    def do(self, *commands, pause=False):
        if any(c.startswith("tran") for c in commands):
            self.trans += 1
            if ".options klu" in self.deck and self.trans == StandInSession.klu_fails_at:
                raise benchlib.BenchError(OP_FAILED)
            if "bad" in self.deck:
                raise benchlib.BenchError("ngspice failed: ['Error: unknown subckt ring']")
        return "klu" if ".options klu" in self.deck else "sparse"


def session(monkeypatch, tmp_path, fails_at, deck="title\nr1 a 0 1\n.end\n"):
    monkeypatch.setattr(benchlib, "NgspiceSession", StandInSession)
    StandInSession.made, StandInSession.klu_fails_at = [], fails_at

    def body(spice):
        # three transients; what each returned, kept to itself until the end
        return [spice.do("alter v1 dc = 1", "tran 5p 1n") for _ in range(3)]
    return benchlib.klu_session(tmp_path, deck, body)


def test_klu_session_keeps_klu_when_it_converges(monkeypatch, tmp_path):
    assert session(monkeypatch, tmp_path, 0) == ["klu"] * 3
    assert len(StandInSession.made) == 1 and benchlib.solver_notes() == []


def test_klu_session_reruns_the_whole_session_without_klu(monkeypatch, tmp_path):
    # the third transient's operating point fails: no KLU result is kept, all three run again
    assert session(monkeypatch, tmp_path, 3) == ["sparse"] * 3
    first, second = StandInSession.made
    assert ".options klu" in first.deck and ".options klu" not in second.deck
    assert first.closed_with is benchlib.BenchError and second.closed_with is None
    assert second.folder == tmp_path / "sparse" and second.trans == 3
    notes = benchlib.solver_notes()
    assert len(notes) == 1 and "KLU found no operating point" in notes[0] and str(tmp_path) in notes[0]


def test_klu_session_does_not_retry_other_failures(monkeypatch, tmp_path):
    with pytest.raises(benchlib.BenchError, match="unknown subckt"):
        session(monkeypatch, tmp_path, 0, deck="title\n* bad\n.end\n")
    assert len(StandInSession.made) == 1 and benchlib.solver_notes() == []


def test_run_ngspice_klu_reruns_without_klu_and_notes_it(monkeypatch, tmp_path):
    decks = []

    def run(folder, deck_text, priority="normal"):
        decks.append(deck_text)
        (folder / "run.log").write_text("log\n")
        if ".options klu" in deck_text:
            raise benchlib.BenchError(OP_FAILED)
        return "sparse log"
    monkeypatch.setattr(benchlib, "run_ngspice", run)
    assert benchlib.run_ngspice_klu(tmp_path, "title\nr1 a 0 1\n.end\n") == "sparse log"
    assert [".options klu" in d for d in decks] == [True, False]
    assert (tmp_path / "run_klu.log").is_file() and len(benchlib.solver_notes()) == 1


def test_run_ngspice_klu_other_failures_raise(monkeypatch, tmp_path):
    def run(folder, deck_text, priority="normal"):
        raise benchlib.BenchError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small']")
    monkeypatch.setattr(benchlib, "run_ngspice", run)
    with pytest.raises(benchlib.BenchError, match="Timestep"):
        benchlib.run_ngspice_klu(tmp_path, "title\nr1 a 0 1\n.end\n")
    assert benchlib.solver_notes() == []


def test_bench_main_prints_each_sparse_rerun(monkeypatch, capsys):
    def main():
        benchlib.note_sparse_rerun("/x/rings", "/x/rings/run.log")
        print("figure = 1.0")
    benchlib.bench_main("demo", main)
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "figure = 1.0"
    assert out[1].startswith("* demo: KLU found no operating point in /x/rings") and out[2].startswith("* demo: ngspice CPU")


def test_the_note_quotes_no_ngspice_error_words():
    # signoff's scan of a bench's output takes these for a failed run
    note = benchlib.note_sparse_rerun("/x/rings", "/x/rings/run.log").lower()
    assert "/x/rings/run.log" in note
    for word in ("error", "timestep too small", "aborted", "fatal", "interrupted"):
        assert word not in note
