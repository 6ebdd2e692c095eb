"""The shared ngspice pool of benches/benchlib.py: the queue's order, and which waiter gets a slot
that comes free (one slot, so every run waits for the one before it)."""

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import benchlib  # noqa: E402
import emilc_meas as meas  # noqa: E402


def test_queue_order_class_first_then_arrival():
    names = ["2-00000000000000000005-1-1", "0-00000000000000000009-1-2", "1-00000000000000000001-1-3",
             "2-00000000000000000002-1-4"]
    assert benchlib.queue_order(names) == [names[1], names[2], names[3], names[0]]
    assert benchlib.queue_order(list(reversed(names))) == [names[1], names[2], names[3], names[0]]


def test_queue_order_garbled_name_fails():
    with pytest.raises(ValueError):
        benchlib.queue_order(["2-00000000000000000005-1-1", "slot3"])


def test_unknown_priority_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path)
    with pytest.raises(benchlib.BenchError):
        with benchlib.ngspice_slot("urgent"):
            pass


def run_waiters(tmp_path, monkeypatch, priorities):
    """One slot: a holder takes it, then waiters of the given priorities queue in that order; the
    holder lets go. Returns the order in which the waiters got the slot."""
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path)
    monkeypatch.setenv("EMILC_JOBS", "1")
    got, lock = [], threading.Lock()
    release = threading.Event()

    def holder():
        with benchlib.ngspice_slot("normal"):
            release.wait(10)

    def waiter(label, priority):
        with benchlib.ngspice_slot(priority):
            with lock:
                got.append(label)
            time.sleep(0.05)

    first = threading.Thread(target=holder)
    first.start()
    time.sleep(0.3)
    threads = []
    for i, priority in enumerate(priorities):
        threads.append(threading.Thread(target=waiter, args=(f"{priority}{i}", priority)))
        threads[-1].start()
        time.sleep(0.05)          # distinct arrival times
    time.sleep(0.6)
    release.set()
    for thread in [first, *threads]:
        thread.join(30)
    assert not any(thread.is_alive() for thread in [first, *threads])
    return got


def test_pool_first_come_first_served_within_a_class(tmp_path, monkeypatch):
    assert run_waiters(tmp_path, monkeypatch, ["normal", "normal", "normal"]) == ["normal0", "normal1", "normal2"]


def test_pool_critical_then_long_then_normal(tmp_path, monkeypatch):
    got = run_waiters(tmp_path, monkeypatch, ["normal", "long", "critical", "normal"])
    assert got == ["critical2", "long1", "normal0", "normal3"]


def test_dead_waiters_ticket_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path)
    monkeypatch.setattr(benchlib, "GUARD_S", 1000.0)
    monkeypatch.setenv("EMILC_JOBS", "1")
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    # a ticket ahead of everyone that nobody holds a lock on: its waiter is gone
    (waiting / f"0-{0:020d}-{2 ** 22 + 1}-1").write_text("")
    (waiting / f"2-{1:020d}-{2 ** 22 + 1}-2").write_text("")
    (waiting / "stray.txt").write_text("")          # not a ticket: passed over, left alone
    done = threading.Event()

    def run():
        with benchlib.ngspice_slot("normal"):
            done.set()

    thread = threading.Thread(target=run)
    thread.start()
    thread.join(10)
    assert done.is_set()
    assert [p.name for p in waiting.iterdir()] == ["stray.txt"]


def pool(tmp_path, monkeypatch, jobs):
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path)
    monkeypatch.setattr(benchlib, "GUARD_S", 1000.0)   # every wake-up below comes from a lock
    monkeypatch.setenv("EMILC_JOBS", str(jobs))


class Run:
    """A thread that takes `count` slots of the given priority, records when, and holds them until
    let go."""

    def __init__(self, priority, count=1):
        self.priority, self.count = priority, count
        self.got, self.release = threading.Event(), threading.Event()
        self.thread = threading.Thread(target=self._run, args=(priority,), daemon=True)
        self.thread.start()

    def _run(self, priority):
        with benchlib.ngspice_slot(priority, self.count) if self.count != 1 else benchlib.ngspice_slot(priority):
            self.got.set()
            self.release.wait(30)

    def end(self):
        self.release.set()
        self.thread.join(10)
        assert not self.thread.is_alive()


def held_slots(tmp_path, jobs):
    return [i for i in range(jobs) if benchlib._locked(tmp_path / f"slot{i}")]


