#!/usr/bin/env python3
"""The record of the longer mismatch runs (make mismatch): docs/sweeps/mismatch_tt.md.

    python3 benches/mismatch_record.py --limits signoff/emilc.limits.toml --samples N \
        --command "make mismatch" --out FILE BENCH=RUNS_DIR [BENCH=RUNS_DIR ...]

RUNS_DIR is the --out folder of `signoff sim signoff/emilc.toml BENCH --corner tt --samples N`:
each mismatch sample ran in RUNS_DIR/spec/BENCH/tt_sample_K/ (K = 1..N, seed K), its bench's
stdout and stderr in command.log there; a run without a seed (tt/) is listed beside them, outside
the statistics. The figures of a bench are those that the limits file's rows name (`figure =
"BENCH.NAME"`), each read from the log's `NAME = number` line.

The record gives, for each bench: the blocks' views as the bench's banner says them (`(extracted
... , schematic otherwise` or `(schematic`), one line a sample with its figures, then min / max /
mean / sigma (sample standard deviation, n - 1) of each figure, and each row's limit with the
samples that miss it (a stretch row is marked as such). A sample whose folder or log is missing,
whose log lacks a figure, or whose figure is no number is a failed run, recorded with its log's
last lines that are no progress comment. The exit status is 1 when a run failed or a sample
misses a row's limit that is not a stretch, else 0; 2 when the limits file can't be read or
names no figure of a bench (nothing is written then).
"""

import argparse
import datetime
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIEWS = re.compile(r"\((extracted [^,()]+(?:, schematic otherwise)?|schematic)\b")
CORNER = "tt"


class RecordError(Exception):
    """The limits file or the arguments can't give a record."""


def limit_rows(limits_text, bench):
    """The rows of the limits file whose figure is the bench's, at this corner: [{name, figure,
    min, max, unit, stretch}]."""
    try:
        data = tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"the limits file is no TOML: {error}") from None
    rows = []
    for row in data.get("spec", []):
        source, _, figure = str(row.get("figure", "")).partition(".")
        if source != bench or not figure:
            continue
        if "corners" in row and CORNER not in row["corners"]:
            continue
        rows.append({"name": row.get("name", "?"), "figure": figure, "min": row.get("min"), "max": row.get("max"),
                     "unit": row.get("unit", ""), "stretch": bool(row.get("stretch", False))})
    return rows


def read_run(folder, figures):
    """One run's folder: {figures: {name: value}, failures: [quoted lines], views}."""
    log = Path(folder) / "command.log"
    run = {"figures": {}, "failures": [], "views": None, "seed": None}
    garbled = set()
    try:
        header = (Path(folder) / "header.spice").read_text(errors="replace")
        seed = re.search(r"(?im)^\.options?\s+.*\bseed\s*=\s*(\d+)", header)
        run["seed"] = int(seed[1]) if seed else None
    except OSError:
        run["seed"] = None
    if not Path(folder).is_dir():
        run["failures"].append(f"not run: no folder {folder}")
        return run
    try:
        text = log.read_text(errors="replace")
    except OSError:
        run["failures"].append(f"no log {log}")
        return run
    for line in text.splitlines():
        if run["views"] is None and line.startswith("*"):
            match = VIEWS.search(line)
            if match:
                run["views"] = match[1]
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", line)
        if match and match[1] in figures:
            try:
                value = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
            except ValueError:
                value = math.nan
            if math.isnan(value) or math.isinf(value):
                run["failures"].append(f"{match[1]} is no number: {line.strip()!r}")
                garbled.add(match[1])
            else:
                run["figures"][match[1]] = value
    absent = [name for name in figures if name not in run["figures"] and name not in garbled]
    if absent:
        tail = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")][-3:]
        run["failures"].append(f"no {', '.join(absent)} in {log}" + ("; its last lines:" if tail else "; the log has no other line"))
        run["failures"] += tail
        if re.search(r"(?m)^\* bench \w+ started", text) and not re.search(r"(?m)^\* bench \w+ ended", text):
            run["failures"].append("the bench started and never ended: the run was stopped, or is still running")
    return run


def summary(values):
    """(min, max, mean, sigma) of the values; sigma is the sample standard deviation (n - 1)."""
    if not values:
        return None
    sigma = statistics.stdev(values) if len(values) > 1 else math.nan
    return min(values), max(values), statistics.fmean(values), sigma


