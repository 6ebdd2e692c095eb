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


def _slack_tables(lines, side, source):
    """(the `worst slack` line's value, {group: [end point slacks]}) of a setup or hold section:
    the checks that worst_slack and group_slacks describe."""
    if side not in ("max", "min"):
        raise MeasureError(f"{source}: unknown side {side!r}")
    group_tag = "max_delay/setup" if side == "max" else "min_delay/hold"
    groups = {}
    worst_line = None
    current = None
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
            continue
        group = _GROUP.match(stripped)
        if group:
            if group.group(1) != group_tag:
                raise MeasureError(f"{source}: {group.group(1)} group in the {side} section")
            current = group.group(2).strip()
            if current in groups:
                raise MeasureError(f"{source}: path group {current} printed twice")
            groups[current] = []
            in_table = False
            continue
        if re.match(r"^-{10,}$", stripped):
            if current is None:
                raise MeasureError(f"{source}: a table outside any path group")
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
            groups[current].append(slack)
            continue
        raise MeasureError(f"{source}: unread line: {stripped!r}")
    if worst_line is None:
        raise MeasureError(f"{source}: no `worst slack {side}` line")
    if not any(groups.values()):
        raise MeasureError(f"{source}: no path group with an end point")
    empty = [name for name, slacks in groups.items() if not slacks]
    if empty:
        raise MeasureError(f"{source}: path group {empty[0]} with no end point")
    return worst_line, groups


def worst_slack(lines, side, source="report"):
    """The worst (least) slack in ns among the `worst slack max|min X` line and the end points of
    `report_checks -format end` in a section's lines. side is "max" (setup, recovery, max delay)
    or "min" (hold, removal). Needs the worst-slack line, at least one path group, and each end
    point's MET/VIOLATED tag to agree with its slack's sign; any other line under a group's table
    that is not an end point raises MeasureError."""
    worst_line, groups = _slack_tables(lines, side, source)
    return min([worst_line] + [slack for slacks in groups.values() for slack in slacks])


def group_slacks(lines, side, source="report"):
    """{path group: its worst (least) end point slack in ns} from the same section as
    worst_slack (report_checks -format end, one table a group); the same checks. A group printed
    twice or with no end point raises MeasureError."""
    _, groups = _slack_tables(lines, side, source)
    return {name: min(slacks) for name, slacks in groups.items()}


def slack_by_part(group_slack, parts, source="report"):
    """{part: worst slack} over named sets of path groups, parts being {part: (group, ...)}:
    each part's least slack over its groups. Every group of every part must be there, and every
    group found must belong to a part (a group that no part names would go unjudged): otherwise
    MeasureError."""
    known = {group for groups in parts.values() for group in groups}
    unknown = sorted(set(group_slack) - known)
    if unknown:
        raise MeasureError(f"{source}: path group {unknown[0]} belongs to no part of the report")
    result = {}
    for part, groups in parts.items():
        missing = [group for group in groups if group not in group_slack]
        if missing:
            raise MeasureError(f"{source}: no path group {missing[0]} (part {part})")
        result[part] = min(group_slack[group] for group in groups)
    return result


_SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.\s*$")
_SETUP_PIN = re.compile(r"^  (\S+)\s*$")


