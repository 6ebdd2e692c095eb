"""scripts/watch (a command's bench runs followed on the terminal) and benchlib's progress lines."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WATCH = ROOT / "scripts" / "watch"
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402

# A fake bench run: writes its log in three parts, the second one a line cut in two, as a bench
# does while signoff runs it, with pauses so that watch sees the log grow.
FAKE = r'''
import sys, time
from pathlib import Path
log = Path(sys.argv[1]) / "spec" / "match" / "tt_sample_3" / "command.log"
log.parent.mkdir(parents=True)
with open(log, "w") as out:
    out.write("* bench match started: corner tt\n"); out.flush(); time.sleep(1.5)
    out.write("plain ngspice chatter\nresidual_pct = 0.12"); out.flush(); time.sleep(1.5)
    out.write("34\n* bench match ended: 3 s\n"); out.flush()
print("signoff says: done")
sys.exit(int(sys.argv[2]))
'''


def run_watch(tmp_path, code=0, script=FAKE):
    fake = tmp_path / "fake.py"
    fake.write_text(script)
    return subprocess.run([sys.executable, str(WATCH), str(tmp_path / "runs"), "--", sys.executable, str(fake),
                           str(tmp_path / "runs"), str(code)], capture_output=True, text=True, timeout=120)


def test_watch_prints_progress_and_figures_as_they_come(tmp_path):
    done = run_watch(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    run = [line for line in lines if line.startswith("[match/tt_sample_3]")]
    assert run[0].startswith("[match/tt_sample_3] run started")
    assert run[1:] == ["[match/tt_sample_3] * bench match started: corner tt",
                       "[match/tt_sample_3] residual_pct = 0.1234",
                       "[match/tt_sample_3] * bench match ended: 3 s"]
    assert "signoff says: done" in lines                       # the command's own output
    assert not any("chatter" in line for line in lines)
    assert lines[-1].startswith("watch: ") and "exit status 0" in lines[-1] and "1 run logs" in lines[-1]


def test_watch_passes_on_the_exit_status(tmp_path):
    done = run_watch(tmp_path, code=3)
    assert done.returncode == 3 and "exit status 3" in done.stdout


def test_watch_with_no_log_ends_when_the_command_ends(tmp_path):
    started = time.monotonic()
    done = run_watch(tmp_path, script="import sys; sys.exit(int(sys.argv[2]))\n", code=1)
    assert done.returncode == 1 and "0 run logs" in done.stdout
    assert time.monotonic() - started < 60


def test_watch_passes_over_an_earlier_runs_log(tmp_path):
    old = tmp_path / "runs" / "spec" / "loop" / "tt" / "command.log"
    old.parent.mkdir(parents=True)
    old.write_text("* an earlier run\nold_figure = 1\n")
    past = time.time() - 3600
    os.utime(old, (past, past))
    done = run_watch(tmp_path, script="import sys; sys.exit(0)\n")
    assert done.returncode == 0 and "earlier" not in done.stdout and "old_figure" not in done.stdout


def test_watch_shows_a_failure_line_and_an_unfinished_last_line(tmp_path):
    script = r'''
import sys
from pathlib import Path
log = Path(sys.argv[1]) / "spec" / "spine" / "tt" / "command.log"
log.parent.mkdir(parents=True)
log.write_text("spine: ngspice failed in /x (exit 1)\nduty_min_pct = 49.1")
sys.exit(1)
'''
    done = run_watch(tmp_path, script=script)
    assert done.returncode == 1
    assert "[spine/tt] spine: ngspice failed in /x (exit 1)" in done.stdout
    assert "[spine/tt] duty_min_pct = 49.1" in done.stdout


def test_watch_needs_a_command():
    done = subprocess.run([sys.executable, str(WATCH), "build/x"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "usage" in done.stderr


# ---- benchlib's progress lines -----------------------------------------------------------------

def test_progress_lines_are_comments_on_stderr_with_no_error_words(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchlib._queued("session", tmp_path / "rings", "normal")
    benchlib._started("session", tmp_path / "rings", "* match rings\nr1 a 0 1\n", 2.4)
    benchlib._ended("session (12 commands)", tmp_path / "rings", 0, 93.26, 101)
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert lines == ["* ngspice session waiting for a pool slot (normal): rings",
                     "* ngspice session started: rings/deck.sp (* match rings), after 2 s for a pool slot",
                     "* ngspice session (12 commands) ended: rings, exit 0, CPU 93.3 s, 101 s in its slot"]
    for word in ("error", "timestep too small", "aborted", "fatal", "interrupted"):
        assert word not in captured.err.lower()


def test_bench_main_keeps_its_stdout_and_adds_start_and_end_lines(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    benchlib.bench_main("demo", lambda: print("figure = 1.0"))
    captured = capsys.readouterr()
    out = captured.out.splitlines()
    assert out[0] == "figure = 1.0" and out[-1].startswith("* demo: ngspice CPU") and len(out) == 2
    err = captured.err.splitlines()
    assert err[0].startswith("* bench demo started: corner tt, mismatch seed 4")
    assert err[-1].startswith("* bench demo ended: ")


def test_bench_main_says_when_a_bench_ends_without_figures(capsys):
    def main():
        raise benchlib.BenchError("nothing to measure")
    with pytest.raises(SystemExit):
        benchlib.bench_main("demo", main)
    err = capsys.readouterr().err.splitlines()
    assert "demo: nothing to measure" in err and err[-1].startswith("* bench demo ended without its figures")


def test_run_ngspice_reports_the_runs_cpu_time(capsys, monkeypatch, tmp_path):
    # a stand-in ngspice that burns a known CPU time: the progress line must show about it
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexec " + sys.executable + " -c \"import time\nt=time.process_time()\n"
                    "while time.process_time() - t < 0.6: pass\nprint('done')\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("EMILC_JOBS", "1")
    monkeypatch.setattr(benchlib, "SLOT_DIR", tmp_path / "slots")
    benchlib.run_ngspice(tmp_path / "run", "* demo deck\n.end\n")
    err = capsys.readouterr().err
    ended = [line for line in err.splitlines() if "ngspice run ended" in line][0]
    cpu = float(ended.split("CPU ")[1].split(" s")[0])
    assert 0.5 <= cpu <= 1.2 and "exit 0" in ended