def misses(row, value):
    return (row["min"] is not None and value < row["min"]) or (row["max"] is not None and value > row["max"])


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def bench_record(bench, runs_dir, rows, samples):
    """(markdown lines, failed runs, misses of rows that are not stretch) of one bench."""
    figures = list(dict.fromkeys(row["figure"] for row in rows))
    spec = Path(runs_dir) / "spec" / bench
    runs = {k: read_run(spec / f"{CORNER}_sample_{k}", figures) for k in range(1, samples + 1)}
    for k, run in runs.items():
        if run["seed"] != k and (spec / f"{CORNER}_sample_{k}").is_dir():
            run["failures"].append(f"its header.spice gives seed {run['seed']}, not {k}")
    plain = read_run(spec / CORNER, figures) if (spec / CORNER).is_dir() else None
    views = sorted({run["views"] for run in runs.values() if run["views"]})
    failed = [k for k, run in runs.items() if run["failures"]]
    lines = [f"## Bench {bench}", "",
             f"Runs in `{runs_dir}/spec/{bench}/`; blocks: " +
             (" / ".join(views) + " (the bench's banner)" if views else "not said by any banner") + ".", "",
             "| sample (seed) | " + " | ".join(figures) + " |",
             "|---|" + "---|" * len(figures)]
    for k, run in runs.items():
        cells = [f"{run['figures'][name]:.4f}" if name in run["figures"] else "**none**" for name in figures]
        lines.append(f"| {k} ({run['seed'] if run['seed'] is not None else 'none'}) | " + " | ".join(cells) + " |")
    if plain is not None:
        cells = [f"{plain['figures'][name]:.4f}" if name in plain["figures"] else "**none**" for name in figures]
        lines.append("| no mismatch (tt/, not in the statistics) | " + " | ".join(cells) + " |")
    lines += ["", f"Over the {samples - len(failed)} samples with figures:", "",
              "| figure | min | max | mean | sigma |", "|---|---|---|---|---|"]
    for name in figures:
        stats = summary([run["figures"][name] for run in runs.values() if name in run["figures"]])
        lines.append(f"| {name} | " + (" | ".join(f"{x:.4f}" for x in stats) if stats else "none | none | none | none")
                     + " |")
    lines += ["", "| row | figure | limit | samples that miss |", "|---|---|---|---|"]
    hard = []
    for row in rows:
        missed = [k for k, run in runs.items() if row["figure"] in run["figures"] and misses(row, run["figures"][row["figure"]])]
        if missed and not row["stretch"]:
            hard += [(row["name"], k) for k in missed]
        said = ", ".join(f"{k} ({runs[k]['figures'][row['figure']]:.4f})" for k in missed) or "none"
        lines.append(f"| {row['name']}{' (stretch)' if row['stretch'] else ''} | {row['figure']} | {limit_text(row)} "
                     f"| {said} |")
    lines += ["", "Failed runs: " + ("none." if not failed else "")]
    for k in failed:
        lines.append(f"- sample {k}:")
        lines += [f"  > {line}" for line in runs[k]["failures"]]
    if plain is not None and plain["failures"]:
        lines.append("- the run without mismatch (tt/):")
        lines += [f"  > {line}" for line in plain["failures"]]
    lines.append("")
    return lines, failed, hard


def render(benches, limits_path, limits_text, samples, command, when):
    out = [f"# Mismatch at {CORNER}: {samples} fixed-seed samples of " + " and ".join(b for b, _ in benches), "",
           f"Generated by `{command}` (benches/mismatch_record.py) on {when}; not edited by hand.",
           "The runs: " + "; ".join(f"`signoff sim signoff/emilc.toml {b} --corner {CORNER} --samples {samples} --out {d}`"
                                    for b, d in benches) + f" (samples take seeds 1..{samples}).",
           "Every figure is from ngspice on the netlists that signoff hands the bench (each bench's blocks named",
           "below as its banner says them: schematic, or extracted where a block is drawn), with the kit's",
           f"mismatch models; the limits are the rows of `{limits_path}` that name the figure at {CORNER}.", ""]
    total_failed, total_hard, body = 0, [], []
    for bench, runs_dir in benches:
        rows = limit_rows(limits_text, bench)
        if not rows:
            raise RecordError(f"{limits_path} names no figure of bench {bench} at {CORNER}")
        lines, failed, hard = bench_record(bench, runs_dir, rows, samples)
        body += lines
        total_failed += len(failed)
        total_hard += [(bench, *h) for h in hard]
    verdict = (f"Result: {total_failed} failed runs; " +
               (f"{len(total_hard)} misses of a row that is not a stretch: " +
                ", ".join(f"{row} at {bench} sample {k}" for bench, row, k in total_hard) if total_hard
                else "no sample misses a row that is not a stretch") + ".")
    return "\n".join(out + [verdict, ""] + body).rstrip() + "\n", total_failed, total_hard


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--limits", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", default="make mismatch")
    parser.add_argument("--out", required=True)
    parser.add_argument("--when", help="the date printed (default: now, UTC)")
    parser.add_argument("benches", nargs="+", metavar="BENCH=RUNS_DIR")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise RecordError("--samples must be 2 or more")
        benches = []
        for word in args.benches:
            bench, sep, folder = word.partition("=")
            if not sep or not bench or not folder:
                raise RecordError(f"{word!r} is not BENCH=RUNS_DIR")
            benches.append((bench, folder))
        try:
            limits_text = Path(args.limits).read_text()
        except OSError as error:
            raise RecordError(f"{args.limits} can't be read: {error}") from None
        when = args.when or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text, failed, hard = render(benches, args.limits, limits_text, args.samples, args.command, when)
    except RecordError as error:
        print(f"mismatch_record: {error}; no record written", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"mismatch: wrote {args.out}: {failed} failed runs, {len(hard)} misses of a row that is not a stretch")
    return 1 if failed or hard else 0


if __name__ == "__main__":
    sys.exit(main())
