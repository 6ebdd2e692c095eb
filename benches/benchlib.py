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
import re
import resource
import subprocess
import sys
import threading
import time
import traceback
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

    @property
    def views(self):
        """What the blocks of this run are, for the banners: "schematic", or "extracted ring and
        injector, schematic otherwise" (netlist_views)."""
        return netlist_views(self.netlist.read_text())

    def deck(self, title, body):
        """A whole deck: title, the corner's header, the blocks, the top level, then body."""
        top = ROOT / "analog" / "emilc_top.sp"
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if top.is_file():
            lines.append(f".include {top}")
        return "\n".join(lines + [body, ".end", ""])


def netlist_views(text):
    """"schematic" when no block of the netlist that signoff hands over is extracted, else
    "extracted A and B, schematic otherwise": signoff heads each extracted block with a line
    '* NAME, extracted by Magic' (or 'by the project', a netlist of the project's own from Magic's;
    layout/merge_parallel.py) and each schematic one with '* NAME'. A netlist with no block raises."""
    if not re.search(r"(?im)^\s*\.subckt\s", text):
        raise BenchError("the blocks' netlist holds no .subckt")
    drawn = sorted(set(m.lower() for m in re.findall(r"(?m)^\*\s*(\w+),\s*extracted by\b", text)))
    if not drawn:
        return "schematic"
    return f"extracted {' and '.join(drawn)}, schematic otherwise"


def views_beside(path):
    """The views that made a bench's output file: netlist_views of the blocks' netlist that
    signoff puts in the same run folder (cells.spice). A missing netlist raises."""
    cells = Path(path).resolve().parent / "cells.spice"
    if not cells.is_file():
        raise BenchError(f"no cells.spice beside {path}: the views simulated are unknown")
    return netlist_views(cells.read_text())


def slots():
    """How many ngspice runs the whole sign-off runs at once: EMILC_JOBS, else one a core."""
    value = os.environ.get("EMILC_JOBS")
    if value:
        return max(1, int(value))
    return max(1, os.cpu_count() or 1)


# signoff starts the benches' runs side by side, and a command bench looks like one tool run to
# it: the ngspice runs of all benches therefore share one pool of slots(), a lock file a slot
# (SLOT_DIR/slotK, held with an exclusive flock by the run in it, which writes "PID CLASS" into the
# file while it holds it; scripts/devsim takes the same files with flock(1) and writes nothing). A
# run takes one slot; the flow (flow/run.py) takes its two in one step (ngspice_slot's count), so
# that it never holds one while it waits for the other.
#
# Who gets a free slot. The waiting runs are served in order: first the "critical" runs, then the
# "long" ones, then the rest, each class first come, first served. Going down that order, each
# waiter gets its count of the free slots that it may use (0 .. its own slots() - 1, EMILC_JOBS),
# the highest first, so that the low slots stay for runs of a narrower pool. A waiter that can't
# have its count keeps the free slots that it may use, up to its count: later runs do not take them
# one by one before it, so a waiter of count 2 waits for a second slot to come free, holding none,
# and no later run starts in the first. A waiter that may use none of the free slots (a narrower
# EMILC_JOBS) keeps none: a later waiter that may use a free slot takes it.
#
# Chains. The loop bench's runs are one long chain a corner, the sign-off's critical path: a loop
# bench registers its chain (critical_chain); its chain's runs are "critical", its side runs (the
# code table) of other classes. A chain's runs follow one another, so between two of them it holds
# no slot, and its next run must find one free. So a waiter of another class takes its slots only
# if, after it, at least as many free slots stay (among those it may use) as there are live chains
# with no critical run of their own in a slot right now (at most CRITICAL_SLOTS, and at most its
# pool less its count): a chain whose run is in a slot keeps none, whichever slot that is, and no
# slot index is set aside (with chain slots kept by index, one slot stood free for 13 minutes while
# 26 or more runs queued: docs/failures/pool-idle-slots.md). Critical runs keep nothing for others.
# "long" runs are those of the benches whose runs follow one another and end on a long run (the
# model bench's block measurements, ending on the kappa run; the lockrange and jitter benches) and
# of short chains that would otherwise end the sign-off's run alone (the dacmm bench's): started
# before the independent runs ("normal": the match and spine samples, the tune bench's bands), they
# do not end alone after everything else. In the CI rehearsal of 9098fdb, with the kappa runs alone
# in "long", the model benches' code tables still waited behind some 150 sample runs after 27
# minutes.
#
# Waiting costs no CPU: every wait is a blocking flock, and the kernel frees the locks of a process
# that ends, so a crashed run frees its slot and a crashed waiter its place. A waiting run holds a
# ticket, SLOT_DIR/waiting/CLASS-ARRIVAL_NS-PID-THREAD with "JOBS COUNT" in it, locked exclusively
# while it waits (a ticket with no lock is a dead waiter's and is removed). Waiters of one kind (one
# class, one EMILC_JOBS, one count) are served in their order: one that is not the first of its
# kind blocks on the ticket just before its own until that one has its slots. The first of each
# kind (a few runs machine-wide) decides under SLOT_DIR/pool.lock, held only for the decision, as
# the order above says, taking the first waiters of the other kinds before it as served first; and
# while it can't take its slots, it blocks on what could let it: each busy slot (a shared lock
# there is granted the moment the run in it leaves), the tickets of those first waiters before it
# (granted when they have their slots or are gone), and the locks of the live chains (granted when
# a chain ends). A first waiter also looks again every GUARD_S seconds whatever happens (a guard,
# never needed by the protocol itself).
#
# What a run's time-outs count: a run's wait for its slot is never counted against it. Each ngspice
# run and session has a hang guard (HangGuard, below) that starts when it holds its slot; signoff's
# own time-out, a bench's `minutes`, counts the bench's whole wall time, its waits included, and is
# therefore set in signoff/*.toml at the CI's own limit (120 minutes) for every bench whose runs
# take slots: it can't trip before the CI's limit, however long the queue. A slower or busier
# machine makes the CI take longer and never fails a run for waiting.
SLOT_DIR = Path(os.environ.get("EMILC_SLOT_DIR", "/tmp/emilc-ngspice-slots"))
CRITICAL_SLOTS = int(os.environ.get("EMILC_CRITICAL_SLOTS", "3"))
PRIORITIES = {"critical": 0, "long": 1, "normal": 2}
GUARD_S = 60.0
TICKET = re.compile(r"[0-9]-[0-9]{20}-[0-9]+-[0-9]+")    # a ticket's name; other files there are passed over


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _locked(path):
    """Whether someone holds a lock on the file (an exclusive try fails); False if it is gone."""
    try:
        handle = open(path, "r")
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        handle.close()
    return False


