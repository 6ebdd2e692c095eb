"""Reading what the logic bench's programs print: the loop model's logic bench (build/.../logic_bench)
and the Icarus reset test (tests/rtl/run_reset_test.sh).

Both print figures as `name = number` lines and anything else as `* ` comment lines. Every
function raises MeasureError when its input is missing, garbled or lacks a figure asked for; none
returns a number that was not printed.
"""

import math
import re

from emilc_meas import MeasureError

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_figures(text, names, source="output"):
    """{name: float} for each of names, from lines `name = number`. Blank lines and lines starting
    with `* ` are comments; any other line, a name printed twice, a value that is not a finite
    number, or a name missing, raises MeasureError."""
    if text is None:
        raise MeasureError(f"{source}: no output")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("* ") or line == "*":
            continue
        match = _FIGURE.match(line)
        if not match:
            raise MeasureError(f"{source}:{number}: neither a figure nor a comment: {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}:{number}: not finite: {line!r}")
        if name in found:
            raise MeasureError(f"{source}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def count_figure(text, name, source="output"):
    """A figure that counts something: a whole number, not negative."""
    value = parse_figures(text, [name], source)[name]
    if value < 0 or value != int(value):
        raise MeasureError(f"{source}: {name} = {value} is not a count")
    return int(value)


def failed_checks(text):
    """The `* FAIL ...` lines of the logic bench's output, in order."""
    if text is None:
        raise MeasureError("logic bench: no output")
    return [line[2:] for line in text.splitlines() if line.startswith("* FAIL ")]


def logic_figures(text):
    """failures and calfail_raised of the logic bench, checked against each other: failures is the
    number of its `* FAIL` lines, calfail_raised is 0 or 1."""
    fig = parse_figures(text, ["failures", "calfail_raised", "checks", "cases"], "logic bench")
    for name in ("failures", "checks", "cases"):
        if fig[name] < 0 or fig[name] != int(fig[name]):
            raise MeasureError(f"logic bench: {name} = {fig[name]} is not a count")
    if fig["calfail_raised"] not in (0.0, 1.0):
        raise MeasureError(f"logic bench: calfail_raised = {fig['calfail_raised']} is neither 0 nor 1")
    if fig["checks"] == 0 or fig["cases"] == 0:
        raise MeasureError("logic bench: no case or no check ran")
    listed = len(failed_checks(text))
    if listed != fig["failures"]:
        raise MeasureError(f"logic bench: failures = {int(fig['failures'])} but {listed} failed checks listed")
    return {name: int(value) for name, value in fig.items()}
