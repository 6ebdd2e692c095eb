"""A base for the tests' stand-ins of benchlib.NgspiceSession: it keeps the deck, its solver and
how the session was closed, and adds itself to its class's `made` list (each subclass has its
own). A subclass gives do(), and setup() for fields of its own."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402


class RecordingSession:
    made = []

    def __init__(self, folder, deck_text, priority="normal"):
        self.folder, self.deck, self.priority = Path(folder), deck_text, priority
        self.solver = benchlib.solver_of(deck_text)
        self.closed_with = "open"
        type(self).made.append(self)
        self.setup()

    def setup(self):
        pass

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        return self

    def __exit__(self, kind, value, trace):
        self.closed_with = kind
        return False