def _chains():
    """{pid: marker} of the critical chains whose processes still run (a dead one's is removed)."""
    live = {}
    for marker in SLOT_DIR.glob("chain-*"):
        try:
            pid = int(marker.name.split("-", 1)[1])
        except ValueError:
            marker.unlink(missing_ok=True)
            continue
        if _alive(pid):
            live[pid] = marker
        else:
            marker.unlink(missing_ok=True)
    return live


def live_chains():
    """How many critical chains are registered by processes that still run."""
    return len(_chains())


@contextlib.contextmanager
def critical_chain():
    """Registers this process's runs as a critical chain while the block runs: a marker file named
    after the process, held with a shared lock (whose end wakes the waiters that leave it a slot)."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    marker = SLOT_DIR / f"chain-{os.getpid()}"
    handle = open(marker, "a")
    fcntl.flock(handle, fcntl.LOCK_SH)
    try:
        yield
    finally:
        marker.unlink(missing_ok=True)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def queue_order(names):
    """The tickets' names in the order in which they get slots: class, then arrival. A name is
    CLASS-ARRIVAL_NS-PID-THREAD; a name of another form raises ValueError."""
    def key(name):
        cls, arrival, pid, thread = name.split("-")
        return int(cls), int(arrival), int(pid), int(thread)
    return sorted(names, key=key)


class _Watches:
    """Threads that each block on one file's lock and set `event` once it is granted (then let it
    go at once). One thread a file at a time; a thread outlives its waiter until its lock comes,
    which costs nothing while it blocks."""

    def __init__(self):
        self.event = threading.Event()
        self.pending = {}
        self.guard = threading.Lock()

    def add(self, path, mode):
        key = str(path)
        with self.guard:
            if key in self.pending:
                return
            try:
                handle = open(path, "r")
            except FileNotFoundError:
                self.event.set()
                return
            self.pending[key] = handle

        def wait():
            try:
                fcntl.flock(handle, mode)
                fcntl.flock(handle, fcntl.LOCK_UN)
            finally:
                handle.close()
                with self.guard:
                    self.pending.pop(key, None)
                self.event.set()

        threading.Thread(target=wait, daemon=True).start()


def _slot_file(index):
    """The lock file of slot index (made if missing: scripts/devsim makes them too)."""
    path = SLOT_DIR / f"slot{index}"
    path.touch(exist_ok=True)
    return path


def _take(index, cls):
    """The slot's file, locked and holding "PID CLASS", or None where someone holds it."""
    handle = open(_slot_file(index), "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    os.ftruncate(handle.fileno(), 0)
    handle.write(f"{os.getpid()} {cls}\n")
    handle.flush()
    return handle


def _give_back(handle):
    """Empties a held slot's file and lets the slot go."""
    with contextlib.suppress(OSError):
        os.ftruncate(handle.fileno(), 0)
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def _holder(path):
    """(pid, class) that a held slot's file names; None where it names none (scripts/devsim's)."""
    try:
        pid, cls = path.read_text().split()
        return int(pid), int(cls)
    except (OSError, ValueError):
        return None


def _ticket_kind(path, cls, jobs):
    """(class, EMILC_JOBS, count) of a waiter from its ticket; (class, jobs, 1) where the ticket
    holds no such line; None where the ticket is gone."""
    try:
        words = path.read_text().split()
    except FileNotFoundError:
        return None
    try:
        return cls, max(1, int(words[0])), max(1, int(words[1]))
    except (IndexError, ValueError):
        return cls, jobs, 1


def _newest_live(waiting, names):
    """The newest of these tickets whose waiter still holds its lock; dead ones are removed."""
    for name in reversed(names):
        if _locked(waiting / name):
            return name
        (waiting / name).unlink(missing_ok=True)
    return None


def _allot(free, idle, kind, pid):
    """The slots (highest first) that a waiter of kind (class, EMILC_JOBS, count) and process pid
    gets from the set `free`, which loses them; None where it gets none, and then `free` loses the
    free slots it may use, up to its count (it keeps them). idle: the pids of the live chains with
    no critical run in a slot (at least that many free slots, at most CRITICAL_SLOTS, stay after a
    run of another class); a critical run of a chain leaves it in a slot."""
    cls, jobs, count = kind
    usable = sorted((index for index in free if index < jobs), reverse=True)
    kept = 0 if cls == 0 else max(0, min(CRITICAL_SLOTS, len(idle), jobs - count))
    if len(usable) >= count + kept:
        got = usable[:count]
        free.difference_update(got)
        if cls == 0:
            idle.discard(pid)
        return got
    free.difference_update(usable[:count])
    return None


def _decide(waiting, name, kind):
    """Under pool.lock: ("before", TICKET) for a waiter that is not the first of its kind (it waits
    for that ticket), ("take", [slot indices]) for one that may take its slots now, else ("wait",
    [(path, lock mode)]): what could let it, to block on."""
    cls, jobs, count = kind
    names = queue_order(n for n in os.listdir(waiting) if TICKET.fullmatch(n))
    same, firsts = [], []
    for other in names[:names.index(name)]:
        other_kind = _ticket_kind(waiting / other, int(other.split("-")[0]), jobs)
        if other_kind is None:
            continue
        if other_kind == kind:
            same.append(other)
        elif other_kind not in (k for _, k in firsts):
            if _locked(waiting / other):
                firsts.append((other, other_kind))
            else:
                (waiting / other).unlink(missing_ok=True)
    before = _newest_live(waiting, same)
    if before is not None:
        return "before", before
    free, busy, in_slot = set(), [], set()
    for index in range(max([jobs] + [k[1] for _, k in firsts])):
        path = _slot_file(index)
        if _locked(path):
            busy.append(path)
            holder = _holder(path)
            if holder is not None and holder[1] == PRIORITIES["critical"]:
                in_slot.add(holder[0])
        else:
            free.add(index)
    chains = _chains()
    idle = set(chains) - in_slot
    for other, other_kind in firsts:
        _allot(free, idle, other_kind, int(other.split("-")[2]))
    got = _allot(free, idle, kind, os.getpid())
    if got is not None:
        return "take", got
    watch = [(path, fcntl.LOCK_SH) for path in busy]
    watch += [(waiting / other, fcntl.LOCK_SH) for other, _ in firsts]
    if cls != PRIORITIES["critical"]:
        watch += [(marker, fcntl.LOCK_EX) for marker in chains.values() if _locked(marker)]
    return "wait", watch


@contextlib.contextmanager
def ngspice_slot(priority="normal", count=1):
    """Holds `count` slots of the machine-wide pool while the block runs, all taken in one step
    under pool.lock, none held while it waits (see the comment above: waits by blocking on locks,
    its class's first come first served, classes in order)."""
    if priority not in PRIORITIES:
        raise BenchError(f"unknown run priority {priority!r}")
    total = slots()
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= total:
        raise BenchError(f"a run takes 1 to {total} slots of the pool (slots()), not {count!r}")
    waiting = SLOT_DIR / "waiting"
    waiting.mkdir(parents=True, exist_ok=True)
    cls = PRIORITIES[priority]
    kind = (cls, total, count)
    mutex = open(SLOT_DIR / "pool.lock", "a")
    ticket, held = None, []
    watches = _Watches()
    try:
        fcntl.flock(mutex, fcntl.LOCK_EX)
        try:
            name = f"{cls}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
            ticket = open(waiting / name, "a")
            fcntl.flock(ticket, fcntl.LOCK_EX | fcntl.LOCK_NB)
            ticket.write(f"{total} {count}\n")
            ticket.flush()
        finally:
            fcntl.flock(mutex, fcntl.LOCK_UN)
        while not held:
            watches.event.clear()
            fcntl.flock(mutex, fcntl.LOCK_EX)
            try:
                what, detail = _decide(waiting, name, kind)
                if what == "take":
                    for index in detail:
                        handle = _take(index, cls)
                        if handle is None:          # taken outside the pool (scripts/devsim): decide again
                            break
                        held.append(handle)
                    if len(held) < count:
                        for handle in held:
                            _give_back(handle)
                        held = []
                        continue
                    (waiting / name).unlink(missing_ok=True)
                    fcntl.flock(ticket, fcntl.LOCK_UN)
                    ticket.close()
                    ticket = None
                elif what == "wait":
                    for path, mode in detail:
                        watches.add(path, mode)
            finally:
                fcntl.flock(mutex, fcntl.LOCK_UN)
            if held:
                break
            if what == "before":
                # not the first of its kind: wait until the one before has its slots (or is gone)
                try:
                    with open(waiting / detail, "r") as handle:
                        fcntl.flock(handle, fcntl.LOCK_SH)
                except FileNotFoundError:
                    pass
                continue
            watches.event.wait(GUARD_S)
        yield
    finally:
        if ticket is not None:
            (waiting / name).unlink(missing_ok=True)
            ticket.close()
        for handle in held:
            _give_back(handle)
        mutex.close()


# ---- a run's hang guard ---------------------------------------------------------------------
#
# A hang guard, not a limit: what a run simulates is set by counts (steps, runs, samples), never by
# seconds, and no figure depends on this guard. Each ngspice run (run_ngspice) and session
# (NgspiceSession) is stopped, and fails with a line that says so, once it has held its pool slot
# for run_guard_minutes() (RUN_GUARD_MIN; EMILC_RUN_GUARD_MIN sets another count of minutes),
# counted from the moment it holds the slot: its wait for the slot is not counted. 90 minutes is
# about three times the longest single run measured here, the loop bench's whole run (1907 s at tt
# with other runs on the machine, the CI rehearsal of a7bdfe3, schematic); a run that holds its
# slot that long has hung, or the machine is too slow for the CI's 120 minutes anyway.
RUN_GUARD_MIN = 90.0


def run_guard_minutes():
    """The hang guard of one ngspice run, in minutes in its slot: EMILC_RUN_GUARD_MIN, else
    RUN_GUARD_MIN. A value that is not a positive number raises BenchError."""
    value = os.environ.get("EMILC_RUN_GUARD_MIN")
    if value is None:
        return RUN_GUARD_MIN
    try:
        minutes = float(value)
    except ValueError:
        raise BenchError(f"EMILC_RUN_GUARD_MIN must be a number of minutes, not {value!r}") from None
    if not (math.isfinite(minutes) and minutes > 0):
        raise BenchError(f"EMILC_RUN_GUARD_MIN must be a positive number of minutes, not {value!r}")
    return minutes


class HangGuard:
    """Kills a running process once `minutes` have passed from its construction (make it when the
    run holds its slot and has started); stopped(code) tells whether the guard ended the process
    (it fired and the process died of a signal). cancel() once the process has ended."""

    def __init__(self, process, minutes):
        self.process, self.minutes = process, minutes
        self.fired = threading.Event()
        self._timer = threading.Timer(minutes * 60.0, self._stop)
        self._timer.daemon = True
        self._timer.start()

    def _stop(self):
        self.fired.set()
        with contextlib.suppress(OSError):
            self.process.kill()

    def cancel(self):
        self._timer.cancel()

    def stopped(self, code=None):
        if code is None:
            code = self.process.poll()
        return self.fired.is_set() and code is not None and code < 0

    def message(self):
        return (f"stopped by its hang guard after {self.minutes:g} minutes in its pool slot (its wait for "
                "the slot not counted; benchlib.run_guard_minutes)")


# ---- progress lines: what a long bench is doing, as it goes ----------------------------------
#
# Under signoff a bench's stdout and stderr both go to its run folder's command.log, written as
# the bench writes them (scripts/watch follows that file on the terminal). Progress lines go to
# stderr, flushed, one write a line, as `* ` comments: signoff takes no figure from a line that
# starts with `*`, and they carry none of ngspice's error words, so the output that signoff parses
# keeps its figures and its verdict. The bench's own stdout is left as it is.
_progress_guard = threading.Lock()


def _write_stderr(text):
    """Writes text to stderr in one write, flushed, under the progress lines' lock."""
    with _progress_guard:
        try:
            sys.stderr.write(text)
            sys.stderr.flush()
        except (OSError, ValueError):
            pass


def progress(text):
    """Writes the line `* text` to stderr at once (one write, flushed)."""
    _write_stderr("* " + " ".join(str(text).split()) + "\n")


def _where(folder):
    """The folder as the progress lines name it: relative to SIGNOFF_DIR where it lies inside."""
    folder = Path(folder).resolve()
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        try:
            return str(folder.relative_to(Path(base).resolve())) or "."
        except ValueError:
            pass
    return str(folder)


def _title(deck_text):
    """A deck's title line (its first), shortened for a progress line."""
    first = deck_text.split("\n", 1)[0].strip()
    return first[:60] + ("..." if len(first) > 60 else "")


def _wait_cpu(process):
    """Waits for a child process; returns (exit code, its CPU seconds, user and system)."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except ChildProcessError:        # already reaped elsewhere: no CPU figure
        return process.wait(), math.nan
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _queued(kind, folder, priority):
    progress(f"ngspice {kind} waiting for a pool slot ({priority}): {_where(folder)}")


def _started(kind, folder, deck_text, waited):
    progress(f"ngspice {kind} started: {_where(folder)}/deck.sp ({_title(deck_text)}), "
             f"after {waited:.0f} s for a pool slot")


def _ended(kind, folder, code, cpu_s, wall_s):
    progress(f"ngspice {kind} ended: {_where(folder)}, exit {code}, CPU {cpu_s:.1f} s, "
             f"{wall_s:.0f} s in its slot")


def batch_failures(text):
    """The lines of a batch run's output that say it failed: an error line, an interrupted or
    aborted simulation, none run, a time step too small, a fatal error (as NgspiceSession)."""
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if (low.lstrip().startswith("error") or "simulation interrupted" in low or "no simulations run" in low
                or "timestep too small" in low or "aborted" in low or "fatal" in low):
            bad.append(line.strip())
    return bad


def run_ngspice(folder, deck_text, priority="normal"):
    """Runs one deck in its own folder, in a slot of the shared pool (priority: critical, long or
    normal; see ngspice_slot); returns the log text. Raises BenchError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    guard_min = run_guard_minutes()
    asked = time.monotonic()
    _queued("run", folder, priority)
    # ngspice's stdout goes to a file and is block-buffered there, while its stderr ("Note: Starting
    # dynamic gmin stepping", "Warning: ...") is written at once: on one file the notes landed inside
    # a printed value (the jitter bench at slow, 2026-12-21: "kd1 = 1.5017016430Note: ..." with the
    # "e-07" lines later, so no value was read). So stderr gets a file of its own, run.err, and is
    # appended to run.log after the run: the values' lines stay whole and the log keeps everything.
    with ngspice_slot(priority), open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        began = time.monotonic()
        _started("run", folder, deck_text, began - asked)
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err,
                                   stdin=subprocess.DEVNULL)
        _register(process)
        guard = HangGuard(process, guard_min)      # counts from here: the slot is held
        try:
            code, cpu_s = _wait_cpu(process)
        except BaseException:          # as subprocess.run does: no ngspice is left running
            process.kill()
            process.wait()
            raise
        finally:
            guard.cancel()
            _unregister(process)
        _ended("run", folder, code, cpu_s, time.monotonic() - began)
    errors = (folder / "run.err").read_text(errors="replace")
    if errors:
        with open(folder / "run.log", "a") as log:
            log.write("\n* ngspice's stderr:\n" + errors)
    (folder / "run.err").unlink()
    if guard.stopped(code):
        raise BenchError(f"ngspice in {folder} {guard.message()}")
    text = (folder / "run.log").read_text(errors="replace")
    bad = batch_failures(text)
    if code != 0 or bad:
        raise BenchError(f"ngspice failed in {folder} (exit {code}): {bad[:3]}")
    return text


