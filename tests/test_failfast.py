"""A bench ends at its first failed run (benches/benchlib.py BenchPool): an error that escapes a side
job ends the bench at once, its ngspice runs stopped, exit 1 and no figure; an error that a job
catches itself keeps its meaning. The benches are tests/cases/failfast_bench.py on the stand-in
tests/cases/fake_ngspice/ngspice (no simulation)."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import benchlib  # noqa: E402

BENCH = HERE / "cases" / "failfast_bench.py"
FAKE_NGSPICE = HERE / "cases" / "fake_ngspice"


def run_bench(tmp_path, mode):
    folder = tmp_path / "run"
    folder.mkdir()
    env = {**os.environ, "PATH": f"{FAKE_NGSPICE}{os.pathsep}{os.environ['PATH']}",
           "EMILC_SLOT_DIR": str(tmp_path / "slots"), "EMILC_JOBS": "2", "EMILC_RUN_GUARD_MIN": "10",
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}
    began = time.monotonic()
    done = subprocess.run([sys.executable, str(BENCH), mode, str(folder)], env=env, capture_output=True,
                          text=True, timeout=120)
    return done, time.monotonic() - began, folder


def gone(pid):
    stat = Path(f"/proc/{pid}/stat")
    try:
        return stat.read_text().rsplit(")", 1)[1].split()[0] == "Z"
    except FileNotFoundError:
        return True


def assert_ended_at_once(done, seconds, folder, tmp_path, message):
    assert done.returncode == 1, done.stderr
    assert seconds < 15, f"the bench took {seconds:.1f} s to end"
    assert f"failfast: {message}" in done.stderr.splitlines()
    assert "ended without its figures" in done.stderr
    assert "figure" not in done.stdout
    pids = [int(p) for p in (folder / "pids.txt").read_text().split()]
    assert pids
    time.sleep(0.3)
    assert all(gone(pid) for pid in pids), "a run of the failed bench still runs"
    assert not any(benchlib._locked(tmp_path / "slots" / f"slot{i}") for i in range(2))


def test_a_side_jobs_failure_ends_the_bench_while_the_main_thread_waits_on_a_long_run(tmp_path):
    done, seconds, folder = run_bench(tmp_path, "side")
    assert_ended_at_once(done, seconds, folder, tmp_path, "side run failed")


def test_a_main_thread_failure_stops_the_side_jobs_runs(tmp_path):
    done, seconds, folder = run_bench(tmp_path, "main")
    assert_ended_at_once(done, seconds, folder, tmp_path, "main run failed")


def test_an_error_caught_inside_a_job_keeps_its_meaning(tmp_path):
    done, seconds, folder = run_bench(tmp_path, "caught")
    assert done.returncode == 0, done.stderr
    assert "figure = 1" in done.stdout.splitlines()
    assert "KLU found no operating point" in done.stdout          # the sparse rerun's note
    assert (folder / "checked" / "sparse" / "run.log").is_file()


def test_outside_a_bench_a_jobs_error_comes_at_its_result():
    def fail():
        raise benchlib.BenchError("side run failed")
    with benchlib.BenchPool(2) as pool:
        job = pool.submit(fail)
        other = pool.submit(lambda: 7)
    with pytest.raises(benchlib.BenchError, match="side run failed"):
        job.result()
    assert other.result() == 7
    with pytest.raises(benchlib.BenchError, match="side run failed"):
        benchlib.run_many([1, 2], lambda item: fail() if item == 2 else item)


CHATTER = """
import sys, threading, time
sys.path.insert(0, sys.argv[1])
import benchlib
stop = threading.Event()
def chatter():
    while not stop.is_set():
        benchlib.progress("ngspice run ended: long, exit -9, CPU 0.0 s, 0 s in its slot")
threads = [threading.Thread(target=chatter) for _ in range(3)]
for thread in threads:
    thread.start()
benchlib._state["began"] = time.monotonic()
for _ in range(2000):
    benchlib._say_failed("failfast", benchlib.BenchError("side run failed"))
stop.set()
for thread in threads:
    thread.join()
"""


def test_the_error_line_stays_whole_while_other_threads_write_progress_lines():
    """_say_failed's text is one write to stderr (a pipe, as under signoff): a progress line of
    another thread never lands inside it."""
    done = subprocess.run([sys.executable, "-c", CHATTER, str(HERE.parent / "benches")], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    lines = done.stderr.splitlines()
    assert lines.count("failfast: side run failed") == 2000
    assert all(line.startswith("* ") or line == "failfast: side run failed" for line in lines)
