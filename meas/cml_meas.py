"""Measurements of the CML output path (dividers, converter, spine) in its development benches.

- edge_wander / edge_sensitivity: how far a clock's edges move from a straight time grid while a
  tone (common mode, supply) is applied, in ps per mV of the tone's peak-to-peak amplitude.
- kit_devices / safe_area / worst_rows: every kit transistor inside a bench instance (at any
  depth of nested subcircuits), and the largest voltages (and HBT current per emitter) that a
  transient puts on it, against the device ratings that the project uses.
- hbt_peak_saves / hbt_peak_commands / read_hbt_peaks / peak_worst: the same HBT peaks (VCE,
  |Ic| per emitter) taken inside ngspice over a long run, whose waveforms are not written out.

Every function raises MeasureError when its input is missing, garbled or too short to answer.
Command line (prints `name = number` figures, other lines start with `* `):
    python3 meas/cml_meas.py wander DATA VECTOR LEVEL TONE_PP_V AFTER_S [--tag SUFFIX]
    python3 meas/cml_meas.py safe-area DECK DATA AFTER_S INSTANCE [INSTANCE ...] [--tag SUFFIX]
(SUFFIX is appended to every figure name.)
DATA is an ngspice wrdata file (wr_vecnames, wr_singlescale); DECK the deck that made it.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from emilc_meas import MeasureError, crossings, read_wrdata  # noqa: E402

# Ratings used by the project: npn13G2 BVCEO 1.6 V with 0.15 V kept in hand, 3 mA per emitter
# (the model's validity), VCE above 0.4 V (the model's measured range, below it the device
# saturates); sg13_lv MOS 1.2 V + 10 %, sg13_hv MOS 3.3 V.
LIMITS = {"hbt_vce_max": 1.45, "hbt_vce_min": 0.4, "hbt_ic_per_nx": 3e-3, "lv": 1.32, "hv": 3.3}

KIT = {"npn13g2": "hbt", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv",
       "sg13_hv_pmos": "hv"}
PORTS = {"hbt": ("c", "b", "e", "bn"), "lv": ("d", "g", "s", "b"), "hv": ("d", "g", "s", "b")}


# ---- edge movement under a tone ---------------------------------------------------------------

def edge_wander(t, v, level, edge="rise", after=0.0, min_edges=8):
    """Edges of v at level after `after`, fitted by a straight line (edge k at t0 + k*period).

    Returns {"pp": peak-to-peak residual (s), "rms": rms residual (s), "period": fitted period (s),
    "edges": number of edges}."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    edges = crossings(t, v, level, edge)
    edges = edges[edges >= after]
    if edges.size < min_edges:
        raise MeasureError(f"only {edges.size} {edge} edges after {after:g} s; {min_edges} needed")
    k = np.arange(edges.size)
    slope, start = np.polyfit(k, edges, 1)
    if slope <= 0:
        raise MeasureError("edges do not advance in time")
    gaps = np.diff(edges)
    if np.any(gaps > 1.5 * slope) or np.any(gaps < 0.5 * slope):
        raise MeasureError("a missing or extra edge: the edges are not one a period")
    resid = edges - (start + slope * k)
    return {"pp": float(np.ptp(resid)), "rms": float(np.std(resid)), "period": float(slope),
            "edges": int(edges.size)}


def edge_sensitivity(t, v, level, tone_pp, after=0.0, min_edges=8):
    """Larger of the rising and the falling edges' peak-to-peak movement, in ps per mV of a tone of
    peak-to-peak amplitude tone_pp (V). Returns (ps_per_mv, "rise" or "fall")."""
    if not tone_pp > 0:
        raise MeasureError(f"tone amplitude must be positive, not {tone_pp!r}")
    best = None
    for edge in ("rise", "fall"):
        pp = edge_wander(t, v, level, edge, after, min_edges)["pp"]
        if best is None or pp > best[0]:
            best = (pp, edge)
    return best[0] * 1e12 / (tone_pp * 1e3), best[1]


# ---- safe operating area ----------------------------------------------------------------------

