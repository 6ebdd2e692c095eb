#!/usr/bin/env python3
"""The README's "CI time" table: each bench's ngspice runs, their CPU and its longest chain, and the
wall times of the spec check, the fault phase and the whole run, from one sign-off run's folders.

    python3 scripts/ci_cost.py [--runs build/signoff] [--ci-log LOG] [FOLDER ...]
    python3 scripts/ci_cost.py --ci-log LOG --console-only

FOLDER defaults to RUNS/emilc, RUNS/emilc_ring and RUNS/injector (the folders that `signoff run`
writes for signoff/emilc.toml and the drawn blocks' configurations, signoff/ring.toml and
signoff/injector.toml). What is read, and where it comes from:
- each bench run (one bench at one corner point) is a folder spec/BENCH/POINT/ that signoff makes,
  with command.log (the bench's output, as written) and command.log.cmd (its command line, written
  by signoff just before it starts the command);
- runs and CPU: the progress lines of benches/benchlib.py in command.log, "* ngspice run ended:
  FOLDER, exit N, CPU S s, W s in its slot" and "* ngspice session (K commands) ended: ...": the
  count of runs and sessions that ended and the sum of their CPU (the child's user and system time).
  The flow bench runs no ngspice and prints its own line "* flow: ... wall W s in all, CPU M minutes
  (...)" (flow/run.py): its row counts the flow runs and their CPU (OpenROAD's threads). The logic
  bench runs no ngspice and prints "* logic: CPU M minutes (...)" (Verilator, Icarus, the model).
- the longest chain: signoff records no bench run's time in report.json; its files do. A bench
  run's wall time is from command.log.cmd's modification time (its start) to command.log's (its last
  line, the bench's end). Where the bench prints its own wall time (benchlib's "* bench NAME
  ended: W s, ..." or "... ended without its figures after W s", the flow's "wall W s in all"), the
  file times must hold at least that (a folder copied without its times fails the script).
- the spec check and the fault phase: report.json's checks.spec.seconds and checks.faults.seconds
  (signoff's own wall time of each check); the spec check's row names the configuration whose
  spec check took longest (the configurations run side by side under `make signoff`).
- the fault runs: each planted fault runs in faults/NAME/ (patch.log, build.log, then run.log, the
  output of a nested `signoff run --only =CHECK` whose folder is faults/NAME/run/, with its own
  spec/BENCH/POINT/command.log). A fault run's wall time is from the first *.cmd file there (its
  patch's command line) to the last log's modification time; the copy of the project that signoff
  makes before the patch is not recorded anywhere and is not in it. The fault phase's runs and CPU
  are those of the nested runs' command logs.
- the whole run: from the earliest .signoff (the marker that `signoff run` opens at its start) to
  the latest report.json (written at its end) among the folders; with --ci-log, the CI's own
  "== ci: N s of wall time" line of the console output of `bash .ci/run` instead.
With --ci-log LOG --console-only the table comes from the console log alone: signoff prints each
check's status line with its seconds ("OPEN  spec  56 of 56 items passed, 4323 s") under the
Makefile's "== signoff run CONFIG" lines, and .ci/run its wall time; the bench rows are not in it.

Fails (exit 1, a message on stderr, no table) on a missing folder, report.json or command log, a
progress line that it can't parse (a CPU of nan with an exit code of 0 or more included; a run stopped by
a signal, exit below 0 and CPU nan, counts as started and not ended), a spec bench with no ended ngspice run
(the flow and logic benches: no line of their own CPU), a bench of the table with no run folder,
file times that can't be the run's, or a console log without the lines it needs.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG_FOLDERS = ("emilc", "emilc_ring", "injector")

# the README's rows: (label, benches summed in the row)
ROWS = [
    ("loop", ("loop",)),
    ("model", ("model",)),
    ("match", ("match",)),
    ("jitter", ("jitter",)),
    ("spine", ("spine",)),
    ("lockrange", ("lockrange",)),
    ("tune", ("tune",)),
    ("dacmm", ("dacmm",)),
    ("flow (OpenROAD on two pool slots; its CPU)", ("flow",)),
    ("logic (Verilator, Icarus; no ngspice)", ("logic",)),
    ("ringx, injx (the drawn blocks' configurations)", ("ringx", "injx")),
]
OWN_CPU = ("flow", "logic")        # benches that run no ngspice and print their own CPU

NUM = r"\d+(?:\.\d+)?"
WAITING = re.compile(r"\* ngspice (?:run|session) waiting for a pool slot \((?:critical|long|normal)\): \S.*")
STARTED = re.compile(rf"\* ngspice (?:run|session) started: \S.*/deck\.sp \(.*\), after {NUM} s for a pool slot")
ENDED = re.compile(rf"\* ngspice (?:run|session \(\d+ commands?\)) ended: (\S.*), exit (-?\d+), CPU ({NUM}|nan) s, "
                   rf"({NUM}) s in its slot")
BENCH_STARTED = re.compile(r"\* bench (\w+) started: corner \S+, mismatch seed \S+, folder \S.*")
BENCH_ENDED = re.compile(rf"\* bench (\w+) ended: ({NUM}) s, ngspice CPU ({NUM}) minutes")
BENCH_FAILED = re.compile(rf"\* bench (\w+) ended without its figures after ({NUM}) s \(the line above says why\)")
FLOW = re.compile(rf"\* flow: \d+ pool slots and NUM_CORES = \d+; waited {NUM} s for the slots, flow {NUM} s, "
                  rf"wall ({NUM}) s in all, CPU ({NUM}) minutes \(work folder .*\)")
LOGIC = re.compile(rf"\* logic: CPU ({NUM}) minutes \(.*\)")
# console: signoff's status line of a check (cli.py's _print), the Makefile's and .ci/run's lines
CHECK_LINE = re.compile(r"(PASS|FAIL|OPEN|ERROR)\s+(\w+)\s+\d+ of \d+ items passed, (\d+) s")
SIGNOFF_RUN = re.compile(r"== signoff run (\S+)")
SIGNOFF_HEAD = re.compile(r"signoff [\d.]+: (\S+) \(")
CI_WALL = re.compile(r"== ci: (\d+) s of wall time")
# a bench's own wall time may exceed its files' by no more than this (the file times are whole
# seconds on some file systems, and the bench's figure is rounded to a second)
SLACK_S = 2.0


class CostError(Exception):
    """The folders or the log can't give the table."""