# ---- ngspice's KLU solver, and the sparse solver where KLU finds no operating point -------------
#
# `.options klu` runs this project's transients faster than ngspice's default sparse solver (the
# whole loop deck by about 22 %, the injected ring's by about 20 %), but at some operating points
# it fails where the sparse solver converges (the curve run at slow, band 2 fine 67: gmin and
# source stepping both failed in the bandgap's HBTs). A bench that adopts KLU runs its deck with
# it first; where an operating point fails, the same deck runs once more from its start without
# KLU (a session: every transient again, so that no figure mixes the two solvers), and a comment
# line in the bench's output says so (solver_notes, printed by bench_main). KLU breaks .noise: a
# deck with a noise analysis stays on the sparse solver.
KLU_OPTION = ".options klu"
_solver_notes = []
_notes_guard = threading.Lock()


def with_klu(deck_text):
    """The deck with KLU_OPTION before its closing .end; a deck with no closing .end, or with a
    noise analysis (which KLU breaks), raises BenchError."""
    body = deck_text.rstrip()
    if not re.search(r"(?im)(^|\n)\.end$", body):
        raise BenchError("a deck for KLU must end with .end")
    if re.search(r"(?im)^\s*\.?noise\b", body):
        raise BenchError("KLU breaks .noise: a deck with a noise analysis runs on the sparse solver")
    return body[:-len(".end")] + KLU_OPTION + "\n.end\n"