def test_no_slot_stands_idle_while_a_waiter_could_run(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 3)
    with benchlib.critical_chain():                      # one live chain keeps slot 2 for critical runs
        a, b = Run("normal"), Run("normal")
        assert a.got.wait(2) and b.got.wait(2)
        waiter = Run("normal")                           # may use slots 0 and 1 only: waits
        time.sleep(0.3)
        assert not waiter.got.is_set()
        crit = Run("critical")                           # arrives later, takes the kept slot at once
        assert crit.got.wait(1)
        assert sorted(held_slots(tmp_path, 3)) == [0, 1, 2]
        a.end()                                          # slot 0 comes free: the normal waiter takes it
        assert waiter.got.wait(1)
        for run in (b, waiter, crit):
            run.end()


def test_several_slots_are_taken_in_one_step_and_none_is_held_while_waiting(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 3)
    a, b = Run("normal"), Run("normal")
    assert a.got.wait(2) and b.got.wait(2)
    flow = Run("long", count=2)                       # one slot free, two needed: waits holding none
    time.sleep(0.3)
    assert not flow.got.is_set()
    assert len(held_slots(tmp_path, 3)) == 2
    later = Run("normal")                             # the free slot is kept for the flow
    time.sleep(0.3)
    assert not later.got.is_set()
    a.end()
    assert flow.got.wait(1)
    assert sorted(held_slots(tmp_path, 3)) == [0, 1, 2]
    assert not later.got.is_set()
    flow.end()
    assert later.got.wait(1)
    for run in (b, later):
        run.end()


def test_more_slots_than_the_pool_fails(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 2)
    for count in (0, 3, 1.5, True):
        with pytest.raises(benchlib.BenchError, match="slots of the pool"):
            with benchlib.ngspice_slot("long", count):
                pass


def test_a_free_high_slot_is_taken_while_the_chain_is_in_a_slot(tmp_path, monkeypatch):
    """Reservation counts free slots, not indices: a live chain whose run is in a slot keeps none,
    and a free last slot goes to a waiting run of another class."""
    pool(tmp_path, monkeypatch, 2)
    with benchlib.critical_chain():
        first = Run("critical")                       # runs take the highest free slot: 1, then 0
        assert first.got.wait(2)
        second = Run("critical")
        assert second.got.wait(2)
        waiter = Run("normal")
        time.sleep(0.3)
        assert not waiter.got.is_set()
        first.end()                                   # slot 1 comes free; the chain is still in slot 0
        assert waiter.got.wait(1)
        assert benchlib._holder(tmp_path / "slot0") == (os.getpid(), 0)
        assert benchlib._holder(tmp_path / "slot1") == (os.getpid(), 2)
        second.end()                                  # now the chain holds no slot: one stays free for it
        late = Run("normal")
        time.sleep(0.3)
        assert not late.got.is_set()
        crit = Run("critical")
        assert crit.got.wait(1)
        for run in (waiter, crit):
            run.end()
        assert late.got.wait(1)                       # the chain is in no slot, but two are free
        late.end()
    assert benchlib._holder(tmp_path / "slot0") is None                    # a slot let go names no holder


NARROW = ("import sys; sys.path.insert(0, sys.argv[1]); import benchlib; from pathlib import Path; "
          "benchlib.SLOT_DIR = Path(sys.argv[2]); benchlib.GUARD_S = 1000.0\n"
          "with benchlib.ngspice_slot('normal'):\n    print('held', flush=True); sys.stdin.read()\n")


def test_a_narrow_head_of_the_queue_does_not_stall_the_others(tmp_path, monkeypatch):
    """A waiter whose EMILC_JOBS lets it use slot 0 only, first in the queue: a later waiter takes a
    free slot that the first may not use, and the first takes slot 0 when it comes free."""
    pool(tmp_path, monkeypatch, 3)
    top = Run("normal")                               # taken in turn, the highest first: slots 2, 1, 0
    assert top.got.wait(2)
    middle = Run("normal")
    assert middle.got.wait(2)
    bottom = Run("normal")
    assert bottom.got.wait(2)
    narrow = subprocess.Popen([sys.executable, "-c", NARROW, str(Path(benchlib.__file__).parent), str(tmp_path)],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True,
                              env={**os.environ, "EMILC_JOBS": "1"})
    try:
        deadline = time.time() + 5
        while not [p for p in (tmp_path / "waiting").iterdir() if str(narrow.pid) in p.name]:
            assert time.time() < deadline, "the narrow waiter queued no ticket"
            time.sleep(0.02)
        wide = Run("normal")
        time.sleep(0.3)
        assert not wide.got.is_set()
        top.end()                                     # slot 2: the narrow waiter may not use it
        assert wide.got.wait(1)
        bottom.end()                                  # slot 0: the narrow waiter's
        assert narrow.stdout.readline().strip() == "held"
        narrow.stdin.close()
        assert narrow.wait(5) == 0
        for run in (middle, wide):
            run.end()
    finally:
        if narrow.poll() is None:
            narrow.kill()


