#!/usr/bin/env python3
"""The record of the model's 1 ms temperature sweeps (make sweep): docs/sweeps/temp_sweep.md.

    python3 model/sweep_record.py --out FILE --command "make sweep" RAW [RAW ...]

Each RAW is one run's whole output as model/sweep.sh keeps it in model/results/: its header lines
(`* ... corner C ...`, `* parameters: FIRST LINE OF THE FILE`, `* parameters file: PATH`,
`* temperature: T0 -> T1 C`, `* command: ...`), then the model's own output (`name = number`
figures and `* ` comments; the ramp scenario with --supply-dir both prints each figure twice,
suffixed `_down` and `_up`, the supply steps' direction), then `* exit status N`.

For each corner and temperature direction, and each direction of the supply steps, the record
gives: lock held or lost (the events that the model counts: ramp_lost_lock = flag events + cycle
slips, lol events), the peak phase error (UI) and its time, the codes (the main ring's band at the
start and the end, its fine code's range over the run; the replica's codes, which the ramp
scenario does not print, are said to be missing), the tracking steps (code moves) and code kicks,
and every failure met, quoted: a run that exited non-zero (its lines that are no figure), a lost
lock.

A run that exited 0 and lacks a figure, holds a garbled line (neither a figure, a `* ` comment
nor empty) or a figure that is no number, or a raw file without its header or exit status, is an
error: nothing is written and the exit status is 2. Otherwise the record is written, and the exit
status is 1 when any run failed (non-zero exit or lock lost), else 0.
"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
SUPPLY = ("down", "up")
# the figures that each supply direction of a run must print
NEEDED = ("ramp_lost_lock", "ramp_peak_phase_ui", "ramp_lol_events", "ramp_flag_events", "ramp_slip_events",
          "ramp_tracking_steps", "ramp_code_kicks", "ramp_band_start", "ramp_fine_start", "ramp_band_end",
          "ramp_fine_end", "ramp_fine_min", "ramp_fine_max", "ramp_peak_t_ms", "coldstart_us")


class RecordError(Exception):
    """A raw output that can't be recorded: garbled, incomplete, or without its header."""


def parse_run(text, name="run"):
    """One raw file: {corner, params_file, params_line, t_from, t_to, command, exit, figures, failures}.
    Raises RecordError on a garbled or incomplete file (see the module's text)."""
    run = {"name": name, "figures": {}, "failures": [], "comments": []}
    lines = text.splitlines()
    header = {}
    for line in lines:
        for key, pattern in (("corner", r"^\* .*\bat corner (\w+)\b"), ("params_line", r"^\* parameters: (.*)$"),
                             ("params_file", r"^\* parameters file: (\S+)$"),
                             ("temps", rf"^\* temperature: ({NUMBER}) -> ({NUMBER}) C$"),
                             ("command", r"^\* command: (.*)$"), ("exit", r"^\* exit status (-?\d+)$")):
            match = re.match(pattern, line)
            if match and key not in header:
                header[key] = match.groups()
    missing = [key for key in ("corner", "params_line", "params_file", "temps", "command", "exit") if key not in header]
    if missing:
        raise RecordError(f"{name}: no header line for {', '.join(missing)}")
    run["corner"] = header["corner"][0]
    run["params_line"] = header["params_line"][0].strip()
    run["params_file"] = header["params_file"][0]
    run["t_from"], run["t_to"] = (float(x) for x in header["temps"])
    run["command"] = header["command"][0].strip()
    run["exit"] = int(header["exit"][0])
    ok = run["exit"] == 0
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            run["comments"].append(stripped)
            continue
        match = FIGURE.match(stripped)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise RecordError(f"{name}, line {number}: {match[1]} is not a finite number: {stripped!r}")
            if match[1] in run["figures"]:
                raise RecordError(f"{name}, line {number}: {match[1]} is printed twice")
            run["figures"][match[1]] = value
            continue
        if ok:
            raise RecordError(f"{name}, line {number}: garbled line {stripped!r}")
        run["failures"].append(stripped)     # a failed run's message
    if not ok:
        if not run["failures"]:
            run["failures"].append(f"the model exited with status {run['exit']} and printed no message")
        run["failures"].insert(0, f"exit status {run['exit']}")
        return run
    absent = [f"{figure}_{supply}" for supply in SUPPLY for figure in NEEDED if f"{figure}_{supply}" not in run["figures"]]
    if absent:
        raise RecordError(f"{name}: the run exited 0 but printed no {', '.join(absent[:4])}"
                          + (f" and {len(absent) - 4} more" if len(absent) > 4 else ""))
    for supply in SUPPLY:
        f = lambda key: run["figures"][f"{key}_{supply}"]   # noqa: E731
        if f("ramp_lost_lock") > 0:
            run["failures"].append(
                f"lock lost with the supply steps {supply}: ramp_lost_lock_{supply} = {f('ramp_lost_lock'):g} "
                f"(ramp_flag_events_{supply} = {f('ramp_flag_events'):g}, ramp_slip_events_{supply} = "
                f"{f('ramp_slip_events'):g}, ramp_lol_events_{supply} = {f('ramp_lol_events'):g})")
    return run