def check_setup_counts(lines, source="report"):
    """{kind: count} from `check_setup -verbose` and the line `check_setup done` after it
    (flow/report.tcl): each kind is a `Warning: There are N KIND.` line (unconstrained
    endpoints, unclocked register/latch pins, combinational loops, ...), its N pins listed below
    it, indented. The counts of kinds found, 0 for none; the key "unconstrained_endpoints" is always
    there, and "other" sums every other kind. A line of another form, a count that does not match
    the pins listed, or no `check_setup done` line (a report cut off) raises MeasureError."""
    kinds = {}
    current = None
    done = False
    for line in lines:
        if not line.strip():
            continue
        if done:
            raise MeasureError(f"{source}: a line after `check_setup done`: {line.strip()!r}")
        if line.strip() == "check_setup done":
            done = True
            continue
        warning = _SETUP_WARNING.match(line.strip()) if not line.startswith(" ") else None
        if warning:
            kind = warning.group(2).strip()
            if kind in kinds:
                raise MeasureError(f"{source}: check_setup kind {kind!r} printed twice")
            kinds[kind] = [int(warning.group(1)), 0]
            current = kind
            continue
        pin = _SETUP_PIN.match(line)
        if pin and current is not None:
            kinds[current][1] += 1
            continue
        raise MeasureError(f"{source}: unread check_setup line: {line.strip()!r}")
    if not done:
        raise MeasureError(f"{source}: no `check_setup done` line (the report was cut off?)")
    counts = {"unconstrained_endpoints": 0, "other": 0}
    for kind, (count, pins) in kinds.items():
        if count != pins:
            raise MeasureError(f"{source}: check_setup says {count} {kind}, lists {pins}")
        if count == 0:
            raise MeasureError(f"{source}: check_setup warning with a count of 0: {kind!r}")
        if re.fullmatch(r"unconstrained endpoints?", kind):
            counts["unconstrained_endpoints"] += count
        else:
            counts["other"] += count
            counts[kind] = count
    return counts


_ELECTRICAL_KINDS = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}
_VIOLATOR = re.compile(rf"^(\S+)\s+({_NUMBER})\s+({_NUMBER})\s+(?:({_NUMBER})\s+)?\(VIOLATED\)\s*$")
_VIOLATION_COUNT = re.compile(r"^violation_count (max_slew|max_capacitance|max_fanout) (\S+)\s*$")


def electrical_counts(lines, source="report"):
    """{"max_slew": N, "max_capacitance": N, "max_fanout": N}: the pins over Liberty's limits,
    from `report_check_types -violators` (a `max slew`, `max capacitance` or `max fanout` title,
    a `Pin Limit ...` header, dashes, then a row `PIN LIMIT VALUE SLACK (VIOLATED)` for each
    violator) and the timer's own count of each kind after it (`violation_count KIND N`, each
    printed once). The rows of each kind must number its count; a kind's count missing, a table
    of a kind with no count, a row that does not read, or any other line raises MeasureError."""
    rows = {}
    counts = {}
    current = None
    header = False
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        count = _VIOLATION_COUNT.match(stripped)
        if count:
            kind = count.group(1)
            if kind in counts:
                raise MeasureError(f"{source}: violation_count {kind} printed twice")
            if not re.fullmatch(r"\d+", count.group(2)):
                raise MeasureError(f"{source}: violation_count {kind} is not a count: {count.group(2)!r}")
            counts[kind] = int(count.group(2))
            current = None
            continue
        if stripped in _ELECTRICAL_KINDS:
            current = _ELECTRICAL_KINDS[stripped]
            if current in rows:
                raise MeasureError(f"{source}: {stripped} table printed twice")
            rows[current] = 0
            header = False
            continue
        if current is not None and stripped.startswith("Pin ") and not header:
            header = True
            continue
        if current is not None and header and re.fullmatch(r"-{10,}", stripped):
            continue
        violator = _VIOLATOR.match(stripped)
        if violator and current is not None and header:
            for index in (2, 3, 4):
                if violator.group(index) is not None:
                    _number(violator.group(index), source)
            rows[current] += 1
            continue
        raise MeasureError(f"{source}: unread line in the electrical report: {stripped!r}")
    result = {}
    for kind in _ELECTRICAL_KINDS.values():
        if kind not in counts:
            raise MeasureError(f"{source}: no violation_count {kind}")
        if rows.get(kind, 0) != counts[kind]:
            raise MeasureError(f"{source}: {rows.get(kind, 0)} {kind} violators listed, the timer counts {counts[kind]}")
        result[kind] = counts[kind]
    return result


def most(by_corner, source="report"):
    """{kind: the largest count over the corners} of {corner: {kind: count}}: every corner must
    give every kind that any corner gives."""
    if not by_corner:
        raise MeasureError(f"{source}: no corner")
    kinds = set()
    for counts in by_corner.values():
        kinds |= set(counts)
    result = {}
    for kind in sorted(kinds):
        missing = [corner for corner, counts in by_corner.items() if kind not in counts]
        if missing:
            raise MeasureError(f"{source}: no {kind} count at {missing[0]}")
        result[kind] = max(counts[kind] for counts in by_corner.values())
    return result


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