def test_a_chain_that_ends_gives_its_kept_slot_to_a_waiter(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 2)
    chain_end = threading.Event()

    def chain():
        with benchlib.critical_chain():
            chain_end.wait(30)

    thread = threading.Thread(target=chain, daemon=True)
    thread.start()
    time.sleep(0.2)
    a = Run("normal")
    assert a.got.wait(2)
    waiter = Run("long")                                # slot 1 is kept for the chain
    time.sleep(0.3)
    assert not waiter.got.is_set()
    chain_end.set()
    assert waiter.got.wait(1)
    for run in (a, waiter):
        run.end()
    thread.join(5)


def test_lower_class_waits_while_a_higher_one_waits(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 2)
    a, b = Run("normal"), Run("normal")
    assert a.got.wait(2) and b.got.wait(2)
    low = Run("normal")
    time.sleep(0.1)
    high = Run("long")
    time.sleep(0.1)
    a.end()
    assert high.got.wait(1)
    time.sleep(0.2)
    assert not low.got.is_set()
    b.end()
    assert low.got.wait(1)
    for run in (high, low):
        run.end()


def test_crashed_holders_slot_is_freed(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 1)
    # another process takes the one slot, says so, and is killed while it holds it
    code = ("import sys, time; sys.path.insert(0, sys.argv[1]); import benchlib; "
            "from pathlib import Path; benchlib.SLOT_DIR = Path(sys.argv[2]); "
            "cm = benchlib.ngspice_slot('critical'); cm.__enter__(); print('held', flush=True); time.sleep(60)")
    holder = subprocess.Popen([sys.executable, "-c", code, str(Path(benchlib.__file__).parent), str(tmp_path)],
                              stdout=subprocess.PIPE, text=True, env={**os.environ, "EMILC_JOBS": "1"})
    try:
        assert holder.stdout.readline().strip() == "held"
        waiter = Run("normal")
        time.sleep(0.3)
        assert not waiter.got.is_set()
        holder.send_signal(signal.SIGKILL)
        holder.wait(5)
        assert waiter.got.wait(1)
        waiter.end()
    finally:
        if holder.poll() is None:
            holder.kill()


def test_slot_taken_by_plain_flock_is_respected_and_freed(tmp_path, monkeypatch):
    """scripts/devsim holds a slot file with flock(1): the pool waits for it and takes it at once
    when it is let go."""
    pool(tmp_path, monkeypatch, 1)
    (tmp_path / "slot0").touch()
    outside = subprocess.Popen(["flock", str(tmp_path / "slot0"), "-c", "echo held; sleep 0.8"],
                               stdout=subprocess.PIPE, text=True)
    assert outside.stdout.readline().strip() == "held"
    waiter = Run("normal")
    time.sleep(0.3)
    assert not waiter.got.is_set()
    outside.wait(5)
    assert waiter.got.wait(1)
    waiter.end()


def test_waiting_costs_no_cpu(tmp_path, monkeypatch):
    pool(tmp_path, monkeypatch, 1)
    holder = Run("normal")
    assert holder.got.wait(2)
    waiters = [Run(p) for p in ["normal", "long", "critical"] * 10]
    time.sleep(0.5)
    start = time.process_time()
    time.sleep(2.0)
    used = time.process_time() - start
    assert used < 0.05, f"{used:.3f} s of CPU in 2 s of waiting"
    holder.end()
    order = []
    while waiters:                       # one slot: each run that gets it lets it go in turn
        deadline = time.time() + 5
        while not any(run.got.is_set() for run in waiters):
            assert time.time() < deadline, "no waiter took the slot"
            time.sleep(0.01)
        (run,) = [run for run in waiters if run.got.is_set()]
        order.append(run.priority)
        waiters.remove(run)
        run.end()
    assert order == ["critical"] * 10 + ["long"] * 10 + ["normal"] * 10


# ---- benchlib.FreeRing: the shortened transients and their fallback ----------------------------