def solver_of(deck_text):
    """Which linear solver ngspice uses on the deck: "KLU" or "sparse" (its default)."""
    return "KLU" if re.search(r"(?im)^\s*\.options?\s+(.*\s)?klu\b", deck_text) else "sparse"


def operating_point_failed(error):
    """Whether an ngspice failure (a BenchError's text) is a failed operating point, as ngspice
    reports it ("Transient op failed", "The operating point could not be simulated")."""
    text = str(error).lower()
    return "operating point" in text or "op failed" in text


def note_sparse_rerun(folder, log):
    """Records (and returns) the comment that bench_main prints for a deck run again without KLU.
    It names the KLU run's log and quotes none of ngspice's messages: signoff takes a bench's
    output line with ngspice's error words ("Timestep too small", "simulation(s) aborted") for a
    failed run."""
    note = (f"KLU found no operating point in {folder} (ngspice's messages in {log}); the deck ran "
            "again from its start with ngspice's sparse solver, and its figures are that run's")
    with _notes_guard:
        _solver_notes.append(note)
    return note


def solver_notes():
    """The sparse reruns noted so far in this process, in order."""
    with _notes_guard:
        return list(_solver_notes)


def run_ngspice_klu(folder, deck_text, priority="normal"):
    """run_ngspice on the deck with KLU (with_klu); where its operating point fails, the same deck
    once more without KLU in the same folder (the KLU run's log kept as run_klu.log), noted
    (note_sparse_rerun). Any other failure raises as run_ngspice does."""
    folder = Path(folder)
    try:
        return run_ngspice(folder, with_klu(deck_text), priority)
    except BenchError as error:
        if not operating_point_failed(error):
            raise
    os.replace(folder / "run.log", folder / "run_klu.log")
    note_sparse_rerun(folder, folder / "run_klu.log")
    return run_ngspice(folder, deck_text, priority)


