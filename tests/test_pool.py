"""The shared ngspice pool of benches/benchlib.py: the queue's order, and which waiter gets a slot
that comes free (one slot, so every run waits for the one before it)."""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402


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
    monkeypatch.setenv("EMILC_JOBS", "1")
    queue = tmp_path / "queue"
    queue.mkdir()
    # a ticket ahead of everyone from a process that no longer runs (pid 2**22 + 1 is above the
    # default pid range)
    (queue / f"0-{0:020d}-{2 ** 22 + 1}-1").write_text("")
    done = threading.Event()

    def run():
        with benchlib.ngspice_slot("normal"):
            done.set()

    thread = threading.Thread(target=run)
    thread.start()
    thread.join(10)
    assert done.is_set()
    assert not list(queue.iterdir())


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