class FakeSpice:
    """Stands in for an NgspiceSession: each `tran STEP STOP` writes a sine at the frequency that
    the altered fine bits give (GHz = 1 + fine / 10), sampled at the step, into the wrdata file."""

    def __init__(self, folder, corner_vdd):
        self.folder, self.vdd, self.stops = Path(folder), corner_vdd, []

    def do(self, *commands, pause=False):
        import numpy as np
        fine = 0
        for command in commands:
            words = command.split()
            if words[0] == "alter" and words[1].startswith("vf"):
                fine |= (1 if float(words[-1]) > self.vdd / 2 else 0) << int(words[1][2:])
            if words[0] == "tran":
                step, stop = float(words[1]), float(words[2])
            if words[0] == "wrdata":
                name = words[1]
        self.stops.append(stop)
        f = 1e9 * (1 + fine / 10)
        t = np.arange(0, stop + step / 2, step)
        v = np.sin(2 * np.pi * f * t + 0.3)
        (self.folder / name).write_text("time ringd\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n")
        return ""


class FakeCorner:
    vdd = 1.2


def test_free_ring_short_transient_for_a_known_floor(tmp_path):
    spice = FakeSpice(tmp_path, FakeCorner.vdd)
    ring = benchlib.FreeRing(FakeCorner(), spice)
    f = ring.measure(0, 20, benchlib.ring_window(2.5e9))    # 3 GHz, known to be at least 2.5 GHz
    assert f == pytest.approx(3e9, rel=1e-4)
    assert len(spice.stops) == 1
    assert spice.stops[0] == pytest.approx(benchlib.RING_SETTLE + 5.5 / 2.5e9, abs=benchlib.RING_STEP)
    assert spice.stops[0] < benchlib.RING_STOP


def test_free_ring_runs_again_at_full_length_when_the_floor_was_wrong(tmp_path):
    spice = FakeSpice(tmp_path, FakeCorner.vdd)
    ring = benchlib.FreeRing(FakeCorner(), spice)
    # 1.5 GHz, said to be at least 4 GHz: the short run (2.6 ns) holds too few cycles after 1.2 ns
    f = ring.measure(0, 5, benchlib.ring_window(4e9))
    assert f == pytest.approx(1.5e9, rel=1e-4)
    assert len(spice.stops) == 2
    assert spice.stops[1] == pytest.approx(benchlib.RING_STOP, abs=benchlib.RING_STEP)


def test_free_ring_too_slow_even_at_full_length_fails(tmp_path):
    spice = FakeSpice(tmp_path, FakeCorner.vdd)
    ring = benchlib.FreeRing(FakeCorner(), spice)
    with pytest.raises(benchlib.meas.MeasureError):
        ring.measure(0, 0, None, stop=4.0e-9)  # 1 GHz: 2 cycles after 1.2 ns of 4 ns


def test_free_ring_first_code_sizes_the_window_and_is_read_over_it(tmp_path):
    spice = FakeSpice(tmp_path, FakeCorner.vdd)
    ring = benchlib.FreeRing(FakeCorner(), spice)
    f, window = ring.first(0, 10)                   # 2 GHz
    assert f == pytest.approx(2e9, rel=1e-4)
    assert spice.stops == [pytest.approx(benchlib.RING_STOP, abs=benchlib.RING_STEP)]
    assert window == pytest.approx(benchlib.RING_SETTLE + 5.5 / 2e9, abs=benchlib.RING_STEP)


def test_ring_window_needs_a_frequency():
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(benchlib.meas.MeasureError):
            benchlib.ring_window(bad)
    # a slower floor gives a longer window, never past the stop
    assert benchlib.ring_window(2e9) > benchlib.ring_window(3e9)
    assert benchlib.ring_window(1e8) == pytest.approx(benchlib.RING_STOP, abs=benchlib.RING_STEP)


# ---- a run's hang guard: it counts only the run's own time in its slot -------------------------
# The runs below use tests/cases/fake_ngspice/ngspice on PATH in place of ngspice (no simulation).

FAKE_NGSPICE = Path(__file__).resolve().parent / "cases" / "fake_ngspice"
GUARD_MIN = 0.02                        # 1.2 s in the slot