def derates(sdc_text, source="sdc"):
    """{"data": %, "clock": %}: the derate that the timer held on data paths and on clock paths,
    from write_sdc's set_timing_derate lines; each the least of (1 - early) and (late - 1) over
    cell and net delays, all four of (early, late) x (cell, net) needed for each path type. A line
    without -cell_delay or -net_delay covers both, one without -data or -clock covers both path
    types; a data-only derate leaves the clock's missing (MeasureError), never counted as both."""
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
        paths = [w[1:] for w in words if w in ("-data", "-clock")]
        other = [w for w in words if w.startswith("-") and not re.fullmatch(_NUMBER, w)
                 and w[1:] not in ("early", "late", "cell_delay", "net_delay", "rise", "fall", "data", "clock")]
        values = [w for w in words if not w.startswith("-") or re.fullmatch(_NUMBER, w)]
        if len(sides) != 1 or other or len(values) != 1:
            raise MeasureError(f"{source}: unread derate line: {line.strip()!r}")
        value = _number(values[0], source)
        for path in paths or ["data", "clock"]:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors.setdefault((path, sides[0], kind), []).append(value)
    result = {}
    for path in ("data", "clock"):
        needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
        missing = [f"-{s} -{k}" for s, k in needed if (path, s, k) not in factors]
        if missing:
            raise MeasureError(f"{source}: no {path} derate {', '.join(missing)}")
        margins = []
        for side, kind in needed:
            for value in factors[(path, side, kind)]:
                margins.append((1.0 - value) if side == "early" else (value - 1.0))
        result[path] = round(100.0 * min(margins), 6)
    return result


_CLOCK = re.compile(r"^create_clock\s+(.*)$")
_CLOCK_WAVEFORM = re.compile(r"-waveform\s+\{[^{}]*\}")
_CLOCK_SOURCES = re.compile(r"\[get_ports\s+\{?[^\[\]]*\}?\]\s*$")


def clock_periods(sdc_text, source="sdc"):
    """{clock: period in ns} from write_sdc's create_clock lines (`create_clock -name ckm -period
    6.3000 [get_ports {ckm}]`, a -waveform {...} beside them or not). A create_clock line without
    exactly one -name and one -period and its port, with any other option, or whose period is no
    positive number, a clock defined twice, or no create_clock at all: MeasureError."""
    if not sdc_text:
        raise MeasureError(f"{source}: no constraints written")
    periods = {}
    for line in sdc_text.splitlines():
        match = _CLOCK.match(line.strip())
        if not match:
            continue
        rest = _CLOCK_SOURCES.sub("", _CLOCK_WAVEFORM.sub("", match.group(1).replace("\\", " ")))
        words = rest.split()
        names = [words[i + 1] for i, w in enumerate(words[:-1]) if w == "-name"]
        values = [words[i + 1] for i, w in enumerate(words[:-1]) if w == "-period"]
        options = [w for w in words if w.startswith("-") and not re.fullmatch(_NUMBER, w)]
        if len(names) != 1 or len(values) != 1 or sorted(options) != ["-name", "-period"] or len(words) != 4:
            raise MeasureError(f"{source}: unread create_clock line: {line.strip()!r}")
        period = _number(values[0], source)
        if period <= 0:
            raise MeasureError(f"{source}: clock {names[0]}: period {period} ns is not positive")
        if names[0] in periods:
            raise MeasureError(f"{source}: clock {names[0]} is defined twice")
        periods[names[0]] = period
    if not periods:
        raise MeasureError(f"{source}: no create_clock line")
    return periods


def loosest_period(periods, clocks, source="sdc"):
    """The greatest period (ns) among the named clocks of clock_periods' {clock: period}: the
    loosest of them, which a bound on how fast they may run judges. A clock that is missing:
    MeasureError."""
    missing = [clock for clock in clocks if clock not in periods]
    if missing:
        raise MeasureError(f"{source}: no clock {', '.join(missing)}")
    return max(periods[clock] for clock in clocks)


def derate_pct(sdc_text, source="sdc"):
    """The derate in % that the timer held over data and clock paths alike: the lesser of
    derates()'s two figures (the same checks)."""
    return min(derates(sdc_text, source).values())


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