class Run:
    """One bench run (a bench at one corner point): its ngspice runs ended, their CPU, its wall time."""

    def __init__(self, bench, point, runs, cpu_s, own_cpu_min, started, wall_s, log):
        self.bench, self.point, self.runs, self.cpu_s = bench, point, runs, cpu_s
        self.own_cpu_min, self.started, self.wall_s, self.log = own_cpu_min, started, wall_s, log


def read_log(bench, path):
    """(ngspice runs ended, their CPU in s, runs started, the bench's own CPU in minutes or None, the
    bench's own wall time in s or None) from a command.log. A progress line that does not read fails."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path}: {error}") from None
    runs, cpu_s, started, own_cpu, own_wall = 0, 0.0, 0, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        where = f"{path}:{number}"
        if line.startswith(("* ngspice run ", "* ngspice session ")):
            if WAITING.fullmatch(line):
                continue
            if STARTED.fullmatch(line):
                started += 1
                continue
            match = ENDED.fullmatch(line)
            if not match:
                raise CostError(f"{where}: a progress line that does not read: {line!r}")
            if match[3] == "nan":
                # a run stopped by a signal (a bench that ended at its first failed run stops the rest:
                # benchlib's BenchPool) has no CPU figure: it counts as started and not ended
                if int(match[2]) >= 0:
                    raise CostError(f"{where}: a run that exited {match[2]} with no CPU figure: {line!r}")
                continue
            runs += 1
            cpu_s += float(match[3])
        elif line.startswith("* bench "):
            if BENCH_STARTED.fullmatch(line):
                continue
            match = BENCH_ENDED.fullmatch(line) or BENCH_FAILED.fullmatch(line)
            if not match:
                raise CostError(f"{where}: a progress line that does not read: {line!r}")
            if match[1] != bench:
                raise CostError(f"{where}: the line names bench {match[1]}, in a folder of bench {bench}")
            own_wall = float(match[2])
        elif line.startswith("* flow: ") and "pool slots" in line:
            match = FLOW.fullmatch(line)
            if not match:
                raise CostError(f"{where}: the flow's time line does not read: {line!r}")
            own_wall, own_cpu = float(match[1]), float(match[2])
        elif line.startswith("* logic: CPU"):
            match = LOGIC.fullmatch(line)
            if not match:
                raise CostError(f"{where}: the logic bench's CPU line does not read: {line!r}")
            own_cpu = float(match[1])
    return runs, cpu_s, started, own_cpu, own_wall


def read_runs(folder, strict=True):
    """Every bench run under FOLDER/spec/ (a signoff run's folder), as Run objects. strict: a bench
    with no ended ngspice run (flow, logic: no CPU line of their own) fails."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise CostError(f"there is no {spec}: the run made no bench run")
    found = []
    for bench_dir in sorted(path for path in spec.iterdir() if path.is_dir()):
        bench = bench_dir.name
        points = sorted(path for path in bench_dir.iterdir() if path.is_dir())
        if not points:
            raise CostError(f"{bench_dir}: no run folder of a corner")
        for point_dir in points:
            log, cmd = point_dir / "command.log", point_dir / "command.log.cmd"
            for path in (log, cmd):
                if not path.is_file():
                    raise CostError(f"there is no {path}")
            runs, cpu_s, started, own_cpu, own_wall = read_log(bench, log)
            wall_s = log.stat().st_mtime - cmd.stat().st_mtime
            if wall_s < 0 or (own_wall is not None and wall_s + SLACK_S < own_wall):
                raise CostError(f"{point_dir}: its files' times give {wall_s:.0f} s, the bench itself "
                                f"{own_wall if own_wall is not None else 'nothing'}: the folder does not hold the run's times "
                                "(copied without them?)")
            if strict and bench in OWN_CPU and own_cpu is None:
                raise CostError(f"{log}: the {bench} bench printed no line of its CPU")
            if strict and bench not in OWN_CPU and runs == 0:
                raise CostError(f"{log}: bench {bench} at {point_dir.name} has no ended ngspice run")
            found.append(Run(bench, point_dir.name, runs, cpu_s, own_cpu, started, wall_s, log))
    return found


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise CostError(f"there is no {path}: the sign-off run did not end")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CostError(f"{path}: not a report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise CostError(f"{path}: no verdict or checks")
    return report


def check_seconds(report, check, path):
    """A check's wall time in s from report.json, or None where the check did not run."""
    entry = report["checks"].get(check)
    if entry is None:
        return None
    seconds = entry.get("seconds") if isinstance(entry, dict) else None
    if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or seconds < 0:
        raise CostError(f"{path}: check {check} has no seconds")
    return float(seconds)


class FaultRun:
    def __init__(self, config, name, wall_s, runs):
        self.config, self.name, self.wall_s, self.runs = config, name, wall_s, runs


def read_faults(folder):
    """Each fault run under FOLDER/faults/: its wall time and the bench runs of its nested run."""
    base = folder / "faults"
    if not base.is_dir():
        return []
    found = []
    for fault in sorted(path for path in base.iterdir() if path.is_dir()):
        files = [path for path in fault.iterdir() if path.is_file()]
        cmds = [path for path in files if path.name.endswith(".cmd")]
        logs = [path for path in files if not path.name.endswith(".cmd")]
        if not cmds or not logs:
            raise CostError(f"{fault}: no command line and log of the fault's steps")
        wall_s = max(path.stat().st_mtime for path in logs) - min(path.stat().st_mtime for path in cmds)
        runs = []
        nested = fault / "run"
        if (fault / "run.log").is_file():
            report = read_report(nested)
            inner = sum(seconds for check in report["checks"]
                        if (seconds := check_seconds(report, check, nested / "report.json")) is not None)
            if wall_s < 0 or wall_s + SLACK_S < inner:
                raise CostError(f"{fault}: its files' times give {wall_s:.0f} s, its run's report {inner:.0f} s: "
                                "the folder does not hold the run's times (copied without them?)")
            if (nested / "spec").is_dir():
                runs = read_runs(nested, strict=False)
        elif wall_s < 0:
            raise CostError(f"{fault}: its files' times run backwards")
        found.append(FaultRun(folder.name, fault.name, wall_s, runs))
    return found


class Folder:
    def __init__(self, path):
        self.path = path
        if not path.is_dir():
            raise CostError(f"there is no folder {path}")
        self.report = read_report(path)
        mark = path / ".signoff"
        if not mark.is_file():
            raise CostError(f"there is no {mark}: not a folder of a signoff run")
        self.began = mark.stat().st_mtime
        self.ended = (path / "report.json").stat().st_mtime
        self.spec_s = check_seconds(self.report, "spec", path / "report.json")
        self.faults_s = check_seconds(self.report, "faults", path / "report.json")
        if self.spec_s is None:
            raise CostError(f"{path / 'report.json'}: no spec check")
        if self.ended - self.began + SLACK_S < self.spec_s + (self.faults_s or 0):
            raise CostError(f"{path}: .signoff to report.json is {self.ended - self.began:.0f} s, less than its checks' "
                            f"{self.spec_s + (self.faults_s or 0):.0f} s: the folder does not hold the run's times")
        self.runs = read_runs(path)
        self.faults = read_faults(path)


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def longest(runs, named=False):
    """The cell of the longest wall time among runs, with its corner point (and bench, where named)."""
    worst = max(runs, key=lambda run: (run.wall_s, run.bench, run.point))
    where = f"{worst.bench} {worst.point}" if named else worst.point
    return f"{minutes(worst.wall_s)} ({where})"


def bench_row(label, benches, runs):
    mine = [run for run in runs if run.bench in benches]
    if not mine:
        raise CostError(f"no run folder of bench {' or '.join(benches)} (spec/{benches[0]}/CORNER/)")
    if benches[0] in OWN_CPU:
        cpu = sum(run.own_cpu_min for run in mine)
        count = f"{len(mine)} flow run{'s' * (len(mine) > 1)}" if benches[0] == "flow" else "no ngspice"
        return [label, count, f"{cpu:.1f}", longest(mine)]
    return [label, str(sum(run.runs for run in mine)), minutes(sum(run.cpu_s for run in mine)),
            longest(mine, named=len(benches) > 1)]


def folder_table(folders, ci_wall=None):
    """The table's lines (markdown) and its notes, from the folders read."""
    runs = [run for folder in folders for run in folder.runs]
    rows, used = [], set()
    for label, benches in ROWS:
        rows.append(bench_row(label, benches, runs))
        used.update(benches)
    for bench in sorted({run.bench for run in runs} - used):
        rows.append(bench_row(bench, (bench,), runs))
    spec_ngspice = [run for run in runs if run.bench not in OWN_CPU]
    spec_folder = max(folders, key=lambda folder: (folder.spec_s, folder.path.name))
    rows.append(["the spec check in all (wall)", str(sum(run.runs for run in spec_ngspice)),
                 minutes(sum(run.cpu_s for run in spec_ngspice)),
                 f"{minutes(spec_folder.spec_s)} ({spec_folder.path.name})"])
    faults = [fault for folder in folders for fault in folder.faults]
    fault_runs = [run for fault in faults for run in fault.runs]
    timed = [folder for folder in folders if folder.faults_s is not None]
    if faults and timed:
        phase = max(timed, key=lambda folder: (folder.faults_s, folder.path.name))
        worst = max(faults, key=lambda fault: (fault.wall_s, fault.name))
        last = (f"{minutes(phase.faults_s)} ({phase.path.name}); longest fault run {minutes(worst.wall_s)} "
                f"({worst.config} {worst.name})")
    else:
        last = "no fault run in these folders"
    rows.append(["the fault phase (wall; its longest fault run)", str(sum(run.runs for run in fault_runs)),
                 minutes(sum(run.cpu_s for run in fault_runs)), last])
    every = spec_ngspice + [run for run in fault_runs if run.bench not in OWN_CPU]
    if ci_wall is None:
        whole = (f"{minutes(max(folder.ended for folder in folders) - min(folder.began for folder in folders))} "
                 "(signoff runs, first start to last end)")
    else:
        whole = f"{minutes(ci_wall)} (bash .ci/run, its own line)"
    rows.append(["the whole run (wall)", str(sum(run.runs for run in every)), minutes(sum(run.cpu_s for run in every)),
                 whole])
    notes = ["runs: ngspice runs and sessions ended (benchlib's progress lines in each run folder's command.log), "
             "CPU their CPU summed; a chain: one bench at one corner point, from signoff's command.log.cmd (its start) "
             "to its command.log's last line; the spec check: the runs of every folder's spec check, its wall the "
             "longest folder's (report.json); a fault run: from its patch to its run's end (the project's copy "
             "before the patch is not recorded)"]
    own = [run for run in runs if run.bench in OWN_CPU]
    if own:
        notes.append("the spec check's and the whole run's CPU are ngspice's alone; the flow's and the logic's own CPU "
                     f"({sum(run.own_cpu_min for run in own):.1f} minutes in all) stand in their rows")
    for run in runs + fault_runs:
        if run.started > run.runs:
            notes.append(f"{run.log}: {run.started - run.runs} ngspice runs started and did not end (their CPU "
                         "is not counted)")
    for fault in faults:
        for run in fault.runs:
            if run.bench not in OWN_CPU and run.runs == 0:
                notes.append(f"fault {fault.name}: bench {run.bench} at {run.point} ended no ngspice run")
    return rows, notes


def markdown(rows):
    lines = ["| bench | runs | ngspice CPU minutes | its longest chain (minutes) |", "|---|---|---|---|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def read_console(path):
    """({config: {check: seconds}}, the CI's wall time in s) from the console output of .ci/run."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path}: {error}") from None
    configs, current, wall = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if match := SIGNOFF_RUN.fullmatch(line):
            current = None
        elif match := SIGNOFF_HEAD.match(line):
            current = match[1]
            if current in configs:
                raise CostError(f"{path}: the sign-off of {current} is in the log twice")
            configs[current] = {}
        elif match := CHECK_LINE.fullmatch(line):
            if current is None:
                raise CostError(f"{path}: a check's line outside a sign-off run: {line!r}")
            configs[current][match[2]] = float(match[3])
        elif match := CI_WALL.fullmatch(line):
            wall = float(match[1])
    if not configs or not any("spec" in checks for checks in configs.values()):
        raise CostError(f"{path}: no sign-off run with a spec check's line in the log")
    if wall is None:
        raise CostError(f"{path}: no line '== ci: N s of wall time'")
    return configs, wall


def console_table(configs, wall):
    spec = max(((checks["spec"], name) for name, checks in configs.items() if "spec" in checks))
    faults = [(checks["faults"], name) for name, checks in configs.items() if "faults" in checks]
    rows = [[label, "not in the console log", "not in the console log", "not in the console log"] for label, _ in ROWS]
    rows.append(["the spec check in all (wall)", "not in the console log", "not in the console log",
                 f"{minutes(spec[0])} ({spec[1]})"])
    fault_cell = (f"{minutes(max(faults)[0])} ({max(faults)[1]}); its runs are not in the console log" if faults
                  else "no fault phase in the log")
    rows.append(["the fault phase (wall; its longest fault run)", "not in the console log", "not in the console log",
                 fault_cell])
    rows.append(["the whole run (wall)", "not in the console log", "not in the console log",
                 f"{minutes(wall)} (bash .ci/run, its own line)"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="*", help="signoff run folders (default RUNS/emilc, RUNS/emilc_ring, RUNS/injector)")
    parser.add_argument("--runs", default="build/signoff", help="where the run folders are (default build/signoff)")
    parser.add_argument("--ci-log", help="the console output of bash .ci/run: the whole run's wall time from it")
    parser.add_argument("--console-only", action="store_true", help="the table from the console log alone")
    args = parser.parse_args(argv)
    try:
        if args.console_only:
            if not args.ci_log or args.folders:
                raise CostError("--console-only takes --ci-log LOG and no folder")
            configs, wall = read_console(args.ci_log)
            print(f"CI time from the console log {args.ci_log} (signoff runs of {', '.join(configs)}): only the "
                  "phases' wall times are in it")
            print()
            print("\n".join(markdown(console_table(configs, wall))))
            return 0
        wall = None
        if args.ci_log:
            configs, wall = read_console(args.ci_log)
        paths = [Path(folder) for folder in args.folders] or [Path(args.runs) / name for name in CONFIG_FOLDERS]
        folders = [Folder(path) for path in paths]
        if args.ci_log:
            for folder in folders:
                logged = configs.get(folder.report.get("name", folder.path.name), {})
                for check, seconds in (("spec", folder.spec_s), ("faults", folder.faults_s)):
                    if seconds is not None and check in logged and abs(logged[check] - seconds) > 1:
                        raise CostError(f"{args.ci_log}: {check} of {folder.path.name} took {logged[check]:.0f} s "
                                        f"there and {seconds:.1f} s in {folder.path / 'report.json'}: not the same run")
        rows, notes = folder_table(folders, wall)
    except CostError as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    named = ", ".join(f"{folder.path} ({folder.report.get('verdict')})" for folder in folders)
    print(f"CI time from the sign-off folders {named}" + (f" and the console log {args.ci_log}" if args.ci_log else ""))
    print()
    print("\n".join(markdown(rows)))
    if notes:
        print()
        for note in notes:
            print(f"- {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
