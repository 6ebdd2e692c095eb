"""Development run: how the free-running ring's frequency and its bias nodes settle after its start.

The drawn ring (build/extracted/ring.merged.spice, `make layout`) and injector in the ring's loop
loads (benchlib.RING_CIRCUIT: bandgap, idle injector, wire, first divider, spare bias loads, the
start kick), injection off, one code, one long transient from the operating point. Prints the
ring's frequency (rising crossings of op - on) and the time-weighted mean of each saved bias node
per window, then the frequency over the windows that the benches read (1.2 .. 4.7 ns, as
benchlib.FreeRing) and later ones, each against the last window.

Diagnostics: --hold NODE=VOLTS holds a node (a top-level name such as ib0, or a ring node such as
xring.gd) with a plain voltage source, to see that node's share of the drift; NODE=op holds it at
its own voltage at the operating point without holds (an op run first, in the folder's op/); --heat-from RUN holds every ring HBT's temperature rise at its mean over RUN's last 20 ns
(selft=0, dtemp = that rise; RUN a folder of this script with the thermal nodes saved); --ring
NETLIST runs another netlist of the ring; --cascode runs the scratch variant with cascoded tails
(cascoded(): the proposal as first measured, on an extraction of the ring from before its tails
were cascoded, given by --ring; the ring of analog/ring.sp and its drawing now hold cascodes).
--op prints the tails' and cascodes' headroom at the operating point instead (headroom(); with
--ring analog/ring.sp, whose instance names it reads), --temp sets another temperature than the
corner's.

Usage: python3 benches/dev/ring_settle.py --out build/settle/NAME [--corner tt] [--band 6]
           [--fine 66] [--stop-ns 120] [--window-ns 5] [--hold NODE=V ...] [--heat-from RUN]
           [--ring NETLIST] [--cascode] [--op] [--temp C]
The run folder holds deck.sp, run.log, ring.txt (op - on) and bias.txt (the saved nodes).
One ngspice run, in a slot of the shared pool taken as scripts/devsim takes it (dev_slot).
"""

import argparse
import contextlib
import fcntl
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))
import benchlib as bl  # noqa: E402
import emilc_meas as em  # noqa: E402

HBTS = [f"xq{k}{pair}{i}" for k in range(1, 5) for pair in "ml" for i in (1, 2)]
NODES = ["ib0", "vbg", "ib2", "ib4", "xring.gd", "xring.vdl", "xring.vgr", "xring.nr", "xring.pd",
         "xring.tm1", "xring.tl1", "xring.tm3", "xring.u10", "xring.u14", "xring.u16"]
READ_WINDOWS = [(1.2e-9, 4.7e-9), (10e-9, 20e-9), (40e-9, 50e-9), (40e-9, 60e-9), (60e-9, 100e-9)]


