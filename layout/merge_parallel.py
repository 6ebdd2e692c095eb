"""Merges the parallel MOS fingers of an extracted netlist into one instance each, for simulation.

    python3 layout/merge_parallel.py IN.spice OUT.spice

Magic extracts every gate stripe of a drawn transistor as a device of its own: the injector's
40-finger tail becomes 40 instances, and a ring whose DAC units are fingers becomes some two
thousand. ngspice evaluates every instance, so the benches would run several times longer on the
same circuit. This writes the same netlist with each set of parallel MOS fingers as one instance
with m = their number:

- parallel: the same kit MOS model, gate and bulk, the same source and drain nets (either way
  round: the kit's MOS are symmetric), and the same w, l and other parameters but the junction
  figures ad, as, pd, ps;
- the merged instance keeps the first finger's name and orientation; the kit's MOS subcircuit
  passes m to the model as mult, which multiplies the junction figures it is given, so the merged
  figures are the fingers' mean: for each node, sum over the fingers of the area (or perimeter)
  on that node, divided by m. The junction charge on every node is the fingers' sum, unchanged;
- a MOS whose four terminals are one net (a dummy with gate, source, drain and bulk on vss) is
  left out: it carries no current, and every charge it holds lies between that net and itself;
- MOS whose source, drain and bulk are one net (a gate used as a capacitor, a dummy with its
  gate on another net) merge by model, gate, that net and their other parameters whatever their
  junction figures: every junction they have lies between that net and itself, so the figures
  change nothing; the merged instance keeps the fingers' mean;
- any other finger whose source and drain are one net, every other device and every capacitor
  pass unchanged, in their order.

The output says that it is generated and from which file. Raises MergeError on a missing or empty
file, a netlist with no .subckt, a MOS line without w or l, a number it cannot read, and two
elements of one name."""

import re
import sys
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix ('1.9p', '10.38u', '2e-15'), as a float."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(words):
    """(name, [d, g, s, b], model, {param: text}) of a kit MOS instance line, or None."""
    plain = [w for w in words if "=" not in w]
    if len(plain) != 6 or plain[5].lower() not in KIT_MOS:
        return None
    params = {}
    for w in words:
        if "=" in w:
            key, value = w.split("=", 1)
            params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise MergeError(f"{words[0]}: a {plain[5]} without w or l")
    return plain[0], plain[1:5], plain[5].lower(), params


def merge(text, source="the input"):
    """The merged netlist text (see the module's comment)."""
    if not text.strip():
        raise MergeError(f"{source} is empty")
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} has no .subckt")
    names = set()
    dropped = 0          # MOS with all four terminals on one net, left out
    groups = {}          # key -> index in out of the merged instance's record
    out = []             # each a str, or a dict for a merged MOS
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        name = words[0].lower()
        if name in names:
            raise MergeError(f"{source}: two elements named {words[0]}")
        names.add(name)
        mos = parse_mos(words) if name.startswith("x") else None
        if mos is None:
            out.append(line)
            continue
        inst, (d, g, s, b), model, params = mos
        if d == s == b == g:
            dropped += 1
            continue
        if d == s and s != b:
            out.append(line)
            continue
        mult = spice_number(params.get("m", "1"))
        junction = {k: spice_number(params.get(k, "0")) for k in JUNCTION}
        spice_number(params["w"]), spice_number(params["l"])     # both must read as numbers
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION and k != "m"))
        key = (model, g, b, tuple(sorted((d, s))), rest)
        if d == s == b:
            key = key + ("one-net",)
        if key in groups:
            rec = out[groups[key]]
            same = (d, s) == (rec["d"], rec["s"])
            # the area and perimeter on the record's drain node and on its source node
            rec["ad"] += mult * (junction["ad"] if same else junction["as"])
            rec["as"] += mult * (junction["as"] if same else junction["ad"])
            rec["pd"] += mult * (junction["pd"] if same else junction["ps"])
            rec["ps"] += mult * (junction["ps"] if same else junction["pd"])
            rec["m"] += mult
            rec["fingers"] += 1
            continue
        rec = {"name": inst, "d": d, "g": g, "s": s, "b": b, "model": model, "rest": rest, "m": mult,
               "fingers": 1, "has_junction": any(k in params for k in JUNCTION)}
        for k in JUNCTION:
            rec[k] = mult * junction[k]
        groups[key] = len(out)
        out.append(rec)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        if item["fingers"] == 1 and item["m"] == 1:
            junction = " ".join(f"{k}={item[k]:.6g}" for k in JUNCTION) if item["has_junction"] else ""
        else:
            junction = " ".join(f"{k}={item[k] / item['m']:.6g}" for k in JUNCTION) if item["has_junction"] else ""
        rest = " ".join(f"{k}={v}" for k, v in item["rest"])
        m = f" m={item['m']:.6g}" if item["m"] != 1 else ""
        text_out.append(f"{item['name']} {item['d']} {item['g']} {item['s']} {item['b']} {item['model']} "
                        f"{junction} {rest}{m}".replace("  ", " "))
    if dropped:
        text_out.insert(0, f"* {dropped} MOS with all four terminals on one net left out (no current, no charge)")
    return "\n".join(text_out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: python3 layout/merge_parallel.py IN.spice OUT.spice")
    src = Path(argv[1])
    if not src.is_file():
        raise MergeError(f"no netlist {src}")
    text = merge(src.read_text(), str(src))
    head = (f"* generated by layout/merge_parallel.py from {src.name} (Magic's extraction): parallel MOS\n"
            f"* fingers merged into one instance each (m); do not edit\n")
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(head + text)
    before = sum(1 for line in logical_lines(src.read_text()) if line[:1].lower() == "x")
    after = sum(1 for line in text.splitlines() if line[:1].lower() == "x")
    print(f"merge_parallel: {src} -> {argv[2]}: {before} device instances -> {after}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as err:
        print(f"merge_parallel: {err}", file=sys.stderr)
        sys.exit(1)