def klu_session(folder, deck_text, body, priority="normal"):
    """body(spice) on an NgspiceSession of the deck with KLU; returns what body returns. Where an
    operating point fails anywhere in the session, the whole session runs again from its start
    without KLU, in folder/sparse (the same deck: the same circuit and mismatch sample), body is
    called again on it and only that run's result is returned, and the rerun is noted
    (note_sparse_rerun). body must therefore keep its results to itself until it returns. Any
    other failure raises."""
    folder = Path(folder)
    try:
        with NgspiceSession(folder, with_klu(deck_text), priority=priority) as spice:
            return body(spice)
    except BenchError as error:
        if not operating_point_failed(error):
            raise
    note_sparse_rerun(folder, folder / "run.log")
    with NgspiceSession(folder / "sparse", deck_text, priority=priority) as spice:
        return body(spice)


# ---- a bench ends at its first failed run ------------------------------------------------------
#
# A bench's side jobs run in threads of a BenchPool (in place of a ThreadPoolExecutor). In a bench
# run by bench_main, an exception that escapes a side job ends the bench at once, with no figure,
# as a crash does: the error line that bench_main prints, every ngspice process of the bench that
# still runs stopped (run_ngspice and NgspiceSession register each one while it runs), exit 1. It
# no longer waits for the chain that the main thread is in: in the CI run of 590ff5f (2026-12-22)
# the band-switch fault's model bench at fast had its frequency step fail at 01:29:56 ("not settled
# within 24 edges") and read it only when its curve run ended 12.2 minutes later, with 6 to 7 of
# the 8 slots idle. An error that a job catches itself keeps its meaning (klu_session's rerun on
# the sparse solver after a failed operating point, a NOT MEASURED line): only what escapes the
# job ends the bench. An error that ends the main thread while side jobs run likewise stops their
# runs rather than waiting for them. Outside bench_main (the tests, an import) a BenchPool is a
# ThreadPoolExecutor: a job's error is raised by its result().
_live = set()                           # the ngspice processes of this bench that run
_live_guard = threading.Lock()          # guards _live and _state
_ending = threading.Event()             # set once the bench ends at once: a new ngspice is stopped
_end_guard = threading.Lock()           # held by the failure that ends the bench
_state = {"bench": None, "began": None, "side_jobs": 0, "closing": False}


def _register(process):
    with _live_guard:
        _live.add(process)
        ending = _ending.is_set()
    if ending:
        with contextlib.suppress(OSError):
            process.kill()


def _unregister(process):
    with _live_guard:
        _live.discard(process)


def stop_ngspice():
    """Stops every ngspice process of this bench that still runs (and any that starts after)."""
    with _live_guard:
        _ending.set()
        running = list(_live)
    for process in running:
        with contextlib.suppress(OSError):
            process.kill()
    for process in running:
        with contextlib.suppress(Exception):
            process.wait(5)


