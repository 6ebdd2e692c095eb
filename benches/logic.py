"""Bench logic: the controller's self-checking bench closed around the loop model, and the Icarus
reset test. No ngspice and no corner: the RTL has none.

1. Builds the loop model and its logic bench from source in the run folder (model/model.mk,
   Verilator and g++), so that no other bench's build is shared.
2. Runs the logic bench (model/src/logic_bench.cpp) on the committed model parameters of the
   three corners, tests/cases/model_params_{tt,slow,fast}.txt: cold start at N = 12..16, the
   temperature ramp, supply steps, a loss of lock, register read-back, two targets outside every
   band, a ring that never locks 0.15 % off the target, a ring beating just outside its lock
   range, a replica that stops after lock, a dead replica fine step at calibration
   (dead_fine_step), a replica code that stops moving its count after lock (stuck_after_lock), a
   replica that stops just before a window's end (stop_near_window_end), a fine code driven to
   its end (code_end) and losses of lock that repeat (repeated_lol). Its failed checks are
   printed as `* FAIL` comment lines.
3. Runs the reset test through the logic's own script (tests/rtl/run_reset_test.sh, the one
   `make reset-test` runs), in the run folder. The script exits 1 when it ran and found unknown
   outputs, output bits off their reset values or flops holding an unknown bit (every flop of
   the design by name; it still prints its figure), 2 or more when it
   could not run.
Prints failures (the logic bench's failed checks, plus one for each output bit that the reset
test found off its reset value and one for each flop of the design that it found holding an
unknown bit, each listed as a `* FAIL reset test` line), calfail_raised,
reset_unknown_outputs (figures from the model and from Icarus), then the CPU time of all three as
a comment. Any step that cannot run exits non-zero with no figure.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import logic_meas  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

PARAMS = [ROOT / "tests" / "cases" / f"model_params_{corner}.txt" for corner in ("tt", "slow", "fast")]


class BenchError(Exception):
    """A step of the bench could not run."""


def run(command, log, cwd=ROOT, ok=(0,)):
    """Runs a command, its output into log; returns the output. Raises BenchError on an exit status
    not in ok."""
    done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode not in ok:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise BenchError(f"{' '.join(map(str, command))} exited {done.returncode} (log {log}):\n{tail}")
    return done.stdout


def reset_comment_count(text, name):
    """N of the reset test's one comment line `* NAME = N`; MeasureError when it is missing,
    repeated or not a count."""
    found = [line for line in text.splitlines() if line.startswith(f"* {name}")]
    if len(found) != 1:
        raise MeasureError(f"reset test: {len(found)} {name} lines, expected 1")
    match = re.fullmatch(rf"\* {name} = ([0-9]+)", found[0])
    if not match:
        raise MeasureError(f"reset test: garbled line {found[0]!r}")
    return int(match.group(1))


def reset_wrong_values(text):
    """M of the reset test's line `* reset_wrong_values = M` (output bits off their reset values
    while rst_n is low)."""
    return reset_comment_count(text, "reset_wrong_values")


def reset_unknown_flops(text):
    """K of the reset test's line `* reset_unknown_flops = K` (flops of the design holding an
    unknown bit at any check), and the names of its `* unknown flop: NAME` lines; MeasureError
    when their number is not K."""
    count = reset_comment_count(text, "reset_unknown_flops")
    names = [line[len("* unknown flop: "):] for line in text.splitlines() if line.startswith("* unknown flop: ")]
    if len(names) != count:
        raise MeasureError(f"reset test: {count} unknown flops counted, {len(names)} named")
    return count, names


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in PARAMS:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    build = folder / "model-build"
    run(["make", "-s", "-f", "model/model.mk", f"B={build}", f"{build}/logic_bench"], folder / "build.log")
    bench = run([str(build / "logic_bench")] + [str(p) for p in PARAMS], folder / "logic_bench.log")
    fig = logic_meas.logic_figures(bench)
    # the reset test's output is taken from stdout alone (its messages go to stderr)
    done = subprocess.run(["bash", "tests/rtl/run_reset_test.sh", str(folder / "reset")], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise BenchError(f"reset test exited {done.returncode} (log {folder / 'reset_test.log'})")
    reset = done.stdout
    unknown = logic_meas.count_figure(reset, "reset_unknown_outputs", "reset test")
    wrong = reset_wrong_values(reset)
    flops, flop_names = reset_unknown_flops(reset)
    if done.returncode == 1 and unknown == 0 and wrong == 0 and flops == 0:
        raise BenchError("reset test exited 1 with no unknown output, wrong reset value or unknown flop")
    if done.returncode == 0 and (unknown or wrong or flops):
        raise BenchError("reset test exited 0 with unknown outputs, wrong reset values or unknown flops")

    for line in bench.splitlines():
        if line.startswith("* "):
            print(line)
    if wrong:
        print(f"* FAIL reset test: {wrong} output bits off their reset values while rst_n is low")
    for name in flop_names:
        print(f"* FAIL reset test: flop {name} held an unknown bit (in reset or running)")
    print(f"* logic bench: {fig['cases']} cases, {fig['checks']} checks, on the parameter files "
          + ", ".join(p.name for p in PARAMS) + " (figures from the model around the Verilated RTL)")
    print("* reset test: Icarus, tests/rtl/reset_tb.sv")
    print(f"failures = {fig['failures'] + wrong + flops}")
    print(f"calfail_raised = {fig['calfail_raised']}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* logic: CPU {(used.ru_utime + used.ru_stime) / 60:.2f} minutes (model build, logic bench, reset test)")