def supply_row(run, supply):
    """One table row: the run's figures for one supply direction."""
    f = lambda key: run["figures"][f"{key}_{supply}"]   # noqa: E731
    lost = f("ramp_lost_lock")
    lock = ("held (0 events)" if lost == 0 else
            f"**lost**: {lost:g} events ({f('ramp_flag_events'):g} flag, {f('ramp_slip_events'):g} slips; "
            f"{f('ramp_lol_events'):g} lol)")
    return (f"| {supply} | {lock} | {f('ramp_peak_phase_ui'):.4f} at {f('ramp_peak_t_ms'):.3f} ms "
            f"| {f('ramp_band_start'):g} -> {f('ramp_band_end'):g} | {f('ramp_fine_min'):g} .. {f('ramp_fine_max'):g} "
            f"({f('ramp_fine_start'):g} -> {f('ramp_fine_end'):g}) | {f('ramp_tracking_steps'):g} "
            f"| {f('ramp_code_kicks'):g} | {f('coldstart_us'):.1f} |")


def direction(run):
    return f"{run['t_from']:g} -> {run['t_to']:g} C"


def render(runs, command, when):
    """The record's text (markdown) of parsed runs."""
    failed = [run for run in runs if run["failures"]]
    corners = list(dict.fromkeys(run["corner"] for run in runs))
    out = [f"# The loop model's 1 ms temperature sweeps",
           "",
           f"Generated by `{command}` (model/sweep.sh, then model/sweep_record.py) on {when}; not edited by hand.",
           "Every figure below is the loop model's (build/model/emilc_model, event-driven, with the Verilated",
           "controller rtl/emilc_ctrl in the loop), not a transistor simulation; the model runs on each corner's",
           "parameter file, whose block figures the model bench measured on transistors (ngspice; the views as each file's first line gives them):",
           ""]
    for corner in corners:
        first = next(run for run in runs if run["corner"] == corner)
        out.append(f"- {corner}: `{first['params_file']}`, whose first line says: `{first['params_line']}`")
    out += ["",
            "Each run: a cold start at its start temperature, then the temperature ramps linearly in 1 ms, with a",
            "1 % step of vdd at 0.3 ms and of vddh at 0.6 ms into the ramp; the model runs it twice, both steps",
            "down, then both up (the tables' rows). Lock lost counts the model's events (ramp_lost_lock: drops of",
            "locked, inj_en or a rise of lol, plus cycle slips); the model prints no time of a loss. Peak phase",
            "error: the ring output against N times the reference, in ring-output UI, with its time from the",
            "ramp's start. Codes: the main ring's band at the ramp's start and end, its fine code's range over",
            "the run (start -> end). Tracking steps: moves of the main ring's codes during the ramp. The",
            "replica's codes are not printed by the model's ramp scenario, so they are not recorded here.",
            "The ramp_phase row (0.1 UI) and the ramp_lock row judge the 10 ms ramp of the model bench, not",
            "these 1 ms sweeps.",
            "",
            f"Result: {len(runs)} runs, {len(failed)} with a failure"
            + (": " + ", ".join(f"{run['corner']} {direction(run)}" for run in failed) if failed else "") + ".",
            ""]
    for corner in corners:
        out += [f"## Corner {corner}", ""]
        for run in (run for run in runs if run["corner"] == corner):
            out += [f"### {direction(run)}", "",
                    f"Command: `{run['command']}`; exit status {run['exit']}.", ""]
            if run["exit"] == 0:
                out += ["| supply steps | lock | peak phase error (UI) | band | main fine range | tracking steps "
                        "| code kicks | cold start (us) |",
                        "|---|---|---|---|---|---|---|---|"]
                out += [supply_row(run, supply) for supply in SUPPLY]
                out.append("")
                out.append("Replica codes: not printed by the model's ramp scenario.")
                out.append("")
            out.append("Failures: " + ("none." if not run["failures"] else ""))
            out += [f"> {line}" for line in run["failures"]]
            out.append("")
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", default="make sweep")
    parser.add_argument("--when", help="the date printed (default: now, UTC)")
    parser.add_argument("raw", nargs="+")
    args = parser.parse_args(argv)
    try:
        runs = []
        for path in args.raw:
            try:
                text = Path(path).read_text()
            except OSError as error:
                raise RecordError(f"{path}: can't be read: {error}") from None
            runs.append(parse_run(text, path))
    except RecordError as error:
        print(f"sweep_record: {error}; no record written", file=sys.stderr)
        return 2
    when = args.when or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(runs, args.command, when))
    failed = [run for run in runs if run["failures"]]
    for run in runs:
        state = "FAILED: " + "; ".join(run["failures"]) if run["failures"] else "ok"
        print(f"sweep: {run['corner']} {direction(run)}: {state}")
    print(f"sweep: wrote {args.out} ({len(runs)} runs, {len(failed)} with a failure)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
