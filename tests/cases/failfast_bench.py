"""A bench for tests/test_failfast.py, run by bench_main as signoff runs a bench, with the stand-in
tests/cases/fake_ngspice/ngspice on PATH (no simulation). python3 failfast_bench.py MODE FOLDER:
  side    the main thread waits on a run that never ends by itself, while a side job (BenchPool)
          fails: the bench must end at once, with the main thread's run stopped
  main    a side job waits on a run that never ends by itself, while the main thread fails
  caught  a side job's KLU session fails at its operating point, which klu_session catches and
          answers with the sparse solver's session: the bench prints its figure and ends with 0
The pids of the runs that must be stopped go to FOLDER/pids.txt once they run."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import benchlib  # noqa: E402

MODE, FOLDER = sys.argv[1], Path(sys.argv[2])
HANG = "failfast: a run that never ends by itself\n* fake: hang\n.end\n"


def running(count):
    """Waits until `count` ngspice runs of this bench run; writes their pids."""
    while True:
        with benchlib._live_guard:
            live = list(benchlib._live)
        if len(live) >= count:
            (FOLDER / "pids.txt").write_text(" ".join(str(p.pid) for p in live))
            return
        time.sleep(0.05)


def fail_later():
    running(1)
    raise benchlib.BenchError("side run failed")


def checked(spice):
    spice.do("opcheck")
    return 1.0


def main():
    with benchlib.BenchPool(2) as side:
        if MODE == "side":
            job = side.submit(fail_later)
            benchlib.run_ngspice(FOLDER / "long", HANG, priority="critical")
            job.result()
        elif MODE == "main":
            job = side.submit(benchlib.run_ngspice, FOLDER / "long", HANG)
            running(1)
            raise benchlib.BenchError("main run failed")
        elif MODE == "caught":
            job = side.submit(benchlib.klu_session, FOLDER / "checked", "failfast: an operating point\n.end\n", checked)
            figure = job.result()
            print(f"figure = {figure:g}")
        else:
            raise benchlib.BenchError(f"no mode {MODE!r}")


if __name__ == "__main__":
    benchlib.bench_main("failfast", main)
