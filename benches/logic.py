"""Bench logic: the controller's self-checking bench closed around the loop model, and the Icarus
reset test. No ngspice and no corner: the RTL has none.

1. Builds the loop model and its logic bench from source in the run folder (model/model.mk,
   Verilator and g++), so that no other bench's build is shared.
2. Runs the logic bench (model/src/logic_bench.cpp) on the committed model parameters of the
   three corners, tests/cases/model_params_{tt,slow,fast}.txt: cold start at N = 12..16, the
   temperature ramp, supply steps, a loss of lock, register read-back, two targets outside every
   band. Its failed checks are printed as `* FAIL` comment lines.
3. Runs the reset test through the logic's own script (tests/rtl/run_reset_test.sh, the one
   `make reset-test` runs), in the run folder.
Prints failures, calfail_raised, reset_unknown_outputs (figures from the model and from Icarus),
then the CPU time of all three as a comment. Any step that cannot run exits non-zero with no
figure.
"""

import os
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


def run(command, log, cwd=ROOT):
    """Runs a command, its output into log; returns the output. Raises BenchError on a non-zero exit."""
    done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise BenchError(f"{' '.join(map(str, command))} exited {done.returncode} (log {log}):\n{tail}")
    return done.stdout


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
    reset = run(["bash", "tests/rtl/run_reset_test.sh", str(folder / "reset")], folder / "reset_test.log")
    unknown = logic_meas.count_figure(reset, "reset_unknown_outputs", "reset test")

    for line in bench.splitlines():
        if line.startswith("* "):
            print(line)
    print(f"* logic bench: {fig['cases']} cases, {fig['checks']} checks, on the parameter files "
          + ", ".join(p.name for p in PARAMS) + " (figures from the model around the Verilated RTL)")
    print("* reset test: Icarus, tests/rtl/reset_tb.sv")
    print(f"failures = {fig['failures']}")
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
