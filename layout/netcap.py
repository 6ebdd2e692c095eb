"""The capacitance on named nets of an extracted netlist (capacitors only).

    python3 layout/netcap.py NETLIST NET [NET ...]        every capacitor on each net, fF
    python3 layout/netcap.py NETLIST --pair A B           the capacitors between A and B, fF

For each net the sum of every capacitor element (a line whose name starts with C) with one
terminal on that net and the other elsewhere: to ground, to a supply or coupling to another
signal all count, as they load the net when the rest is quiet. A capacitor from a net to itself
adds nothing. Prints one line a net, `NET total_fF to_worst_neighbour worst_neighbour_fF`.

Raises NetcapError on a missing or empty file, a capacitor line with fewer than three fields or a
value it cannot read, and a net named that no capacitor touches (a misspelt net must fail, not
read 0)."""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetcapError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit ('1.9p', '2e-15', '3.1fF'), a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise NetcapError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def capacitors(path):
    """[(a, b, farads)] of every capacitor line of the netlist file (continuations joined)."""
    p = Path(path)
    if not p.is_file():
        raise NetcapError(f"{path}: no such file")
    lines = []
    for raw in p.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    if not any(s.strip() for s in lines):
        raise NetcapError(f"{path}: empty")
    caps = []
    for s in lines:
        f = s.split()
        if not f or not f[0][0] in "cC":
            continue
        if len(f) < 4:
            raise NetcapError(f"{path}: capacitor line too short: {s!r}")
        value = f[3]
        if "=" in value:
            raise NetcapError(f"{path}: capacitor without a plain value: {s!r}")
        caps.append((f[1], f[2], spice_number(value)))
    return caps


def net_totals(caps, nets):
    """{net: (total F, {other net: F})} for each named net; a net no capacitor touches fails."""
    out = {}
    for n in nets:
        by = {}
        for a, b, c in caps:
            if a == b:
                continue
            if a == n:
                by[b] = by.get(b, 0.0) + c
            elif b == n:
                by[a] = by.get(a, 0.0) + c
        if not by:
            raise NetcapError(f"net {n!r}: no capacitor on it")
        out[n] = (sum(by.values()), by)
    return out


def pair(caps, a, b):
    """the capacitance between nets a and b (F); fails when there is none"""
    tot = sum(c for x, y, c in caps if {x, y} == {a, b} and x != y)
    if tot == 0.0:
        raise NetcapError(f"no capacitor between {a!r} and {b!r}")
    return tot


def main(argv):
    if len(argv) >= 4 and argv[1] == "--pair":
        caps = capacitors(argv[0])
        print(f"{argv[2]} {argv[3]} {pair(caps, argv[2], argv[3]) * 1e15:.2f}")
        return 0
    if len(argv) < 2:
        raise NetcapError("usage: netcap.py NETLIST NET [NET ...] | NETLIST --pair A B")
    caps = capacitors(argv[0])
    for n, (tot, by) in net_totals(caps, argv[1:]).items():
        worst = max(by, key=by.get)
        print(f"{n} {tot * 1e15:.2f} {worst} {by[worst] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except NetcapError as e:
        print(f"netcap: {e}", file=sys.stderr)
        sys.exit(1)