def _logical_lines(text):
    """Deck lines with continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise MeasureError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


# Kit subcircuits that are no transistor and hold none: an instance of one is passed over.
KIT_PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
MAX_DEPTH = 20


def _subcircuits(lines):
    """{name: (ports, body lines as word lists)} of a deck's logical lines; a .subckt without a
    name or without its .ends raises."""
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"garbled .subckt line: {line!r}")
            if current is not None:
                raise MeasureError(f".subckt {words[1]} inside .subckt {current}: nested definitions are not read")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subckts


def kit_devices(deck_text, instance):
    """Kit transistors inside the top-level subcircuit instance `instance` of a deck, at any depth
    of nested subcircuit instances, with their terminals as the data's vector names (ngspice's:
    a node `n` inside instance path `xa.xb` is `xa.xb.n`, a port is the node it is wired to):
    [{"name" (the path, e.g. xtop.xringm.xq1), "kind" (hbt/lv/hv), "model", "nodes", "nx"}].
    An instance of a subcircuit that is neither in the deck, nor a kit transistor, nor a kit
    passive (KIT_PASSIVES) raises, as does a port count that does not match."""
    lines = _logical_lines(deck_text)
    subckts = _subcircuits(lines)
    inst = instance.lower()
    top = [line.split() for line in lines if line.split()[0] == inst]
    if len(top) != 1:
        raise MeasureError(f"instance {instance} found {len(top)} times at the top of the deck")
    words = [w for w in top[0][1:] if "=" not in w]
    if not words or words[-1] not in subckts:
        raise MeasureError(f"instance {instance}: its subcircuit is not defined in the deck")
    devices = []
    _expand(subckts, inst, words[-1], words[:-1], {}, devices, 0)
    if not devices:
        raise MeasureError(f"instance {instance}: no kit transistor inside {words[-1]}")
    return devices


def _expand(subckts, path, name, nodes, outer, devices, depth):
    """Adds the kit transistors of subcircuit `name`, instanced at `path` with its ports on
    `nodes` (already resolved to the data's names), to devices; follows nested instances."""
    if depth > MAX_DEPTH:
        raise MeasureError(f"{path}: subcircuits nested more than {MAX_DEPTH} deep (a loop?)")
    ports, body = subckts[name]
    if len(nodes) != len(ports):
        raise MeasureError(f"instance {path}: {len(nodes)} nodes for {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))

    def node(n):
        if n in ("0", "gnd"):
            return "0"
        return mapping.get(n, f"{path}.{n}")

    for dev in body:
        if not dev[0].startswith("x"):
            continue
        kind = next((KIT[w] for w in dev[1:] if w in KIT), None)
        if kind is not None:
            model_at = next(i for i, w in enumerate(dev) if w in KIT)
            terminals = dev[1:model_at]
            if len(terminals) != 4:
                raise MeasureError(f"{path}.{dev[0]}: {len(terminals)} nodes, a kit transistor has 4")
            params = dict(w.split("=", 1) for w in dev[model_at + 1:] if "=" in w)
            try:
                nx = int(float(params.get("nx", "1")))
            except ValueError:
                raise MeasureError(f"{path}.{dev[0]}: Nx is not a number") from None
            devices.append({"name": f"{path}.{dev[0]}", "kind": kind, "model": dev[model_at],
                            "nodes": dict(zip(PORTS[kind], (node(n) for n in terminals))), "nx": nx})
            continue
        words = [w for w in dev[1:] if "=" not in w]
        if not words:
            raise MeasureError(f"{path}.{dev[0]}: an instance with no subcircuit name")
        sub = words[-1]
        if sub in KIT_PASSIVES:
            continue
        if sub not in subckts:
            raise MeasureError(f"{path}.{dev[0]}: subcircuit {sub} is not defined in the deck")
        _expand(subckts, f"{path}.{dev[0]}", sub, [node(n) for n in words[:-1]], mapping, devices, depth + 1)


def _wave(data, node):
    if node == "0":
        return np.zeros_like(data["time"])
    for key in (node, f"v({node})"):
        if key in data:
            return np.asarray(data[key], float)
    raise MeasureError(f"no vector for node {node} in the data")


def safe_area(data, devices, after=0.0):
    """Per device: the extreme voltages from time `after` to the end of the run. HBT: vce_max,
    vce_min, vbc_max and,
    when the data holds @q.NAME.qnpn13g2[ic], ic_per_nx_max; MOS: vmax, the largest of |vgs|,
    |vgd|, |vds|, |vdb|, |vsb|, |vgb| (and which one). Each row carries "ok" against LIMITS."""
    if "time" not in data:
        raise MeasureError("the data has no time column")
    keep = np.asarray(data["time"]) >= after
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points after {after:g} s")
    rows = []
    for dev in devices:
        v = {port: _wave(data, n)[keep] for port, n in dev["nodes"].items()}
        row = {"name": dev["name"], "kind": dev["kind"]}
        if dev["kind"] == "hbt":
            vce = v["c"] - v["e"]
            row.update(vce_max=float(vce.max()), vce_min=float(vce.min()),
                       vbc_max=float((v["b"] - v["c"]).max()))
            key = f"@q.{dev['name']}.qnpn13g2[ic]"
            if key in data:
                row["ic_per_nx_max"] = float(np.max(np.abs(np.asarray(data[key])[keep]))) / dev["nx"]
            row["ok"] = (row["vce_max"] <= LIMITS["hbt_vce_max"]
                         and row.get("ic_per_nx_max", 0.0) <= LIMITS["hbt_ic_per_nx"])
        else:
            pairs = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vdb": ("d", "b"),
                     "vsb": ("s", "b"), "vgb": ("g", "b")}
            peaks = {k: float(np.max(np.abs(v[a] - v[b]))) for k, (a, b) in pairs.items()}
            which = max(peaks, key=peaks.get)
            row.update(vmax=peaks[which], which=which)
            row["ok"] = row["vmax"] <= LIMITS[dev["kind"]]
        rows.append(row)
    return rows


def worst_rows(rows):
    """The rows that set each worst figure: {"vce_max": row, "vce_min": row, "ic_per_nx_max": row,
    "lv": row, "hv": row} (a key is left out when no device of that kind is present)."""
    out = {}
    hbt = [r for r in rows if r["kind"] == "hbt"]
    if hbt:
        out["vce_max"] = max(hbt, key=lambda r: r["vce_max"])
        out["vce_min"] = min(hbt, key=lambda r: r["vce_min"])
        with_ic = [r for r in hbt if "ic_per_nx_max" in r]
        if with_ic:
            out["ic_per_nx_max"] = max(with_ic, key=lambda r: r["ic_per_nx_max"])
    for kind in ("lv", "hv"):
        mos = [r for r in rows if r["kind"] == kind]
        if mos:
            out[kind] = max(mos, key=lambda r: r["vmax"])
    return out


# ---- HBT peaks computed inside ngspice (a long run whose waveforms are not written out) ------

def _volt(node):
    return None if node == "0" else f"v({node})"


def ic_vector(device):
    """ngspice's name of an npn13G2 instance's collector current (the kit's subcircuit holds one
    VBIC transistor, Qnpn13G2)."""
    return f"@q.{device['name']}.qnpn13g2[ic]"


def hbt_peak_saves(devices):
    """The vectors that hbt_peak_commands reads: each HBT's collector and emitter node and its
    collector current (a node of 0 needs none)."""
    out = []
    for dev in devices:
        if dev["kind"] != "hbt":
            continue
        for port in ("c", "e"):
            vec = _volt(dev["nodes"][port])
            if vec is not None:
                out.append(vec)
        out.append(ic_vector(dev))
    return list(dict.fromkeys(out))


def hbt_peak_commands(devices, tag="soa"):
    """ngspice control lines that, after a transient, print for each HBT one line
    `TAG NAME VCE_MAX IC_ABS_MAX` (V, A) over the whole run; read back by read_hbt_peaks."""
    lines = []
    hbts = [d for d in devices if d["kind"] == "hbt"]
    if not hbts:
        raise MeasureError("no HBT to take peaks of")
    for dev in hbts:
        c, e = _volt(dev["nodes"]["c"]), _volt(dev["nodes"]["e"])
        if c is None and e is None:
            vce = "0 * time"
        elif e is None:
            vce = c
        elif c is None:
            vce = f"-{e}"
        else:
            vce = f"{c} - {e}"
        lines += [f"let soa_v = vecmax({vce})", f"let soa_i = vecmax(abs({ic_vector(dev)}))",
                  f"echo {tag} {dev['name']} $&soa_v $&soa_i"]
    return lines


def read_hbt_peaks(text, devices, tag="soa"):
    """Rows {"name", "nx", "vce_max" (V), "ic_per_nx_max" (A)} for every HBT of devices, from the
    lines that hbt_peak_commands made ngspice print. A device with no line, two lines, or a value
    that is no finite number raises."""
    hbts = {d["name"]: d for d in devices if d["kind"] == "hbt"}
    if not hbts:
        raise MeasureError("no HBT to read peaks of")
    found = {}
    for line in text.splitlines():
        words = re.sub(r"^\s*ngspice \d+ -> ", "", line).split()
        if len(words) < 2 or words[0] != tag or words[1] not in hbts:
            continue
        if len(words) != 4:
            raise MeasureError(f"garbled peak line: {line.strip()!r}")
        try:
            vce, ic = float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"garbled peak line: {line.strip()!r}") from None
        if not (np.isfinite(vce) and np.isfinite(ic)):
            raise MeasureError(f"peak line with no finite value: {line.strip()!r}")
        if words[1] in found:
            raise MeasureError(f"{words[1]}: two peak lines")
        found[words[1]] = (vce, ic)
    missing = sorted(set(hbts) - set(found))
    if missing:
        raise MeasureError(f"{len(missing)} HBTs without a peak line, first {missing[0]}")
    return [{"name": name, "nx": hbts[name]["nx"], "vce_max": found[name][0],
             "ic_per_nx_max": abs(found[name][1]) / hbts[name]["nx"]} for name in hbts]