def fake_pool(tmp_path, monkeypatch, guard_min=GUARD_MIN):
    pool(tmp_path / "slots", monkeypatch, 1)
    (tmp_path / "slots").mkdir()
    monkeypatch.setenv("PATH", f"{FAKE_NGSPICE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("EMILC_RUN_GUARD_MIN", str(guard_min))


def hold_the_slot(seconds):
    """A thread that holds the pool's one slot for `seconds`; returns once it holds it."""
    held = threading.Event()

    def run():
        with benchlib.ngspice_slot("critical"):
            held.set()
            time.sleep(seconds)

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    assert held.wait(5)
    return thread


def test_run_that_waits_longer_than_its_guard_passes(tmp_path, monkeypatch):
    fake_pool(tmp_path, monkeypatch)
    holder = hold_the_slot(2.5)                     # twice the guard, before the run gets a slot
    began = time.monotonic()
    text = benchlib.run_ngspice(tmp_path / "run", "title\n* fake: sleep 0.6\n.end\n")
    assert time.monotonic() - began > 2.4           # it did wait for the slot, longer than its guard
    assert "batch run" in text
    holder.join(5)


def test_session_that_waits_longer_than_its_guard_passes(tmp_path, monkeypatch):
    fake_pool(tmp_path, monkeypatch)
    holder = hold_the_slot(2.5)
    began = time.monotonic()
    with benchlib.NgspiceSession(tmp_path / "session", "title\n.end\n") as spice:
        assert time.monotonic() - began > 2.4
        spice.do("nap 0.6")
        assert "answer" in spice.do("echo answer")
    holder.join(5)


def test_hung_run_is_stopped_by_its_guard(tmp_path, monkeypatch):
    fake_pool(tmp_path, monkeypatch)
    began = time.monotonic()
    with pytest.raises(benchlib.BenchError, match="hang guard after 0.02 minutes in its pool slot"):
        benchlib.run_ngspice(tmp_path / "run", "title\n* fake: hang\n.end\n")
    assert 1.1 < time.monotonic() - began < 10
    assert not benchlib._locked(tmp_path / "slots" / "slot0")     # its slot is free again


def test_hung_session_is_stopped_by_its_guard(tmp_path, monkeypatch):
    fake_pool(tmp_path, monkeypatch)
    began = time.monotonic()
    with pytest.raises(benchlib.BenchError, match="hang guard after 0.02 minutes.*during 'hang'"):
        with benchlib.NgspiceSession(tmp_path / "session", "title\n.end\n") as spice:
            spice.do("hang")
    assert 1.1 < time.monotonic() - began < 15
    assert not benchlib._locked(tmp_path / "slots" / "slot0")


def test_guard_counts_the_slot_time_of_the_run_not_of_the_bench(tmp_path, monkeypatch):
    """Runs that follow each other in a slot, each under its guard, add up to more than one guard."""
    fake_pool(tmp_path, monkeypatch)
    began = time.monotonic()
    for k in range(3):
        benchlib.run_ngspice(tmp_path / f"run{k}", "title\n* fake: sleep 0.6\n.end\n")
    assert time.monotonic() - began > 1.5


def test_quick_run_is_not_stopped(tmp_path, monkeypatch):
    fake_pool(tmp_path, monkeypatch, guard_min=1)
    assert "batch run" in benchlib.run_ngspice(tmp_path / "run", "title\n.end\n")


@pytest.mark.parametrize("value", ["", "ninety", "0", "-5", "nan", "inf"])
def test_guard_needs_a_positive_number_of_minutes(tmp_path, monkeypatch, value):
    fake_pool(tmp_path, monkeypatch)
    monkeypatch.setenv("EMILC_RUN_GUARD_MIN", value)
    with pytest.raises(benchlib.BenchError, match="EMILC_RUN_GUARD_MIN"):
        benchlib.run_ngspice(tmp_path / "run", "title\n.end\n")
    with pytest.raises(benchlib.BenchError, match="EMILC_RUN_GUARD_MIN"):
        with benchlib.NgspiceSession(tmp_path / "session", "title\n.end\n"):
            pass


def test_guard_default_without_the_variable(monkeypatch):
    monkeypatch.delenv("EMILC_RUN_GUARD_MIN", raising=False)
    assert benchlib.run_guard_minutes() == benchlib.RUN_GUARD_MIN == 90.0


def test_run_keeps_a_printed_value_whole_when_stderr_writes_inside_it(tmp_path, monkeypatch):
    # ngspice's notes on stderr came inside a printed value's line when both streams shared run.log
    fake_pool(tmp_path, monkeypatch)
    text = benchlib.run_ngspice(tmp_path / "run", "title\n* fake: split\n.end\n")
    values = meas.figures_from_log(text, ["kd1", "vd1"])
    assert values["kd1"] == pytest.approx(1.5e-07, rel=1e-9)     # not 1.50, nor missing
    assert values["vd1"] == pytest.approx(-2.5e-02, rel=1e-9)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "Note: Starting dynamic gmin stepping" in log          # the log keeps the note, after the values
    assert log.index("kd1 = 1.50e-07") < log.index("Note:")
    assert not (tmp_path / "run" / "run.err").exists()