def _say_failed(name, error):
    """What bench_main prints for a bench that ends without its figures. The text goes to stderr in
    one write under the progress lines' lock: print() writes a line and its newline apart, and a
    run's progress line from another thread once landed between them (the CI run of 7fc73fe, the
    fail-fast test: "failfast: side run failed* ngspice run ended: ..."), so the error's line was
    not whole."""
    text = "".join(f"* {name}: {note}\n" for note in solver_notes())
    if not isinstance(error, (BenchError, meas.MeasureError)):
        text += "".join(traceback.format_exception(type(error), error, error.__traceback__))
    _write_stderr(text + f"{name}: {error}\n")
    progress(f"bench {name} ended without its figures after {time.monotonic() - _state['began']:.0f} s "
             "(the line above says why)")


def _end_at_once(error, on_failure=None):
    """Ends the bench process now, exit 1: its ngspice runs stopped, on_failure(error) (where given),
    the failure printed. A second failure meanwhile waits here for the exit."""
    _end_guard.acquire()
    stop_ngspice()
    if on_failure is not None:
        with contextlib.suppress(Exception):
            on_failure(error)
    with contextlib.suppress(Exception):
        _say_failed(_state["bench"], error)
    with contextlib.suppress(Exception):
        sys.stdout.flush()
        sys.stderr.flush()
    os._exit(1)


class BenchPool(ThreadPoolExecutor):
    """A ThreadPoolExecutor whose jobs, in a bench run by bench_main, end the bench at once on an
    exception that escapes them (see above); on_failure(error), where given, runs first (a record
    of the failure). Leaving its `with` block on an error does not wait for the jobs there."""

    def __init__(self, workers, on_failure=None):
        super().__init__(max(1, workers))
        self.on_failure = on_failure

    def submit(self, fn, /, *args, **kwargs):
        def job():
            with _live_guard:
                if _state["closing"]:
                    raise BenchError("the bench is ending: its side jobs are not started")
                _state["side_jobs"] += 1
            try:
                return fn(*args, **kwargs)
            except Exception as error:
                if _state["bench"] is not None:
                    _end_at_once(error, self.on_failure)
                raise
            finally:
                with _live_guard:
                    _state["side_jobs"] -= 1
        return super().submit(job)

    def __exit__(self, kind, value, trace):
        if kind is not None and _state["bench"] is not None:
            self.shutdown(wait=False, cancel_futures=True)
            return False
        return super().__exit__(kind, value, trace)


def bench_main(name, main):
    """Runs a bench's main(); a bench or measurement error is printed and exits 1, never a figure.
    Last, a comment line for each deck run again without KLU (solver_notes), and one that gives
    the CPU minutes of the bench's ngspice runs (for the README). A progress line says when the
    bench starts and ends (progress). Side jobs (BenchPool) end the bench at once on an error that
    escapes them; an error of main() while side jobs run stops them and ends the bench at once."""
    began = time.monotonic()
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    progress(f"bench {name} started: corner {os.environ.get('SIGNOFF_CORNER', '?')}, mismatch seed {seed}, "
             f"folder {os.environ.get('SIGNOFF_DIR', '.')}")
    _state.update(bench=name, began=began, closing=False)
    try:
        try:
            main()
        except Exception as error:
            with _live_guard:
                _state["closing"] = True
                side = _state["side_jobs"]
            if side:
                _end_at_once(error)
            if not isinstance(error, (BenchError, meas.MeasureError)):
                raise
            _say_failed(name, error)
            sys.exit(1)
    finally:
        _state.update(bench=None, closing=False)
    for note in solver_notes():
        print(f"* {name}: {note}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* {name}: ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")
    sys.stdout.flush()
    progress(f"bench {name} ended: {time.monotonic() - began:.0f} s, ngspice CPU "
             f"{(used.ru_utime + used.ru_stime) / 60:.1f} minutes")


def run_many(items, function, on_failure=None):
    """function(item) for each item, as many at once as the pool has slots (the pool itself holds
    them back), in a BenchPool: in a bench, the first error that escapes one ends the bench at once
    (on_failure(error) first, where given); elsewhere the first error is raised once all end."""
    with BenchPool(slots(), on_failure) as pool:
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
# per-cycle periods of scratch runs of this deck, 2026-12-19). The ring goes on speeding up slowly
# as its bias and self-heating settle (about 0.5 % over the first 25 ns at tt), so the figure is
# the frequency of a ring started a few nanoseconds before, and it depends a little on the span it
# is read over: a transient shortened to serve a known lowest frequency (FreeRing, RING_LOW_PERIODS)
# reads lower, by 0.05 % at band 7 fine 127 at tt (4.7121 GHz over 1.2 to 2.72 ns against
# 4.7146 GHz over 1.2 to 4.7 ns: bench tune at tt before and after the change, 2026-12-19), a
# quarter of a fine LSB. So every code of a run is read over the same span (FreeRing).
RING_STOP, RING_SETTLE, RING_STEP = 4.7e-9, 1.2e-9, 5e-12


def diode_loads(outputs):
    """The bandgap's bias outputs ib<k> for k in outputs, each into a diode-connected hv NMOS as the
    top level's spares are (10 units w=4u l=1u, the ring's tail unit: about the bias's own load)."""
    return "".join(f"xl{k} ib{k} ib{k} 0 0 sg13_hv_nmos w=4u l=1u m=10\n" for k in outputs)


def top_wire_load(name):
    """The value of the top level's wire-load element `name` (a line `name node node value` of
    analog/emilc_top.sp) as that file writes it, a number or a parameter it defines: for benches
    that copy a part of the top level and must load it with the same estimate."""
    top = ROOT / "analog" / "emilc_top.sp"
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s+\S+\s+\S+\s+(\S+)", top.read_text()) if top.is_file() else []
    if len(found) != 1:
        raise BenchError(f"{top}: {len(found)} elements named {name}, one expected")
    return found[0]


