"""Reading the reports of the controller's OpenROAD flow (flow/run.py): the sessions of
flow/report.tcl on the final layout, the constraints that the timer held (write_sdc), and the
detailed router's metrics.

flow/report.tcl puts each report between `=== emilc begin NAME` and `=== emilc end NAME`. Every
function raises MeasureError when its input is missing, a section is missing or empty, or a line
that should carry a figure cannot be read; none returns a number that was not printed (no
default, no zero for a missing report).
"""

import json
import math
import re

from emilc_meas import MeasureError

_BEGIN = re.compile(r"^=== emilc begin (\S+)\s*$")
_END = re.compile(r"^=== emilc end (\S+)\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {word!r}")
    return value


def sections(text, source="report"):
    """{name: [lines]} of the `=== emilc begin/end NAME` sections. A section opened twice, never
    closed, closed without being opened, or nested raises MeasureError."""
    if not text:
        raise MeasureError(f"{source}: no output")
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        begin = _BEGIN.match(line)
        end = _END.match(line)
        if begin:
            if current is not None:
                raise MeasureError(f"{source}:{number}: section {begin.group(1)} opened inside {current}")
            current = begin.group(1)
            if current in found:
                raise MeasureError(f"{source}:{number}: section {current} printed twice")
            found[current] = []
        elif end:
            if end.group(1) != current:
                raise MeasureError(f"{source}:{number}: section {end.group(1)} closed but {current} is open")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise MeasureError(f"{source}: section {current} never closed (the session stopped in it?)")
    return found


def section(text, name, source="report"):
    """The lines of one section; a missing or empty section raises MeasureError."""
    found = sections(text, source)
    if name not in found:
        raise MeasureError(f"{source}: no section {name}")
    lines = [line for line in found[name] if line.strip()]
    if not lines:
        raise MeasureError(f"{source}: section {name} is empty")
    return lines


_WORST = re.compile(rf"^worst slack (max|min) (\S+)\s*$")
# An end point line of `report_checks -format end`: PIN (CELL) REQUIRED ACTUAL SLACK (MET|VIOLATED)
_END_POINT = re.compile(rf"^(\S+)(?: \(\S+\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")
_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")


def worst_slack(lines, side, source="report"):
    """The worst (least) slack in ns among the `worst slack max|min X` line and the end points of
    `report_checks -format end` in a section's lines. side is "max" (setup, recovery, max delay)
    or "min" (hold, removal). Needs the worst-slack line, at least one path group, and each end
    point's MET/VIOLATED tag to agree with its slack's sign; any other line under a group's table
    that is not an end point raises MeasureError."""
    if side not in ("max", "min"):
        raise MeasureError(f"{source}: unknown side {side!r}")
    group_tag = "max_delay/setup" if side == "max" else "min_delay/hold"
    slacks = []
    worst_line = None
    groups = 0
    in_table = False
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        match = _WORST.match(stripped)
        if match:
            if match.group(1) != side:
                raise MeasureError(f"{source}: worst slack {match.group(1)} where {side} was asked for")
            if worst_line is not None:
                raise MeasureError(f"{source}: two worst slack {side} lines")
            worst_line = _number(match.group(2), source)
            slacks.append(worst_line)
            continue
        group = _GROUP.match(stripped)
        if group:
            if group.group(1) != group_tag:
                raise MeasureError(f"{source}: {group.group(1)} group in the {side} section")
            groups += 1
            in_table = False
            continue
        if re.match(r"^-{10,}$", stripped):
            in_table = True
            continue
        if stripped.startswith(("Required", "Endpoint", "Delay")) and not in_table:
            continue
        if in_table:
            point = _END_POINT.match(stripped)
            if not point:
                raise MeasureError(f"{source}: unreadable end point line: {stripped!r}")
            slack = _number(point.group(4), source)
            _number(point.group(2), source)
            _number(point.group(3), source)
            if (point.group(5) == "MET") != (slack >= 0):
                raise MeasureError(f"{source}: slack {slack} tagged {point.group(5)}: {stripped!r}")
            slacks.append(slack)
            continue
        raise MeasureError(f"{source}: unread line: {stripped!r}")
    if worst_line is None:
        raise MeasureError(f"{source}: no `worst slack {side}` line")
    if groups == 0 or len(slacks) < 2:
        raise MeasureError(f"{source}: no path group with an end point")
    return min(slacks)


_CHECK = re.compile(r"^\s*(-?\d+\.\d+|-?\d+)\s+(\S+)\s+library (recovery|removal) time\s*$")
_SLACK = re.compile(rf"^\s*({_NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")


def async_check(lines, kind, source="report"):
    """The slack in ns of a full recovery or removal path (report_checks -path_group
    asynchronous): the path must show its `library recovery|removal time` line and one slack line.
    A section with no such check (the reset pins untimed) raises MeasureError."""
    if kind not in ("recovery", "removal"):
        raise MeasureError(f"{source}: unknown check {kind!r}")
    text = "\n".join(lines)
    if f"({kind} check against" not in text:
        raise MeasureError(f"{source}: no {kind} check in the report")
    if not any(re.search(rf"library {kind} time\s*$", line) for line in lines):
        raise MeasureError(f"{source}: no library {kind} time line")
    found = [m for m in (_SLACK.match(line) for line in lines) if m]
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} slack lines in the {kind} path, not 1")
    slack = _number(found[0].group(1), source)
    if (found[0].group(2) == "MET") != (slack >= 0):
        raise MeasureError(f"{source}: slack {slack} tagged {found[0].group(2)}")
    return slack


