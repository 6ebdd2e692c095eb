"""A base for the tests' stand-ins of benchlib.NgspiceSession: it keeps the deck, its solver and
how the session was closed, and adds itself to its class's `made` list (each subclass has its
own). A subclass gives do(), and setup() for fields of its own."""

import re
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

    def read_commands(self, commands):
        """What a batch of session commands sets: ({source: value} of `alter NAME dc = V`, the
        `option temp=T` or None, the transient's stop time or None, the wrdata file or None)."""
        alters, temp, stop, name = {}, None, None, None
        for command in commands:
            if m := re.fullmatch(r"alter (\w+) dc = (\S+)", command):
                alters[m.group(1)] = float(m.group(2))
            elif m := re.fullmatch(r"option temp=(\S+)", command):
                temp = float(m.group(1))
            elif m := re.fullmatch(r"tran \S+ (\S+)", command):
                stop = float(m.group(1))
            elif m := re.fullmatch(r"wrdata (\S+)( .*)?", command):
                name = m.group(1)
        return alters, temp, stop, name

    def start_transient(self, klu_fails_at):
        """Counts a transient (self.trans, from 1); on a KLU deck, transient number klu_fails_at
        fails at its operating point as ngspice reports it (0: never)."""
        self.trans = getattr(self, "trans", 0) + 1
        if self.solver == "KLU" and self.trans == klu_fails_at:
            raise benchlib.BenchError("ngspice failed: ['Error: Transient op failed, timestep too small', "
                                      "'Error: The operating point could not be simulated successfully.']")
