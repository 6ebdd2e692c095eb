"""What the project's command benches share: the corner that signoff hands them, deck writing and
running ngspice one thread a run, several runs side by side.

A bench script runs from the project's root with SIGNOFF_HEADER (models, .temp, seed, .param vdd
and vddh), SIGNOFF_NETLIST (the blocks), SIGNOFF_DIR (its run folder) and SIGNOFF_CORNER set. Any
failed simulation raises BenchError, and the script exits non-zero.
"""

import contextlib
import fcntl
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import emilc_meas as meas  # noqa: E402,F401


class BenchError(Exception):
    """A simulation failed or gave nothing to measure."""


class Corner:
    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if not os.environ.get(k)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddh = float(os.environ["SIGNOFF_VDDH"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def deck(self, title, body):
        """A whole deck: title, the corner's header, the blocks, the top level, then body."""
        top = ROOT / "analog" / "emilc_top.sp"
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if top.is_file():
            lines.append(f".include {top}")
        return "\n".join(lines + [body, ".end", ""])


def slots():
    """How many ngspice runs the whole sign-off runs at once: EMILC_JOBS, else one a core."""
    value = os.environ.get("EMILC_JOBS")
    if value:
        return max(1, int(value))
    return max(1, os.cpu_count() or 1)


# signoff starts the benches' runs side by side, and a command bench looks like one tool run to
# it: the ngspice runs of all benches therefore share one pool of slots(), a lock file a slot, in
# SLOT_DIR. The loop bench's runs are one long chain a corner, the sign-off's critical path: a
# loop bench registers its chain (critical_chain: the preset search, the probe and the whole run;
# not its block side, which goes on after the whole run), its runs are "critical" and may take any
# slot, and while chains are alive the other runs leave one slot for each (at most CRITICAL_SLOTS).
SLOT_DIR = Path(os.environ.get("EMILC_SLOT_DIR", "/tmp/emilc-ngspice-slots"))
CRITICAL_SLOTS = int(os.environ.get("EMILC_CRITICAL_SLOTS", "3"))


def live_chains():
    """How many critical chains are registered by processes that still run."""
    count = 0
    for marker in SLOT_DIR.glob("chain-*"):
        try:
            os.kill(int(marker.name.split("-", 1)[1]), 0)
            count += 1
        except (ValueError, ProcessLookupError):
            marker.unlink(missing_ok=True)
        except PermissionError:
            count += 1
    return count


@contextlib.contextmanager
def critical_chain():
    """Registers this process's runs as a critical chain while the block runs."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    marker = SLOT_DIR / f"chain-{os.getpid()}"
    marker.write_text("")
    try:
        yield
    finally:
        marker.unlink(missing_ok=True)


@contextlib.contextmanager
def ngspice_slot(critical=False):
    """Holds one slot of the machine-wide pool while the block runs (waits for one to be free)."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    total = slots()
    while True:
        kept = 0 if critical else min(CRITICAL_SLOTS, live_chains(), total - 1)
        order = list(range(total - 1, -1, -1)) if critical else list(range(total - kept))
        for index in order:
            handle = open(SLOT_DIR / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


def run_ngspice(folder, deck_text, critical=False):
    """Runs one deck in its own folder, in a slot of the shared pool; returns the log text. Raises
    BenchError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    with ngspice_slot(critical), open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation interrupted" in line.lower()
           or "no simulations run" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[:3]}")
    return text


def bench_main(name, main):
    """Runs a bench's main(); a bench or measurement error is printed and exits 1, never a figure.
    Last, a comment line gives the CPU minutes of the bench's ngspice runs (for the README)."""
    try:
        main()
    except (BenchError, meas.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* {name}: ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")


def run_many(items, function):
    """function(item) for each item, as many at once as the pool has slots (the pool itself holds
    them back); the first error is raised once all end."""
    with ThreadPoolExecutor(slots()) as pool:
        futures = [pool.submit(function, item) for item in items]
    return [future.result() for future in futures]


BAND_BITS, FINE_BITS = 3, 7
BANDS, FINES = 1 << BAND_BITS, 1 << FINE_BITS
FINE_MID = FINES // 2


def code_sources(band, fine, c="c", f="f"):
    """Voltage sources v<c>0..2 and v<f>0..6 that hold a band and a fine code at CMOS levels on the
    nodes <c>0..2 and <f>0..6."""
    lines = [f"v{c}{bit} {c}{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(BAND_BITS)]
    lines += [f"v{f}{bit} {f}{bit} 0 {{vdd*{(fine >> bit) & 1}}}" for bit in range(FINE_BITS)]
    return "\n".join(lines)


# ---- the ring as it sits in the loop, free-running, at a list of codes -------------------------

# One transient a code: 4.7 ns at a 5 ps step (50 steps a cycle at 4 GHz, 36 at the fast corner's
# 5.5 GHz top); the frequency from the rising crossings after 1.2 ns, over at least 4 whole
# cycles. The kicked ring's cycle-to-cycle frequency is within 0.02 % of its later value from the
# 4th cycle on at its top code (4.7 GHz, 0.85 ns) and from the 2nd at its lowest (1.86 GHz), and
# the slow corner's lowest code, about 1.6 GHz, leaves 5 whole cycles in 3.5 ns (schematic, tt,
# per-cycle periods of scratch runs of this deck, 2026-12-19).
RING_STOP, RING_SETTLE, RING_STEP = 4.7e-9, 1.2e-9, 5e-12

RING_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
* the ring's loads in the loop: an idle injector (pp low, pn high), the output wire to the first
* divider (cw_ring_div, the one estimate that analog/emilc_top.sp defines and uses itself), and the
* first divider, whose outputs carry the 5 fF of wire to the second divider and about 3 fF of the
* second divider's input
xinj vddh 0 ib2 0 vdd xp xn injector
cwop op 0 {cw_ring_div}
cwon on 0 {cw_ring_div}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 8f
cw1n d1n 0 8f
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
* the other bias outputs into diode-connected loads, as the top level's spares are
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
* a start: a 0.5 mA, 100 ps current kick out of one side of stage 1
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
"""


def ring_frequencies(corner, folder, codes, stop=RING_STOP):
    """{(band, fine): Hz} of the free-running ring in its loop loads, one transient per code, all
    in one ngspice run (the code sources are altered between transients). A shorter stop than
    RING_STOP serves codes known to run faster than the slow corner's lowest; the frequency is
    always taken over at least 4 whole cycles after RING_SETTLE, or MeasureError is raised."""
    # a whole number of steps, so that linearize's last point is the transient's last (a grid point
    # past the stop is extrapolated and once gave a false last edge)
    stop = math.ceil(stop / RING_STEP - 1e-6) * RING_STEP
    band0, fine0 = codes[0]
    runs = []
    for i, (band, fine) in enumerate(codes):
        alters = [f"alter vc{bit} dc = {corner.vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
        alters += [f"alter vf{bit} dc = {corner.vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
        runs.append("\n".join(alters) + f"\ntran {RING_STEP:g} {stop:g}\nlet ringd = v(op) - v(on)\n"
                    f"linearize ringd\nwrdata ring_{i:03d}.txt ringd\ndestroy all")
    body = (RING_CIRCUIT + code_sources(band0, fine0) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(runs) + "\n.endc")
    run_ngspice(folder, corner.deck(f"EMILC free-running ring at {len(codes)} codes", body))
    table = {}
    for i, code in enumerate(codes):
        data = meas.read_wrdata(Path(folder) / f"ring_{i:03d}.txt")
        inside = data["time"] <= stop * (1 + 1e-9)
        table[code] = meas.frequency(data["time"][inside], data["ringd"][inside], 0.0, after=RING_SETTLE, cycles=4)
    return table


# ---- the model bench's decks: a corner with another temperature or supply, a reference of
# ---- listed edges, the main ring with its injector and pulse generator ------------------------

def corner_copy(corner, folder, temp=None, vdd=None, vddh=None):
    """A copy of the corner whose header (copied into folder) has another .temp, .param vdd or
    .param vddh; the copy's temp, vdd and vddh follow. Raises BenchError where the header lacks
    the line to replace."""
    import copy
    import re
    text = corner.header.read_text()
    new = copy.copy(corner)
    for value, pattern, name, attribute in ((temp, r"^\.temp\s+\S+\s*$", ".temp {}", "temp"),
                                            (vdd, r"^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd={}", "vdd"),
                                            (vddh, r"^\.param\s+vddh\s*=\s*\S+\s*$", ".param vddh={}", "vddh")):
        if value is None:
            continue
        text, count = re.subn(pattern, name.format(f"{value:.6g}"), text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{corner.header}: {count} lines of the form {name.format('X')!r}, one expected")
        setattr(new, attribute, float(value))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    new.header = folder / "header.spice"
    new.header.write_text(text)
    return new


def clock_pwl(name, node_p, node_n, rises, high, period, edge=50e-12):
    """A PWL voltage source that gives a 0 / high clock with a rising edge at each listed time
    (each the 0 % point of a linear edge of `edge`), as pulse(0 high t edge edge period/2-edge):
    high from t + edge to t + period/2, low again at t + period/2 + edge; each rising edge must
    come after the previous edge's fall has ended (a phase step shortens one period)."""
    rises = [float(t) for t in rises]
    if not rises or any(b - a < period / 2 + 2 * edge for a, b in zip(rises, rises[1:])) or rises[0] < edge:
        raise BenchError("clock edges must start after one edge time and each come after the previous fall")
    points = ["0 0"]
    for t in rises:
        fall = t + period / 2
        points += [f"{t:.6e} 0", f"{t + edge:.6e} {high}", f"{fall:.6e} {high}", f"{fall + edge:.6e} 0"]
    lines, row = [f"{name} {node_p} {node_n} pwl("], []
    for point in points:
        row.append(point)
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines.append("+ )")
    return "\n".join(lines)


INJECTED_RING_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* the main path of analog/emilc_top.sp up to the first divider: pulse generator (en held at vdd,
* reft into the ref/2 TSPC stage), its 6 fF wires to the injector, the injector, the ring with
* its output wires (cw_ring_div, the top level's estimate), the first divider, whose outputs
* carry the 5 fF of wire to the second divider and about 3 fF of the second divider's input
xpg vdd 0 ref vdd pp pn reft pulsegen
Cwpp pp 0 6f
Cwpn pn 0 6f
xtref vdd 0 reft clk clkb tspc_div2
Cwclk clk 0 10f
xinj vddh 0 ib2 pp pn xp xn injector
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
Cwop op 0 {cw_ring_div}
Cwon on 0 {cw_ring_div}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 8f
cw1n d1n 0 8f
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
* the other bias outputs into diode-connected loads, as the top level's spares are
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
"""


# ---- an interactive ngspice run: a search that decides each step from the last result --------

import re  # noqa: E402


class NgspiceSession:
    """One ngspice in pipe mode on one deck, in a slot of the shared pool for as long as it is open.

    The deck (no .control section) is loaded once, so its circuit and, with the kit's mismatch
    models, its mismatch sample stay the same for every command; the bench sends control commands
    (alter, option temp, tran, wrdata) with do() and reads the files they write. Every line ngspice
    prints goes to run.log in the folder. An error line, a failed analysis or an ngspice that ends
    raises BenchError. A transient may be paused at breakpoints and resumed (`stop when time > T`,
    then `delete all`, `stop when ...`, `resume`): do(..., pause=True) accepts the interruption
    that a breakpoint reports, and only that.

        with NgspiceSession(folder, deck_text) as spice:
            spice.do("tran 5p 3n", "wrdata out.txt v(a)")
    """

    BAD = ("simulation interrupted", "no simulations run", "timestep too small", "fatal error",
           "could not find include file", "unknown subckt", "aborted", "no such command",
           "undefined parameter", "is not a valid", "unable to open")

    def __init__(self, folder, deck_text, critical=False):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck_text)
        self.critical = critical
        self.count = 0
        self.process = None

    def __enter__(self):
        self._slot = ngspice_slot(self.critical)
        self._slot.__enter__()
        try:
            self.log = open(self.folder / "run.log", "w")
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
            self.do("set wr_singlescale", "set wr_vecnames")
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def do(self, *commands, pause=False):
        """Sends the commands, waits until ngspice has done them all; returns what it printed. With
        pause, a transient stopped by a breakpoint ("condition met") is no error."""
        self.count += 1
        marker = f"@@emilc-session-{self.count}@@"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice in {self.folder} ended before: {commands[0]!r}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice in {self.folder} ended during {commands[0]!r}: "
                                 f"{[x.strip() for x in lines[-3:]]}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        paused = pause and any("condition met" in line for line in lines)
        bad = [line.strip() for line in lines
               if re.match(r"^(ngspice \d+ -> )?\s*error", line, re.I)
               or any(b in line.lower() for b in self.BAD
                      if not (paused and b == "simulation interrupted"))]
        if bad:
            raise BenchError(f"ngspice failed in {self.folder} during {commands[0]!r}: {bad[:3]}")
        return "".join(lines)

    def __exit__(self, kind, value, trace):
        try:
            if self.process is not None:
                if self.process.poll() is None:
                    try:
                        self.process.stdin.write("quit\n")
                        self.process.stdin.flush()
                        self.process.stdin.close()
                    except (BrokenPipeError, OSError):
                        pass
                    rest = self.process.stdout.read()
                    self.log.write(rest)
                code = self.process.wait()
                self.log.close()
                if kind is None and code != 0:
                    raise BenchError(f"ngspice in {self.folder} exited with {code}")
        finally:
            self._slot.__exit__(None, None, None)
        return False


def top_wire_load(name):
    """The value of the top level's wire-load element `name` (a line `name node node value` of
    analog/emilc_top.sp) as that file writes it, a number or a parameter it defines: for benches
    that copy a part of the top level and must load it with the same estimate."""
    top = ROOT / "analog" / "emilc_top.sp"
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s+\S+\s+\S+\s+(\S+)", top.read_text()) if top.is_file() else []
    if len(found) != 1:
        raise BenchError(f"{top}: {len(found)} elements named {name}, one expected")
    return found[0]