SECOND_DIVIDER_INPUT_F = 3e-15      # about the second divider's input (its followers' bases)


def first_divider_load():
    """What a first divider's outputs carry in the top level when the deck leaves the rest of the
    path out: the top level's wire to the second divider (Cwd1pm) and about the second divider's
    input (SECOND_DIVIDER_INPUT_F), as one capacitance, e.g. '8.6f'."""
    text = top_wire_load("Cwd1pm")
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)f", text, re.I)
    if not match:
        raise BenchError(f"analog/emilc_top.sp: Cwd1pm is {text!r}, not a number of fF")
    return f"{float(match.group(1)) + SECOND_DIVIDER_INPUT_F * 1e15:.4g}f"


# The ring's output loads in the loop: the output wire to the first divider (cw_ring_div, the one
# estimate that analog/emilc_top.sp defines and uses itself) and the first divider (ib4), whose
# outputs carry the top level's wire to the second divider and about the second divider's input
# (first_divider_load).
RING_LOADS = f"""cwop op 0 {{cw_ring_div}}
cwon on 0 {{cw_ring_div}}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 {first_divider_load()}
cw1n d1n 0 {first_divider_load()}
"""
# ib5 (the second divider's) and the outputs of the blocks that such a deck leaves out
SPARE_LOADS = ("* the bias outputs of the blocks not in the deck into diode-connected loads\n"
               + diode_loads((5, 1, 3, 6, 7, 8, 9, 10, 11)))