_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations?\.?\s*$")


def antenna_violations(lines, source="report"):
    """Nets with an antenna violation, from check_antennas' `Found N net violations` line (the pin
    count must be there too, and zero when the net count is)."""
    counts = {}
    for line in lines:
        match = _ANTENNA.search(line)
        if match:
            kind = match.group(3)
            if kind in counts:
                raise MeasureError(f"{source}: two antenna {kind} counts")
            counts[kind] = int(match.group(2))
    if "net" not in counts or "pin" not in counts:
        raise MeasureError(f"{source}: no antenna net and pin counts")
    if counts["net"] == 0 and counts["pin"] != 0:
        raise MeasureError(f"{source}: {counts['pin']} pin violations on 0 nets")
    return counts["net"]


_DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


def derate_pct(sdc_text, source="sdc"):
    """The derate in % that the timer held, from write_sdc's set_timing_derate lines: the least of
    (1 - early) and (late - 1) over cell and net delays, each of the four needed. A line without
    -cell_delay or -net_delay covers both."""
    if not sdc_text:
        raise MeasureError(f"{source}: no constraints written")
    factors = {}
    for line in sdc_text.splitlines():
        match = _DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).replace("\\", " ").split()
        sides = [w[1:] for w in words if w in ("-early", "-late")]
        kinds = [w[1:] for w in words if w in ("-cell_delay", "-net_delay")]
        other = [w for w in words if w.startswith("-") and w[1:] not in ("early", "late", "cell_delay", "net_delay", "rise", "fall", "data", "clock")]
        values = [w for w in words if not w.startswith("-") or re.fullmatch(_NUMBER, w)]
        if len(sides) != 1 or other or len(values) != 1:
            raise MeasureError(f"{source}: unread derate line: {line.strip()!r}")
        value = _number(values[0], source)
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors.setdefault((sides[0], kind), []).append(value)
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"-{s} {k}" for s, k in needed if (s, k) not in factors]
    if missing:
        raise MeasureError(f"{source}: no derate {', '.join(missing)}")
    margins = []
    for (side, kind), values in factors.items():
        for value in values:
            margins.append((1.0 - value) if side == "early" else (value - 1.0))
    return round(100.0 * min(margins), 6)


def route_violations(metrics_text, source="route metrics"):
    """The detailed router's violations left, from its metrics (5_2_route.json, key
    detailedroute__route__drc_errors): a whole number, which must be there."""
    if not metrics_text:
        raise MeasureError(f"{source}: no metrics")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source}: not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasureError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{source}: {key} = {value!r} is not a count")
    return value


_AREA = re.compile(rf"^Design area ({_NUMBER}) um\^2 ({_NUMBER})% utilization\.\s*$")
_USAGE = re.compile(rf"^\s*(\S.*?)\s+(\d+)\s+({_NUMBER})\s*$")


def design_area(lines, source="report"):
    """The cells' area in um2 from report_design_area."""
    found = [m for m in (_AREA.match(line.strip()) for line in lines) if m]
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} design area lines, not 1")
    return _number(found[0].group(1), source)


def cell_count(lines, source="report"):
    """Cells from report_cell_usage: the Total row less the physical-only `Fill cell` and `Tap
    cell` rows where printed (antenna diodes, buffers and clock buffers count). The rows must add
    up to the Total."""
    rows = {}
    header = False
    for line in lines:
        if line.strip().startswith("Cell type report"):
            header = True
            continue
        if not header:
            continue
        match = _USAGE.match(line)
        if not match:
            raise MeasureError(f"{source}: unread cell usage line: {line.strip()!r}")
        name = match.group(1)
        if name in rows:
            raise MeasureError(f"{source}: cell usage row {name} twice")
        rows[name] = int(match.group(2))
        if name == "Total":
            break
    if "Total" not in rows:
        raise MeasureError(f"{source}: no Total row in the cell usage")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise MeasureError(f"{source}: cell usage rows add up to {sum(rows.values())}, Total {total}")
    return total - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def total_power_mw(lines, source="report"):
    """Total power in mW from report_power's `Total` row (internal, switching, leakage, total in
    W, then the share)."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0] == "Total":
            if len(words) != 6 or not words[5].endswith("%"):
                raise MeasureError(f"{source}: unread power Total line: {line.strip()!r}")
            values = [_number(w, source) for w in words[1:5]]
            if abs(values[0] + values[1] + values[2] - values[3]) > 1e-3 * abs(values[3]) + 1e-12:
                raise MeasureError(f"{source}: power Total's parts do not add up: {line.strip()!r}")
            found.append(values[3])
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} power Total lines, not 1")
    if found[0] <= 0:
        raise MeasureError(f"{source}: total power {found[0]} W")
    return found[0] * 1e3