@contextlib.contextmanager
def dev_slot():
    """One slot of the shared pool taken the way scripts/devsim takes it for a development run: the
    first free slot file, looked for again every 0.5 s (no class queue: a development run waits for
    a free slot, never for queued bench runs that can't use the free ones)."""
    while True:
        for index in range(bl.slots()):
            handle = open(bl._slot_file(index), "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


def run_dev(folder, text):
    """bl.run_ngspice (its hang guard and failure checks) in a slot taken by dev_slot."""
    saved = bl.ngspice_slot
    bl.ngspice_slot = lambda priority="normal": dev_slot()
    try:
        return bl.run_ngspice(folder, text, priority="normal")
    finally:
        bl.ngspice_slot = saved


def block_text(path):
    """A block's netlist without a closing .end line."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if line.strip().lower() != ".end")


def heat_held(netlist, run):
    """The ring netlist with every HBT's self-heating off and its temperature rise fixed at its mean
    over the last 20 ns of run's bias.txt."""
    data = em.read_wrdata(Path(run) / "bias.txt")
    stop = data["time"][-1]
    rises = {}
    for name in HBTS:
        key = f"v(xring.{name}.t)"
        if key not in data:
            raise em.MeasureError(f"{run}: no thermal node {key} saved")
        rises[name] = em.window_means(data["time"], data[key], [(stop - 20e-9, stop)])[0]
    count = 0

    def held(match):
        nonlocal count
        name = match.group(1).lower()
        if name not in rises:
            raise em.MeasureError(f"HBT {name} of the netlist has no saved temperature")
        count += 1
        return f"{match.group(0).rstrip()} selft=0 dtemp={rises[name]:.4f}"
    text = re.sub(r"(?im)^(X\S+)\s.*\bnpn13g2\b.*$", held, netlist)
    if count != len(HBTS):
        raise em.MeasureError(f"{count} HBTs in the ring netlist, {len(HBTS)} expected")
    return text


def cascoded(netlist):
    """A scratch variant of the ring netlist (a proposal, not the drawn ring): every tail (the hv
    NMOS with its gate on ib and its drain on tmK or tlK) gets an hv NMOS cascode between its drain
    and the tail node, gate on vdl: main w=10u l=0.45u m=20, latch w=2u l=0.45u, so that the tail
    node's step at the ring's start no longer reaches ib through the tails' gate-drain capacitance."""
    lines, count = [], 0
    for line in netlist.splitlines():
        f = line.split()
        if len(f) > 4 and f[0].upper().startswith("X") and f[2] == "ib" and "sg13_hv_nmos" in line:
            for i in (1, 3):
                if re.fullmatch(r"t[ml][1-4]", f[i]):
                    f[i], count = "c" + f[i], count + 1
            line = " ".join(f)
        if line.strip().lower() in (".ends", ".ends ring"):
            for k in range(1, 5):
                lines.append(f"Xcasm{k} tm{k} vdl ctm{k} vss sg13_hv_nmos w=10u l=0.45u m=20")
                lines.append(f"Xcasl{k} tl{k} vdl ctl{k} vss sg13_hv_nmos w=2u l=0.45u")
        lines.append(line)
    if count != 8:
        raise em.MeasureError(f"{count} tails found in the ring netlist, 8 expected")
    return "\n".join(lines) + "\n"


def deck(args):
    ring = Path(args.ring) if args.ring else ROOT / "build" / "extracted" / "ring.merged.spice"
    injector = ROOT / "build" / "extracted" / "injector.merged.spice"
    header = ROOT / "benches" / "dev" / f"corner_{args.corner}.spice"
    for path in (ring, injector, header):
        if not path.is_file():
            raise SystemExit(f"ring_settle: {path} is missing (make layout gives the extracted netlists)")
    ring_text = ring.read_text()
    if getattr(args, "cascode", False):
        ring_text = cascoded(ring_text)
    if args.heat_from:
        ring_text = heat_held(ring_text, args.heat_from)
    holds = []
    for k, (node, volts) in enumerate(args.holds):
        holds.append(f"vhold{k} {node} 0 {volts:.6f}")
    extra = [f"xring.c{t}1" for t in ("tm", "tl")] if getattr(args, "cascode", False) or "ctm1" in ring_text else []
    saves = " ".join(f"v({n})" for n in ["op", "on"] + NODES + extra + [f"xring.{h}.t" for h in HBTS])
    body = (bl.RING_CIRCUIT + bl.code_sources(args.band, args.fine) + "\n"
            + ("* diagnostic holds (bench sources)\n" + "\n".join(holds) + "\n" if holds else "")
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {saves}\ntran {bl.RING_STEP:g} {args.stop_ns:g}n\nwrdata bias.txt {saves}\n"
            + "let ringd = v(op) - v(on)\nlinearize ringd\nwrdata ring.txt ringd\n.endc\n")
    header_text = header.read_text()
    if getattr(args, "temp", None) is not None:
        header_text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {args.temp:g}", header_text)
        if count != 1:
            raise em.MeasureError(f"{header}: no single .temp line to set")
    parts = [f"EMILC free-running ring settling, band {args.band} fine {args.fine}, {args.corner}",
             header_text, block_text(ROOT / "analog" / "bgr.sp"), block_text(ROOT / "analog" / "cmldiv2.sp"),
             "\n".join(line for line in ring_text.splitlines() if line.strip().lower() != ".end"),
             block_text(injector), block_text(ROOT / "analog" / "emilc_top.sp"), body, ".end", ""]
    return "\n".join(parts)


def operating_point(args, folder):
    """Fills in every hold given as NODE=op with the node's voltage at the deck's operating point
    without holds (an op run in folder/op)."""
    plain = argparse.Namespace(**vars(args))
    plain.holds = []
    text = deck(plain)
    nodes = [n for n, v in args.holds if v is None]
    text = re.sub(r"(?s)\.control\n.*?\.endc\n", ".control\nop\n" + "".join(f"print v({n})\n" for n in nodes)
                  + ".endc\n", text)
    op_dir = folder / "op"
    op_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "dev" / "spiceinit", op_dir / ".spiceinit")
    os.environ.update(PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(op_dir))
    log = run_dev(op_dir, text)
    values = {}
    for n in nodes:
        found = re.findall(rf"(?im)^\s*v\({re.escape(n)}\)\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise em.MeasureError(f"{op_dir}: no operating-point value of v({n})")
        values[n] = float(found[0])
        print(f"* held at its operating point: {n} = {values[n]:.6f} V")
    args.holds = [(n, values[n] if v is None else v) for n, v in args.holds]


TAILS = [(f"xm{k}{s}", f"c{n}{k}", f"{n}{k}") for k in range(1, 5) for s, n in (("t", "tm"), ("l", "tl"))]


def headroom(args, folder):
    """The operating point of the tails and their cascodes (--op, on the schematic, analog/ring.sp,
    whose instance names it reads: xmKt / xmKl the tails, xmKtc / xmKlc their cascodes): each
    device's drain-source voltage, its saturation voltage (the PSP model's vdss) and the margin
    between them; returns the least margin of the tails and of the cascodes."""
    text = deck(args)
    prints = []
    for tail, mid, top in TAILS:
        prints += [f"print v(xring.{mid}) v(xring.{top})",
                   f"print @n.xring.{tail}.nsg13_hv_nmos[vdss] @n.xring.{tail}c.nsg13_hv_nmos[vdss]",
                   f"print @n.xring.{tail}.nsg13_hv_nmos[ids] @n.xring.{tail}c.nsg13_hv_nmos[ids]"]
    text = re.sub(r"(?s)\.control\n.*?\.endc\n", ".control\nop\nprint v(xring.vdl) v(ib0)\n" + "\n".join(prints)
                  + "\n.endc\n", text)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "dev" / "spiceinit", folder / ".spiceinit")
    os.environ.update(PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    log = run_dev(folder, text)
    return headroom_table(log)


def headroom_table(log):
    """The table of headroom() from an op run's log (print lines `name = value`)."""
    def value(name):
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise em.MeasureError(f"no single value of {name} in the op run's log")
        return float(found[0])
    print(f"* vdl {value('v(xring.vdl)'):.4f} V, ib {value('v(ib0)'):.4f} V")
    print("* device   Id_uA   Vds_V  Vdsat_V margin_V | cascode Id_uA   Vds_V  Vdsat_V margin_V")
    least = {"tail": None, "cascode": None}
    for tail, mid, top in TAILS:
        vm, vt = value(f"v(xring.{mid})"), value(f"v(xring.{top})")
        rows = []
        for name, vds, kind in ((tail, vm, "tail"), (tail + "c", vt - vm, "cascode")):
            sat = value(f"@n.xring.{name}.nsg13_hv_nmos[vdss]")
            ids = value(f"@n.xring.{name}.nsg13_hv_nmos[ids]")
            margin = vds - sat
            least[kind] = margin if least[kind] is None else min(least[kind], margin)
            rows.append(f"{name:7s} {ids * 1e6:7.2f} {vds:7.4f} {sat:7.4f} {margin:7.4f}")
        print("* " + " | ".join(rows))
    print(f"tail_margin_min_v = {least['tail']:.4f}")
    print(f"cascode_margin_min_v = {least['cascode']:.4f}")
    return least


def report(folder, window):
    ring = em.read_wrdata(folder / "ring.txt")
    bias = em.read_wrdata(folder / "bias.txt")
    t, v = ring["time"], ring["ringd"]
    stop = t[-1]
    count = int(stop / window + 1e-6)
    windows = [(k * window, (k + 1) * window) for k in range(count)]
    # the first window holds the start: from RING_SETTLE on
    windows[0] = (bl.RING_SETTLE, window)
    freqs = em.window_frequencies(t, v, windows)
    nodes = [n for n in NODES + ["xring.ctm1", "xring.ctl1"] if f"v({n})" in bias]
    means = {n: em.window_means(bias["time"], bias[f"v({n})"], windows) for n in nodes}
    heat = [h for h in HBTS if f"v(xring.{h}.t)" in bias]
    rise = {h: em.window_means(bias["time"], bias[f"v(xring.{h}.t)"], windows) for h in heat[:1] + heat[2:3]}
    print("* window_ns  f_GHz   " + " ".join(f"{n.replace('xring.', ''):>8s}" for n in nodes)
          + " " + " ".join(f"{'dT_' + h[2:]:>8s}" for h in rise))
    for k, (a, z) in enumerate(windows):
        print(f"* {a * 1e9:5.1f}-{z * 1e9:<5.1f} {freqs[k] / 1e9:.5f} "
              + " ".join(f"{means[n][k]:8.5f}" for n in nodes) + " " + " ".join(f"{rise[h][k]:8.3f}" for h in rise))
    last = (stop - 20e-9, stop)
    reads = [w for w in READ_WINDOWS if w[1] <= last[0] + 1e-15] + [last]
    values = em.window_frequencies(t, v, reads)
    for (a, z), f in zip(reads, values):
        print(f"f_{a * 1e9:g}_{z * 1e9:g}ns_ghz = {f / 1e9:.5f}  ({100 * (f / values[-1] - 1):+.3f} % of the last 20 ns)")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--fine", type=int, default=66)
    parser.add_argument("--stop-ns", type=float, default=120.0)
    parser.add_argument("--window-ns", type=float, default=5.0)
    parser.add_argument("--hold", action="append", default=[])
    parser.add_argument("--heat-from")
    parser.add_argument("--ring")
    parser.add_argument("--cascode", action="store_true", help="the scratch variant with cascoded tails")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run's files")
    parser.add_argument("--op", action="store_true", help="the tails' and cascodes' headroom at the operating point")
    parser.add_argument("--temp", type=float, help="another temperature than the corner's (C)")
    args = parser.parse_args()
    folder = (ROOT / args.out).resolve() if not os.path.isabs(args.out) else Path(args.out)
    if args.op:
        args.holds = []
        headroom(args, folder)
        return
    if not args.report_only:
        args.holds = []
        for item in args.hold:
            node, _, volts = item.partition("=")
            args.holds.append((node, None if volts == "op" else float(volts)))
        if any(v is None for _, v in args.holds):
            operating_point(args, folder)
        text = deck(args)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches" / "dev" / "spiceinit", folder / ".spiceinit")
        os.environ.update(PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
        run_dev(folder, text)
    report(folder, args.window_ns * 1e-9)


if __name__ == "__main__":
    main()