RING_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
* the ring's loads in the loop: an idle injector (pp low, pn high), then the output wire and the
* first divider (RING_LOADS)
xinj vddh 0 ib2 0 vdd xp xn injector
* the wire from the injector to stage 1 (the top level's cw_inj_ring)
cwxp xp 0 {cw_inj_ring}
cwxn xn 0 {cw_inj_ring}
""" + RING_LOADS + SPARE_LOADS + """* a start: a 0.5 mA, 100 ps current kick out of one side of stage 1
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
"""


# A transient that serves codes known to run at low_hz or faster is RING_SETTLE plus
# RING_LOW_PERIODS periods of low_hz long (never longer than the full stop): at least 4 whole
# cycles after RING_SETTLE at every such code, with a period to spare.
RING_LOW_PERIODS = 5.5


def whole_steps(stop):
    """stop rounded up to a whole number of RING_STEP, so that linearize's last point is the
    transient's last (a grid point past the stop is extrapolated and once gave a false last edge)."""
    return math.ceil(stop / RING_STEP - 1e-6) * RING_STEP


def ring_window(low_hz, stop=RING_STOP):
    """The transient length that serves codes of low_hz or faster (never more than stop)."""
    if not low_hz > 0:
        raise meas.MeasureError(f"no lowest frequency to size a transient by: {low_hz!r}")
    return whole_steps(min(stop, RING_SETTLE + RING_LOW_PERIODS / low_hz))


class FreeRing:
    """The free-running ring of RING_CIRCUIT in one ngspice session (NgspiceSession on a deck of
    RING_CIRCUIT and code_sources): each measurement runs one transient at a code, the code
    sources altered before it, and gives its frequency over at least 4 whole cycles after
    RING_SETTLE, up to the end of a window.

    measure(band, fine, window): a transient `window` long (ring_window); a code that holds fewer
    than 4 whole cycles in it all the same (one slower than the window was sized for) runs again
    at the full stop, so that a wrong window costs time and never a figure. first(band, fine):
    a full-length transient, whose frequency sizes the window for the codes that run faster; its
    own frequency is taken over that window too, so that every code of a run is read over the same
    span after its start (the ring speeds up a little as it settles: see RING_STOP)."""

    def __init__(self, corner, spice):
        self.corner, self.spice, self.count = corner, spice, 0

    def _run(self, band, fine, stop):
        name = f"ring_{self.count:03d}.txt"
        self.count += 1
        vdd = self.corner.vdd
        alters = [f"alter vc{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
        alters += [f"alter vf{bit} dc = {vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
        self.spice.do(*alters, f"tran {RING_STEP:g} {stop:g}", "let ringd = v(op) - v(on)", "linearize ringd",
                      f"wrdata {name} ringd", "destroy all")
        return meas.read_wrdata(self.spice.folder / name)

    @staticmethod
    def _frequency(data, until):
        inside = data["time"] <= until * (1 + 1e-9)
        return meas.frequency(data["time"][inside], data["ringd"][inside], 0.0, after=RING_SETTLE, cycles=4)

    def measure(self, band, fine, window=None, stop=RING_STOP):
        full = whole_steps(stop)
        if window is None or window >= full:
            return self._frequency(self._run(band, fine, full), full)
        try:
            return self._frequency(self._run(band, fine, window), window)
        except meas.MeasureError:
            return self._frequency(self._run(band, fine, full), full)

    def first(self, band, fine, stop=RING_STOP, low_share=1.0):
        """(frequency over the window it sizes, that window) of a full-length transient; the
        window serves low_share of its frequency (codes that run down to that share of it)."""
        full = whole_steps(stop)
        data = self._run(band, fine, full)
        window = ring_window(low_share * self._frequency(data, full), stop)
        return self._frequency(data, window), window


def ring_session(corner, folder, title, priority="normal"):
    """An NgspiceSession on the free-running ring of RING_CIRCUIT (codes held by code_sources)."""
    deck = corner.deck(title, RING_CIRCUIT + code_sources(0, FINE_MID))
    return NgspiceSession(folder, deck, priority=priority)


def ring_frequencies(corner, folder, codes, stop=RING_STOP, low_hz=None, priority="normal", klu=False):
    """{(band, fine): Hz} of the free-running ring in its loop loads, one transient per code, all
    in one ngspice session (FreeRing), every code read over the same window: without low_hz the
    first code runs full length (FreeRing.first) and sizes the window for the others, so list a
    band's codes from its lowest fine code up; with low_hz every code's window serves low_hz.
    With klu, the session runs on KLU, and where an operating point fails, all of it again on the
    sparse solver (klu_session)."""
    def measure_all(spice):
        table = {}
        ring = FreeRing(corner, spice)
        window = None if low_hz is None else ring_window(low_hz, stop)
        for band, fine in codes:
            if window is None:
                table[(band, fine)], window = ring.first(band, fine, stop)
            else:
                table[(band, fine)] = ring.measure(band, fine, window, stop)
        return table
    if klu:
        deck = corner.deck(f"EMILC free-running ring at {len(codes)} codes", RING_CIRCUIT + code_sources(0, FINE_MID))
        return klu_session(folder, deck, measure_all, priority=priority)
    with ring_session(corner, folder, f"EMILC free-running ring at {len(codes)} codes", priority) as spice:
        return measure_all(spice)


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


def clock_points(rises, high, period, edge=50e-12):
    """The (time, value) corners of clock_pwl's waveform, from time 0."""
    rises = [float(t) for t in rises]
    if not rises or any(b - a < period / 2 + 2 * edge for a, b in zip(rises, rises[1:])) or rises[0] < edge:
        raise BenchError("clock edges must start after one edge time and each come after the previous fall")
    points = [(0.0, 0.0)]
    for t in rises:
        fall = t + period / 2
        points += [(t, 0.0), (t + edge, high), (fall, high), (fall + edge, 0.0)]
    return points


def pwl_vector(points):
    """clock_points as an ngspice vector, for `alter @NAME[pwl] = VECTOR` on a running session."""
    return "[ " + " ".join(f"{t:.6e} {v:g}" for t, v in points) + " ]"


def clock_pwl(name, node_p, node_n, rises, high, period, edge=50e-12):
    """A PWL voltage source that gives a 0 / high clock with a rising edge at each listed time
    (each the 0 % point of a linear edge of `edge`), as pulse(0 high t edge edge period/2-edge):
    high from t + edge to t + period/2, low again at t + period/2 + edge; each rising edge must
    come after the previous edge's fall has ended (a phase step shortens one period)."""
    corners = clock_points(rises, 1, period, edge)
    words = ["0 0"] + [f"{t:.6e} {high if v else 0}" for t, v in corners[1:]]
    lines, row = [f"{name} {node_p} {node_n} pwl("], []
    for point in words:
        row.append(point)
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines.append("+ )")
    return "\n".join(lines)


INJECTED_RING_CIRCUIT = f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* the main path of analog/emilc_top.sp up to the first divider: pulse generator (en held at vdd,
* reft into the ref/2 TSPC stage), its wires to the injector (the top level's), the injector,
* the ring with its output wire and the first divider (RING_LOADS)
xpg vdd 0 ref vdd pp pn reft pulsegen
Cwpp pp 0 {top_wire_load("Cwpp")}
Cwpn pn 0 {top_wire_load("Cwpn")}
xtref vdd 0 reft clk clkb tspc_div2
Cwclk clk 0 {top_wire_load("Cwclk")}
xinj vddh 0 ib2 pp pn xp xn injector
cwxp xp 0 {{cw_inj_ring}}
cwxn xn 0 {{cw_inj_ring}}
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
""" + RING_LOADS + SPARE_LOADS


# ---- an interactive ngspice run: a search that decides each step from the last result --------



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
           "undefined parameter", "is not a valid", "unable to open",
           # ngspice's alter refuses a vector of some 1000 words or more and goes on with the
           # old one (a curve run of 126 reference edges, 2026-12-21: its phase steps never landed)
           "too many args")

    def __init__(self, folder, deck_text, priority="normal"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck_text)
        self.solver = solver_of(deck_text)
        self.priority = priority
        self.count = 0
        self.process = None
        self.guard = None

    def _ended_early(self, during):
        """The BenchError for an ngspice that ended before it had done a command."""
        if self.guard is not None:
            with contextlib.suppress(subprocess.TimeoutExpired):
                self.process.wait(5)
            if self.guard.stopped():
                return BenchError(f"ngspice in {self.folder} {self.guard.message()}, during {during!r}")
        return None

    def __enter__(self):
        guard_min = run_guard_minutes()
        asked = time.monotonic()
        _queued("session", self.folder, self.priority)
        self._slot = ngspice_slot(self.priority)
        self._slot.__enter__()
        self._began = time.monotonic()
        _started("session", self.folder, (self.folder / "deck.sp").read_text(), self._began - asked)
        try:
            self.log = open(self.folder / "run.log", "w")
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
            _register(self.process)
            self.guard = HangGuard(self.process, guard_min)     # counts from here: the slot is held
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
            raise (self._ended_early(commands[0])
                   or BenchError(f"ngspice in {self.folder} ended before: {commands[0]!r}")) from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise (self._ended_early(commands[0])
                       or BenchError(f"ngspice in {self.folder} ended during {commands[0]!r}: "
                                     f"{[x.strip() for x in lines[-3:]]}"))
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
                code, cpu_s = _wait_cpu(self.process)
                _unregister(self.process)
                if self.guard is not None:
                    self.guard.cancel()
                self.log.close()
                _ended(f"session ({self.count} commands)", self.folder, code, cpu_s,
                       time.monotonic() - self._began)
                if kind is None and self.guard is not None and self.guard.stopped(code):
                    raise BenchError(f"ngspice in {self.folder} {self.guard.message()}")
                if kind is None and code != 0:
                    raise BenchError(f"ngspice in {self.folder} exited with {code}")
        finally:
            self._slot.__exit__(None, None, None)
        return False