def peak_worst(rows):
    """(row of the largest vce_max, row of the largest ic_per_nx_max)."""
    if not rows:
        raise MeasureError("no peak rows")
    return max(rows, key=lambda r: r["vce_max"]), max(rows, key=lambda r: r["ic_per_nx_max"])


# ---- command line -----------------------------------------------------------------------------

def _main(argv):
    tag = ""
    if "--tag" in argv:
        at = argv.index("--tag")
        if at + 1 >= len(argv):
            raise MeasureError("--tag needs a value")
        tag = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    if len(argv) >= 1 and argv[0] == "wander" and len(argv) == 6:
        _, path, vector, level, tone, after = argv
        data = read_wrdata(path)
        if vector not in data:
            raise MeasureError(f"{path}: no vector {vector}")
        sens, edge = edge_sensitivity(data["time"], data[vector], float(level), float(tone), float(after))
        rise = edge_wander(data["time"], data[vector], float(level), "rise", float(after))
        print(f"* {vector}: {rise['edges']} rising edges, period {rise['period'] * 1e12:.2f} ps, "
              f"worst edge {edge}")
        print(f"edge_ps_per_mv{tag} = {sens:.5f}")
        return 0
    if len(argv) >= 5 and argv[0] == "safe-area":
        deck, path, after = Path(argv[1]).read_text(), argv[2], float(argv[3])
        data = read_wrdata(path)
        rows = []
        for inst in argv[4:]:
            rows += safe_area(data, kit_devices(deck, inst), after)
        for r in rows:
            if r["kind"] == "hbt":
                ic = f" ic/Nx {r['ic_per_nx_max'] * 1e3:.3f} mA" if "ic_per_nx_max" in r else ""
                print(f"* {r['name']}: vce {r['vce_min']:.3f}..{r['vce_max']:.3f} V vbc_max "
                      f"{r['vbc_max']:.3f} V{ic}{'' if r['ok'] else '  OUT OF RATING'}")
            else:
                print(f"* {r['name']} ({r['kind']}): {r['which']} {r['vmax']:.3f} V"
                      f"{'' if r['ok'] else '  OUT OF RATING'}")
        w = worst_rows(rows)
        for key, unit, scale in (("vce_max", "v", 1), ("vce_min", "v", 1), ("ic_per_nx_max", "ma", 1e3)):
            if key in w:
                print(f"* worst {key}: {w[key]['name']}")
                print(f"hbt_{key}_{unit}{tag} = {w[key][key] * scale:.4f}")
        for kind in ("lv", "hv"):
            if kind in w:
                print(f"* worst {kind} MOS: {w[kind]['name']} ({w[kind]['which']})")
                print(f"{kind}_mos_vmax_v{tag} = {w[kind]['vmax']:.4f}")
        print(f"out_of_rating{tag} = {sum(not r['ok'] for r in rows)}")
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(_main(sys.argv[1:]))
    except (MeasureError, OSError) as error:
        print(f"Error: cml_meas: {error}", file=sys.stderr)
        sys.exit(1)
