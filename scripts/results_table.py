#!/usr/bin/env python3
"""The README's table of results: every row of the sign-off's configurations with its limit, its
figure at tt / slow / fast and its view, from one sign-off run's folders.

    python3 scripts/results_table.py [--runs build/signoff] [--commit HASH] [CONFIG ...]

CONFIG defaults to signoff/emilc.toml, signoff/ring.toml and signoff/injector.toml (the models
configuration and the drawn blocks' configurations). Each configuration is read with its
`include`d locked limits; its run folder is RUNS/NAME (NAME the configuration's `name`, else its
file name: build/signoff/emilc, build/signoff/emilc_ring, build/signoff/injector), as
`signoff run` leaves it:
- report.json (`signoff help`: verdict, figures, checks with their items and notes): each [[spec]]
  row's status is its item of the `spec` check (pass, fail, error), or for a stretch row the
  check's note 'stretch row NAME, ...'; each bounded [[goal]] is an item of the `goals` check and
  its value a figure of the report; the drawn blocks' DRC and LVS items are rows of their own;
- spec/values.csv (row, where, value, unit, netlist), which signoff writes beside it: each row's
  figure at each corner (`tt`, or `tt sample K` for a row of mismatch samples, of which the table
  gives the worst by the row's bound and the count);
- spec/BENCH/CORNER/cells.spice, the blocks' netlist that signoff handed the row's bench at that
  corner: its view (below).

The view of a row is decided from its bench (the figure's BENCH part):
- model, logic: "model". The model bench's figures are the C++ loop model's, run on parameters that
  the same bench measured on the transistors (the blocks named after it, from cells.spice); the
  logic bench runs the RTL around the C++ model on committed parameter files and has no blocks.
  Two figures compare the model with the transistors and say so: model.model_freq_error_pct and
  loop.model_error_pct ("model against ...").
- flow: "routed layout": the controller through OpenROAD, timed on its own extraction (no
  ngspice; its cells.spice holds no block).
- every other bench: the blocks of its cells.spice at that corner, as the benches' banners say them
  (benches/benchlib.py netlist_views): "schematic", or "extracted ring and injector, schematic
  otherwise".
A bench that is neither in that list nor has a cells.spice with blocks fails the script: no view is
guessed.

The line above the table names the run: the commit (--commit, else the project's `git rev-parse
--short HEAD`, which then must be the tree whose files report.json's inputs hash: a file that
differs fails the script), report.json's date (its modification time, UTC) and each
configuration's verdict.

Fails (exit 1, a message on stderr, no table) on a missing or garbled report.json or values.csv, a
report without its spec section, a row or goal of a configuration that the report does not hold,
a row that passed without a value, a corner value that is no number, or a view it can't decide.
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from benchlib import BenchError, netlist_views  # noqa: E402

CONFIGS = ["signoff/emilc.toml", "signoff/ring.toml", "signoff/injector.toml"]
CORNERS = ("tt", "slow", "fast")
# benches whose figures come from no transistor netlist of their own (see the module's text)
MODEL_BENCHES = ("model", "logic")
LAYOUT_BENCHES = {"flow": "routed layout"}
# figures that compare the model with the transistors
MODEL_AGAINST = ("model.model_freq_error_pct", "loop.model_error_pct")
# figures of the model bench that come from its transistor runs, not from the model: the code kick
# is read on the injected ring's carry runs (benches/model.py item 6)
MODEL_BENCH_TRANSISTORS = ("model.code_kick_ui",)
STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")


class TableError(Exception):
    """The run's folders can't give the table."""


def load_config(path, root):
    """(name, spec rows, goals, benches by name) of a configuration with its includes."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows, goals, benches = [], [], {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, more_rows, more_goals, more_benches = load_config(include, root)
        rows += more_rows
        goals += more_goals
        benches.update(more_benches)
    rows += data.get("spec", [])
    goals += data.get("goal", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return data.get("name", path.stem), rows, goals, benches


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise TableError(f"there is no {path}: the configuration's sign-off run is missing")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not a report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise TableError(f"{path}: no verdict or checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise TableError(f"{path}: no spec section with items and notes")
    return report


def read_values(folder):
    """{row: {corner: [(sample or None, value text, netlist)]}} from spec/values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"there is no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            where = WHERE.match(entry.get("where") or "")
            text = (entry.get("value") or "").strip()
            try:
                number = float(text)
            except ValueError:
                number = math.nan
            if not entry.get("row") or not where or not math.isfinite(number):
                raise TableError(f"{path}, line {line}: unread entry {entry}")
            sample = int(where.group(2)) if where.group(2) else None
            values.setdefault(entry["row"], {}).setdefault(where.group(1), []).append((sample, text, number))
    return values


def spec_status(report, name):
    """(status, text) of a [[spec]] row in the report: its item, or a stretch row's note."""
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") == name:
            return item.get("status"), item.get("text", "")
    for note in spec["notes"]:
        if isinstance(note, str) and note.startswith(f"stretch row {name}, "):
            text = note[len(f"stretch row {name}, "):]
            return "stretch", text
    return None, None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "no bound"
    if row.get("stretch"):
        text += " (stretch: gates nothing)"
    if row.get("samples"):
        text += f", {row['samples']} mismatch samples"
    return text


def corner_cell(row, entries):
    """The table's cell of one corner: the value, or for samples the worst by the row's bound."""
    if not entries:
        return "-"
    if len(entries) == 1 and entries[0][0] is None:
        return entries[0][1]
    if "max" in row and "min" not in row:
        worst = max(entries, key=lambda e: e[2])
        return f"{worst[1]} (greatest of {len(entries)} samples)"
    if "min" in row and "max" not in row:
        worst = min(entries, key=lambda e: e[2])
        return f"{worst[1]} (least of {len(entries)} samples)"
    low, high = min(entries, key=lambda e: e[2]), max(entries, key=lambda e: e[2])
    return f"{low[1]} to {high[1]} ({len(entries)} samples)"


def bench_views(folder, bench, corners):
    """The views of a bench's blocks over the corners it ran, from each run's cells.spice."""
    views = []
    for corner in corners:
        base = folder / "spec" / bench
        # a bench that runs mismatch samples only (match) has a folder a sample, CORNER_sample_K,
        # and no plain CORNER folder: every sample's netlist is read
        points = [base / corner] if (base / corner).is_dir() else sorted(base.glob(f"{corner}_sample_*"))
        if not points:
            raise TableError(f"there is no {base / corner}/cells.spice: the view of bench {bench} at {corner} is unknown")
        for point in points:
            cells = point / "cells.spice"
            if not cells.is_file():
                raise TableError(f"there is no {cells}: the view of bench {bench} at {corner} is unknown")
            try:
                view = netlist_views(cells.read_text())
            except BenchError as error:
                raise TableError(f"{cells}: {error}") from None
            if view not in views:
                views.append(view)
    return "; ".join(views)


def row_view(folder, row, corners):
    bench = row["figure"].split(".")[0]
    if bench in LAYOUT_BENCHES:
        return LAYOUT_BENCHES[bench]
    if bench == "logic":
        return "model (RTL around the C++ loop model)"
    if not corners:
        return "-"
    blocks = bench_views(folder, bench, corners)
    if row["figure"] in MODEL_AGAINST:
        return f"model against {blocks}"
    if row["figure"] in MODEL_BENCH_TRANSISTORS:
        return blocks
    if bench in MODEL_BENCHES:
        return f"model (parameters measured on {blocks})"
    return blocks


def config_rows(config, runs, root):
    """(name, verdict, table lines, report path) of one configuration's run."""
    name, rows, goals, benches = load_config(config, root)
    folder = runs / name
    report = read_report(folder)
    values = read_values(folder)
    lines = []
    for row in rows:
        status, text = spec_status(report, row["name"])
        if status is None:
            raise TableError(f"{folder / 'report.json'}: no item of row {row['name']} ({config})")
        found = values.get(row["name"], {})
        strange = sorted(set(found) - set(CORNERS))
        if strange:
            raise TableError(f"{folder / 'spec' / 'values.csv'}: row {row['name']} at unknown corners {strange}")
        if status in ("pass", "fail") and not found:
            raise TableError(f"{folder / 'report.json'}: row {row['name']} is {status} with no value in values.csv")
        bench = benches.get(row["figure"].split(".")[0], {})
        ran = [corner for corner in CORNERS if corner in found]
        cells = [corner_cell(row, found.get(corner, [])) for corner in CORNERS]
        if bench.get("no_corners") and ran == ["tt"]:
            cells = [f"one run: {cells[0]}", "-", "-"]
        if status == "stretch":
            shown = "stretch: " + text.split(":")[0]
        else:
            shown = STATUS.get(status, status)
            if status != "pass":
                shown += f": {text}"
        lines.append([f"`{row['name']}` ({row['figure']})", limit_text(row), *cells,
                      row_view(folder, row, ran), shown])
    goal_items = {item.get("name"): item for item in report["checks"].get("goals", {}).get("items", [])
                  if isinstance(item, dict)}
    for goal in goals:
        bounded = "min" in goal or "max" in goal
        item = goal_items.get(goal["figure"])
        value = report.get("figures", {}).get(goal["figure"])
        if bounded and item is None:
            raise TableError(f"{folder / 'report.json'}: no item of goal {goal['figure']} ({config})")
        shown = STATUS.get(item.get("status"), item.get("status")) if item else "computed, no bound"
        if item and item.get("status") != "pass":
            shown += f": {item.get('text', '')}"
        number = "-" if value is None else f"{value:.6g}"
        lines.append([f"goal `{goal['figure']}`", limit_text(goal), f"{number} (over the corners)", "", "",
                      f"formula of rows: {goal.get('value', goal['figure'])}", shown])
    for check in ("drc", "lvs"):
        for item in report["checks"].get(check, {}).get("items", []):
            if isinstance(item, dict):
                lines.append([f"{check.upper()} of `{item.get('name')}`", "no violation" if check == "drc" else
                              "matches the schematic", item.get("text", ""), "", "", "layout",
                              STATUS.get(item.get("status"), item.get("status"))])
    return name, report["verdict"], lines, folder / "report.json"


def check_inputs(report_path, root):
    """Each input that report.json hashes and the tree holds has the same sha256; else TableError."""
    report = json.loads(report_path.read_text())
    for name, digest in (report.get("inputs") or {}).items():
        path = root / name
        if path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise TableError(f"{report_path}: {name} differs from the run's (the run is not of this tree; "
                             f"name its commit with --commit)")


def table(configs, runs, root, commit=None):
    """The markdown: the line naming the run, then the table."""
    parts = [config_rows(config, runs, root) for config in configs]
    if commit is None:
        for _, _, _, report_path in parts:
            check_inputs(report_path, root)
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise TableError(f"git rev-parse in {root} failed: {done.stderr.strip()}; give --commit")
        commit = done.stdout.strip()
    dates = sorted(datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc) for *_, p in parts)
    verdicts = ", ".join(f"{name} SIGNOFF {verdict}" for name, verdict, _, _ in parts)
    out = [f"Sign-off run of {commit} (`signoff run`, report.json of {dates[-1]:%Y-%m-%d %H:%M} UTC): {verdicts}. "
           f"Made by scripts/results_table.py; views as that script decides them.", "",
           "| Row (figure) | Limit | tt | slow | fast | View | Status |", "|---|---|---|---|---|---|---|"]
    for name, _, lines, _ in parts:
        out.append(f"| **{name}** | | | | | | |")
        for cells in lines:
            out.append("| " + " | ".join(str(c).replace("|", "/").replace("\n", " ") for c in cells) + " |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("configs", nargs="*", default=CONFIGS)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="the folder of the run folders")
    parser.add_argument("--root", default=str(ROOT), help="the project's root (configurations, inputs)")
    parser.add_argument("--commit", help="the run's commit, where the tree is not the run's")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(args.configs, Path(args.runs), Path(args.root), args.commit))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
