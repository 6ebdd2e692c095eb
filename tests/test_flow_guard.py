"""The flow bench's hang guard (flow/run.py): it counts the flow's own time in its pool slots,
never its wait for them, and stops a hung step with every process it started."""

import contextlib
import importlib.util
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_quick_step_passes_its_guard(tmp_path):
    text = flow_run.run(["bash", "-c", "echo routed"], tmp_path / "a.log", dict(os.environ), tmp_path,
                        flow_run.Guard(1))
    assert text.strip() == "routed"


def test_failing_step_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="exited 3"):
        flow_run.run(["bash", "-c", "exit 3"], tmp_path / "a.log", dict(os.environ), tmp_path, flow_run.Guard(1))


def test_hung_step_and_its_children_are_stopped(tmp_path):
    pid_file = tmp_path / "child.pid"
    began = time.monotonic()
    with pytest.raises(flow_run.FlowError, match="hang guard after 0.02 minutes in its pool slots"):
        # a make-like parent whose child (the hung tool) never ends
        flow_run.run(["bash", "-c", f"sleep 600 & echo $! > {pid_file}; wait"], tmp_path / "a.log",
                     dict(os.environ), tmp_path, flow_run.Guard(0.02))
    assert 1.1 < time.monotonic() - began < 10
    child = int(pid_file.read_text())
    time.sleep(0.2)
    assert not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().split()[2]


def test_wait_for_the_slots_is_not_counted(monkeypatch, tmp_path):
    """Slots that come free only after twice the guard: the flow's own 0.6 s step still passes."""
    @contextlib.contextmanager
    def slow_slot(priority, count=1):
        assert priority == "long" and count == 2          # both slots in one step
        time.sleep(2.6)
        yield

    monkeypatch.setattr(flow_run, "ngspice_slot", slow_slot)
    step = lambda guard: flow_run.run(["sleep", "0.6"], tmp_path / "a.log", dict(os.environ), tmp_path, guard)
    waited, _ = flow_run.in_slots(2, step, minutes=0.02)
    assert waited > 2.5


def test_hung_step_after_a_long_wait_is_stopped(monkeypatch, tmp_path):
    @contextlib.contextmanager
    def slow_slot(priority, count=1):
        time.sleep(1.5)
        yield

    monkeypatch.setattr(flow_run, "ngspice_slot", slow_slot)
    step = lambda guard: flow_run.run(["sleep", "600"], tmp_path / "a.log", dict(os.environ), tmp_path, guard)
    began = time.monotonic()
    with pytest.raises(flow_run.FlowError, match="hang guard"):
        flow_run.in_slots(1, step, minutes=0.02)
    assert 2.6 < time.monotonic() - began < 12


def test_flow_holds_no_slot_while_it_waits_for_its_second(monkeypatch, tmp_path):
    """On the pool itself (benches/benchlib.py, a pool folder of its own, two slots): with one slot
    held by a run, the flow waits holding none (taken one after the other, the first stood held and
    idle for 595 to 786 s in the CI run of 590ff5f, 2026-12-22), and takes both once both are free."""
    import threading
    import benchlib
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setattr(benchlib, "GUARD_S", 1000.0)
    monkeypatch.setenv("EMILC_JOBS", "2")
    release, held = threading.Event(), threading.Event()

    def run():
        with benchlib.ngspice_slot("normal"):
            held.set()
            release.wait(30)

    other = threading.Thread(target=run, daemon=True)
    other.start()
    assert held.wait(5)
    seen = {}

    def body(guard):
        seen["slots"] = [benchlib._locked(tmp_path / "slots" / f"slot{i}") for i in range(2)]
        return "done"

    flow = threading.Thread(target=lambda: seen.setdefault("result", flow_run.in_slots(2, body, minutes=1)),
                            daemon=True)
    flow.start()
    time.sleep(0.5)
    locked = [benchlib._locked(tmp_path / "slots" / f"slot{i}") for i in range(2)]
    assert locked.count(True) == 1, f"slots held while the flow waits: {locked}"
    assert "slots" not in seen
    release.set()
    flow.join(10)
    assert seen["slots"] == [True, True] and seen["result"][1] == "done"
