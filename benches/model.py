"""Bench model: block measurements at the corner, the loop model's parameter file, then the model.

Every measurement runs at the corner that signoff hands over (SIGNOFF_HEADER, SIGNOFF_NETLIST),
on transistors (schematic):
1. the code table: every band at the fine codes TABLE_FINES (0 and the top always), the ring as
   it sits in the loop (benchlib.ring_frequencies: a band's codes from fine 0 up in one session,
   each later transient as long as fine 0's frequency needs); then the code nearest 3.2 GHz on
   the interpolated table, measured and refined once by the table's local slope;
2. the temperature coefficient: that code at 0, 27 and 105 C (the header's .temp replaced in a
   copy), fitted to tc1 (tc2 where a line misses a point by more than 300 ppm);
3. the coefficients of vdd and vddh: that code with each supply 1 % up (the header's .param
   replaced in a copy; the code levels follow vdd, as the logic's do);
4. the phase-transfer curve and kappa (kappa_run): the pulse generator, injector and ring
   (bandgap bias, the ring's loop loads, the reference through 50 ohm with 50 ps edges) at that
   code in one ngspice session paused after every reference edge: the ring locks (the first
   injected edge starts it), then reference phase steps of +CURVE_STEP_UI and -CURVE_STEP_UI
   ring UI, each run edge by edge until the phase has settled, then steps of +0.1, -0.08 and the
   wider lag steps WIDE_LAG_UI; the whole run is read as one map e_(k+1) = e_k - G(e_k) + d(k)
   with the ring's creeping free-running drift d(k) (meas/realign.py map_fit: its bias and
   self-heating still settle after its start), placed on the model's scale at the lock before
   the first step by the free-running drift f0 T_ref - N (map_curve). kappa is the map's slope at
   the lock point; its curve goes to the parameter file as `realign` lines, and the lock range it
   predicts is printed; each decay's own curve (against a settled straight line) is printed for
   the record, and the 0.1 UI step's decay is checked against that curve's map;
5. the injection delay: reference (at the pulse generator's pin) to pp, both at half their
   swing, through the pulse generator alone, loaded by the injector's bases (injector biased by
   a 50 uA bench source, its collectors held at vddh - 0.2 V by bench sources), at 0, 27 and
   105 C and with vdd 1 % up; the reference's level stays at the corner's vdd (it comes from
   off-chip).
6. the carries: the C++ loop model (built in its own run folder beside the block runs,
   model/model.mk; a failed build fails the bench) runs its `ramp` once on a file of items 1 to
   5 (model_params_nokick.txt: no kick table); its `* fine_step` lines give the fine codes that
   the tracking passes (heating and cooling, both supply steps), so the carries it crosses (a
   step in which more than one bit changes). Then the free-running ring at both sides of every
   carry crossed and at every code the carry runs use (one ngspice session a band,
   benchlib.ring_frequencies: these codes join the code table, and give each run's reference and
   each step's ideal part); then, side by side: the carry runs on the injected ring (carry_run:
   the pulse generator, injector and ring of the curve's deck, locked at the run's first code
   with the reference at N periods of its free-running frequency, the fine bits from PWL sources
   with 50 ps edges through 1 kohm, each step a quarter of a reference period after an edge and
   held edge by edge until settled): one carry of each size crossed (the one nearest the middle
   of the ramp's fine range) lo -> hi -> lo, and 63 -> 64 -> 65 -> 64 -> 63 (63/64 and the
   one-bit step) in each band in use; the lock point at 0 and 105 C (lock_point_run at the
   curve's code, the reference at the ring's free-running frequency there over N, 12 edges) less
   the pulse path's delay: lock_phase_per_k; and 63 <-> 64 on the free-running ring in its loop
   loads (free_kicks, the reading this item used before the injected runs), for the comparison.
   Each injected step gives two readings (meas/kick.py):
   - row code_kick (code_kick_ui, the largest of all steps): step_kicks, the phase's largest
     excursion beyond its settled shift, the realignment's own response to the step included, as
     the loop meets it;
   - the kick table (the DAC's kick K, as the loop model adds it: model/README.md, Tracking):
     dac_kick, the first phase after the step less the model's response at that edge to the same
     step without a kick. Between two injections the ring runs free, and a phase is read just
     before its edge's injection acts, so that response is the ideal step's (f_after - f_before)
     times the time from the step to the edge (3.725 ns of a 5 ns period); the curve acts only
     from the next edge on. What is left is the phase that the step's transient gained or lost,
     which is what the free-running ring's excess measures (meas/freekick.py): the free-ring
     reading of 63 <-> 64 is printed beside the injected one.
   The other way round, the row's figure for a kick is the model's response to it: the curve's
   map (meas/kick.py model_step_kick, a Python stand-in of the model's injector on the measured
   curve) from the lock at the old code with the kick in the first period, read as step_kicks
   reads the transistors; printed for every step (from the injected ring's kick) and for 63 <->
   64 from the free ring's kick. The settled shift over the curve gives a frequency step too,
   printed beside the free ring's for the record; the code table takes the free ring's.
It writes model_params.txt in $SIGNOFF_DIR (the format of model/README.md; `source` and the first
line name the views of the blocks' netlist beside it), runs the model's `ramp` scenario on it
(10 ms, 0 to 105 C and 105 to 0 C, 1 % steps of both supplies down and up: the largest peak and
count of the four runs), the same with a main-to-replica drift difference of +-DRIFT_DIFF_PCT
over 0 to 105 C (drift_lost_lock, drift_peak_phase_ui: the larger of the two) and its
`coldstart` scenario (at the corner's temperature and supplies), and prints the model's
ramp_lost_lock, ramp_peak_phase_ui, coldstart_us, drift_lost_lock, drift_peak_phase_ui (judged with
the kick table, the carries' frequencies and the lock point's drift of item 6) and code_kick_ui
(item 6, transistors). The frequency steps of row model_freq (freq_steps, freqstep_run,
model_freqstep, compare_freq) are run by bench loop, at its preset codes beside its own curve run of
the same deck (benches/loop.py, step 4): this bench runs none of them, so that a fault run of it
reruns only what its own rows read.
"""

import datetime
import math
import subprocess
from benchlib import BenchPool  # side jobs: one that fails ends the bench at once
from pathlib import Path

import numpy as np

from benchlib import (BAND_BITS, BANDS, FINE_BITS, FINE_MID, FINES, INJECTED_RING_CIRCUIT, RING_CIRCUIT, RING_STEP,
                      ROOT, BenchError, Corner, bench_main, NgspiceSession, clock_pwl, code_sources, corner_copy,
                      klu_session, meas, note_sparse_rerun, operating_point_failed, ring_frequencies, run_ngspice,
                      run_ngspice_klu, slots, top_wire_load, views_beside, with_klu)
import loopfit  # noqa: E402  (meas/ is on the path through benchlib)
import realign  # noqa: E402
import freekick  # noqa: E402
import kick as kickmeas  # noqa: E402  (meas/kick.py)

N, F_REF, TARGET = 16, 200e6, 3.2e9
T_REF = 1 / F_REF
T_RING = T_REF / N
MODES = range(12, 17)       # the specification's modes: N = 12 .. 16 (2.4 .. 3.2 GHz)
FINE_TOP = FINES - 1
TABLE_FINES = (0, FINES // 3, (2 * FINES) // 3, FINE_TOP)   # 0 42 85 127 with 7 bits
TEMPS = (0.0, 27.0, 105.0)
SUPPLY_STEP = 0.01          # relative supply step of the coefficients
STEP_UI = 0.1               # the loop bench's reference phase step (benches/loop.py)
EDGE = 50e-12               # the reference's 0-100 % edges
KAPPA_FIRST = 1e-9          # the block run's first reference edge (the injection starts the ring)
SETTLED_UI = 0.02           # locked before the loop bench's step: at most this phase move a period there
KAPPA_STEP = 5e-12          # 62 steps a ring cycle at 3.2 GHz, as the whole loop
# The phase-transfer curve (kappa_run) and the frequency steps (freqstep_run): one ngspice session
# each, paused CURVE_PAUSE after every reference edge; counts of reference edges, never seconds.
CURVE_PAUSE = 0.2e-9        # after an edge: its crossing at the pulse generator's pin lies some 25 ps in
CURVE_MARGIN = 1e-9         # the transient's end after the last planned edge (edges move by < 0.5 ns)
LOCK_LEAST, LOCK_MOST = 4, 30   # phases from the start (edge 1 on) before the lock is judged; the limit
LOCK_RUN, LOCK_TOL = 2, 0.004   # locked: this many moves in a row of at most LOCK_TOL UI a period (the
                                # lock point itself creeps while the ring's bias settles after its start)
CURVE_STEP_UI = 0.42        # the curve's steps, each way: its outermost points lie beyond 0.4 UI
DECAY_LEAST, DECAY_MOST = 6, 30  # phases from a step's edge on: before settling is judged; the limit
DECAY_RUN, DECAY_TOL = 2, 0.002  # settled: this many moves in a row of at most DECAY_TOL UI a period
SMALL_STEP_UI, SMALL_AFTER = 0.1, 9   # the slow-tail check: a 0.1 UI step and 9 edges from it on
# Last, a small step the other way (the reference early: the ring lags), SMALL_AFTER edges: at
# slow the -0.42 UI step's first injection pulled the ring past its lock point (-0.426 to +0.075
# UI), so every later error of all three decays lay on the leading side and the lagging side had no
# point within 0.1 UI of the lock (the sign-off run of 781524b, loop and model benches at slow,
# 2026-12-20, schematic); this step gives the lagging side its small errors. It runs at every
# corner: at fast the -0.42 UI step's decay left lag-side points at -0.16, -0.12, -0.07 and -0.03 UI
# only, and between them the interpolated curve pulled some 10 % less than the transistors, so the
# model settled 20 % further out than they did on a +0.3 % frequency step (model bench with the
# frequency steps at fast, 2026-12-20, schematic: model_freq_error_pct 22.6 %); lag_points, the
# count of such points, is printed beside it.
SMALL_LAG_UI = 0.08
# Then two wider lag steps (WIDE_LAG_UI, WIDE_AFTER edges each): the decays above leave the lagging
# side between -0.08 and -0.4 UI unmeasured at tt (the -0.42 UI step is pulled past the lock point
# in one injection), where a +0.3 % frequency step settles the transistor ring (-0.086 UI from its
# lock, curve run and frequency steps of the rehearsal of 50d886f, tt, 2026-12-21, extracted
# injector and ring); the model's straight line across the gap settled it at -0.105 UI
# (docs/failures/model-freq-step-creep.md). The map fit (realign.map_fit) needs no settled decay.
WIDE_LAG_UI, WIDE_AFTER = (0.2, 0.12), 6
# The map fit starts at this phase (edge MAP_FIRST + 1): the ring's first edges after its start
# move by 0.03 to 0.1 UI a period while its swing still grows (the curve runs of the rehearsal of
# 50d886f at tt, slow and fast).
MAP_FIRST = 6
FREQ_STEP_PCT = 0.3         # the frequency steps, each way: inside the lock range (1.0 % at slow)
FREQ_LEAST, FREQ_MOST = 12, 24   # phases from the first period of the new length on: least, limit
FREQ_PRE = 4                # locked phases before the frequency step: the lock's own drift
DELAY_EDGES, DELAY_STEP = 4, 2e-12
# The codes near 3.2 GHz and the coefficient runs at the code nearest it run at NEAR_LOW of that
# frequency or faster (0 C at slow is 5 % under 105 C, the largest drift of the band plan; see
# analog/ring.sp), so their transients are shortened to serve that (benchlib.FreeRing).
NEAR_LOW = 0.8
# Every run of the block measurements is in the pool's "long" class (benchlib.ngspice_slot): they
# follow one another (code table, code near 3.2 GHz, the curve run) and the bench ends on the curve run.
BLOCK_PRIORITY = "long"


def set_mode(n):
    """Another mode for the benches that reuse this module's runs (bench loop's EMILC_LOOP_N):
    N, the target N F_REF and the ring UI T_REF / N, read by every function here at its call. This
    bench itself never calls it and stays at N = 16."""
    global N, TARGET, T_RING
    if isinstance(n, bool) or not isinstance(n, int) or n not in MODES:
        raise BenchError(f"N = {n!r} is not one of the specification's modes {MODES.start} .. {MODES.stop - 1}")
    N, TARGET, T_RING = n, n * F_REF, T_REF / n


def pool():
    return BenchPool(max(slots(), 2))


# ---- 1. code table ---------------------------------------------------------------------------

def code_table(corner, folder, fines=TABLE_FINES):
    """{(band, fine): Hz} at `fines` of every band (TABLE_FINES unless told), one ngspice run a band
    (on KLU, all of it again on the sparse solver where an operating point fails there:
    benchlib.ring_frequencies)."""
    with pool() as ex:
        parts = list(ex.map(lambda b: ring_frequencies(corner, Path(folder) / f"band{b}",
                                                       [(b, f) for f in fines], priority=BLOCK_PRIORITY,
                                                       klu=True),
                            range(BANDS)))
    table = {}
    for part in parts:
        table.update(part)
    return table


def refine_code(corner, folder, table):
    """The code nearest TARGET: the logic's way on the interpolated table (band nearest at the
    middle fine code, then the fine code), measured, then one step by the table's local slope
    and measured again. Both are added to the table; returns the measured code nearest TARGET
    and its frequency."""
    curves = loopfit.check_code_table(table, BANDS, FINE_TOP)
    (band, fine), _ = loopfit.nearest_code(curves, TARGET, FINE_MID)
    measured = {}
    for attempt in range(2):
        if (band, fine) not in measured:
            measured.update(ring_frequencies(corner, Path(folder) / f"near{attempt}", [(band, fine)],
                                             low_hz=NEAR_LOW * TARGET, priority=BLOCK_PRIORITY, klu=True))
        f_here = measured[(band, fine)]
        lo, hi = max(fine - 8, 0), min(fine + 8, FINE_TOP)
        per_lsb = (loopfit.interpolate(curves, band, hi) - loopfit.interpolate(curves, band, lo)) / (hi - lo)
        if per_lsb <= 0:
            raise BenchError(f"band {band} does not rise with the fine code near {fine}")
        fine = int(min(max(round(fine + (TARGET - f_here) / per_lsb), 0), FINE_TOP))
    table.update(measured)
    code, freq = meas.nearest_code(measured, TARGET)
    return code, freq


# ---- 2., 3. temperature and supply coefficients ----------------------------------------------

def ring_at(corner, folder, code, low_hz, **change):
    """The free-running ring at one code, with the header's temperature or a supply changed; its
    transient serves low_hz (benchlib.FreeRing)."""
    other = corner_copy(corner, folder, **change) if change else corner
    return ring_frequencies(other, folder, [code], low_hz=low_hz, priority=BLOCK_PRIORITY, klu=True)[code]


def coefficients(corner, folder, code, f0):
    """tc1, tc2 from TEMPS (the corner's own temperature is f0's run), kvdd and kvddh from
    SUPPLY_STEP steps."""
    folder = Path(folder)
    if corner.temp not in TEMPS:
        raise BenchError(f"the corner's temperature {corner.temp} C is not one of {TEMPS}")
    jobs = {f"t{int(t)}": dict(temp=t) for t in TEMPS if t != corner.temp}
    jobs["vdd"] = dict(vdd=corner.vdd * (1 + SUPPLY_STEP))
    jobs["vddh"] = dict(vddh=corner.vddh * (1 + SUPPLY_STEP))
    with pool() as ex:
        futures = {name: ex.submit(ring_at, corner, folder / name, code, NEAR_LOW * f0, **change)
                   for name, change in jobs.items()}
    got = {name: future.result() for name, future in futures.items()}
    freqs = [f0 if t == corner.temp else got[f"t{int(t)}"] for t in TEMPS]
    tc = loopfit.temperature_coefficients(TEMPS, freqs, corner.temp)
    kvdd = loopfit.relative_coefficient(f0, got["vdd"], corner.vdd, jobs["vdd"]["vdd"])
    kvddh = loopfit.relative_coefficient(f0, got["vddh"], corner.vddh, jobs["vddh"]["vddh"])
    return {"tc": tc, "freqs_t": dict(zip(TEMPS, freqs)), "f_vdd": got["vdd"], "f_vddh": got["vddh"],
            "kvdd": kvdd, "kvddh": kvddh}


# ---- 4. the phase-transfer curve and kappa ---------------------------------------------------

# ngspice's alter takes a vector of fewer than some 1000 words (996 numbers passed, 1000 failed:
# "alter: too many args", ngspice-45, a development session on a resistor deck, 2026-12-21): a
# moved reference lists its edges from the paused one on, the paused transient's past needing none
ALTER_MOST_NUMBERS = 990


def pwl_vector(rises, high, period=T_REF, edge=EDGE):
    """The points of benchlib.clock_pwl's waveform as an ngspice vector, for an alter of the
    reference source's pwl (each rising edge the 0 % point of a linear edge, high to rise +
    period / 2). More than ALTER_MOST_NUMBERS numbers raise."""
    if 2 + 8 * len(rises) > ALTER_MOST_NUMBERS:
        raise BenchError(f"a reference of {len(rises)} edges is more than ngspice's alter takes")
    points = [(0.0, 0.0)]
    for t in rises:
        fall = t + period / 2
        points += [(t, 0.0), (t + edge, high), (fall, high), (fall + edge, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points[1:], points[2:])):
        raise BenchError("reference edges closer than half a period and two edges")
    return "[ " + " ".join(f"{t:.9e} {v:g}" for t, v in points) + " ]"


class InjectedRing:
    """The pulse generator, injector and ring deck (benchlib.INJECTED_RING_CIRCUIT: bandgap bias,
    the ring's loop loads) at a code, the reference a PWL source through 50 ohm with EDGE edges,
    in one ngspice session (benchlib.NgspiceSession, a pool slot while it is open). The first
    reference edge starts the ring, as in the loop. The transient pauses CURVE_PAUSE after each
    reference edge; phases() gives the ring's phase against each edge from the second on
    (loopfit.cycle_phases, ring UI of T_RING; an early ring reads lower), and the edges after
    the current one can be moved (a phase step, a frequency step) by an alter of the source."""

    def __init__(self, corner, folder, code, edges_max, title, priority=None):
        self.corner, self.folder = corner, Path(folder)
        band, fine = code
        self.t_ring = T_RING
        self.edges = KAPPA_FIRST + T_REF * np.arange(edges_max)
        self.t_max = self.edges[-1] + CURVE_MARGIN
        self.body = (INJECTED_RING_CIRCUIT + code_sources(band, fine) + "\n"
                     + clock_pwl("vrefs", "refs", "0", self.edges, f"{corner.vdd:g}", T_REF, EDGE)
                     + "\nrref refs ref 50\n")
        self._open(title, priority)

    def _open(self, title, priority):
        """The session on self.body (KLU; run_folder the folder until a sparse rerun moves it)."""
        self.title, self.priority = title, priority or BLOCK_PRIORITY
        self.run_folder = self.folder
        self.solver_note = None
        self.spice = NgspiceSession(self.folder, with_klu(self.corner.deck(title, self.body)), priority=self.priority)
        self.started, self.at = False, -1

    def __enter__(self):
        self.spice.__enter__()
        return self

    def __exit__(self, *exc):
        return self.spice.__exit__(*exc)

    def _start(self, commands):
        """The first transient. KLU runs this deck about 20 % faster than ngspice's own sparse
        solver (slow, band 5 fine 86, 15 ns: 45 s against 56 s), but at some codes its operating
        point fails where the sparse solver's converges (slow, band 2 fine 67, the fault runs of the
        sign-off: gmin and source stepping both failed in the bandgap's HBTs). Then the same deck
        runs once more, in the folder's sparse/, without KLU, and the rerun is noted
        (benchlib.note_sparse_rerun: bench_main prints it); solver_note holds the note."""
        try:
            self.spice.do(*commands, pause=True)
            return
        except BenchError as error:
            if not operating_point_failed(error):
                raise
            first = error
        self.spice.__exit__(BenchError, first, None)
        self.run_folder = self.folder / "sparse"
        self.solver_note = note_sparse_rerun(self.folder, self.folder / "run.log")
        self.spice = NgspiceSession(self.run_folder, self.corner.deck(self.title, self.body), priority=self.priority)
        self.spice.__enter__()
        self.spice.do(*commands, pause=True)

    def advance(self, k):
        """Runs on to CURVE_PAUSE after edge k; returns the phases at edges 1 .. k (ring UI of
        t_ring: T_RING here, a carry run's own in CarryRing)."""
        if k >= self.edges.size:
            raise meas.MeasureError(f"{self.folder}: edge {k} is past the reference's {self.edges.size} edges")
        pause = self.edges[k] + CURVE_PAUSE
        wrdata = "wrdata curve.txt v(ref) v(op) v(on)"
        if self.started:
            self.spice.do("delete all", f"stop when time > {pause:.9e}", "resume", wrdata, pause=True)
        else:
            self._start(["save v(ref) v(op) v(on)", f"stop when time > {pause:.9e}",
                         f"tran {KAPPA_STEP:g} {self.t_max:.9e}", wrdata])
            self.started = True
        self.at = k
        data = meas.read_wrdata(self.run_folder / "curve.txt")
        t = data["time"]
        refs = meas.crossings(t, data["v(ref)"], self.corner.vdd / 2)
        if refs.size != k + 1:
            raise meas.MeasureError(f"{self.folder}: {refs.size} reference edges by {t[-1]:.4g} s, {k + 1} sent")
        ring = meas.crossings(t, data["v(op)"] - data["v(on)"], 0.0)
        return loopfit.cycle_phases(refs[1:], ring, self.t_ring)

    def move(self, first, new_edges):
        """Edges first .. end replaced (they must all lie after the paused time)."""
        new_edges = np.asarray(new_edges, float)
        if first <= self.at or new_edges.size != self.edges.size - first:
            raise BenchError("only edges after the paused one can move")
        if new_edges[-1] + CURVE_PAUSE > self.t_max:
            raise BenchError("a moved edge lies past the transient's end")
        self.edges[first:] = new_edges
        # the edges from the paused one on (it rose before the pause and falls after it): the
        # waveform from now on is the whole one's
        self.spice.do(f"alter @vrefs[pwl] = {pwl_vector(self.edges[max(self.at, 0):], self.corner.vdd)}")

    def phase_step(self, first, step_ui):
        """Every edge from `first` on step_ui ring UI late (a delayed reference: the ring leads)."""
        self.move(first, self.edges[first:] + step_ui * T_RING)

    def frequency_step(self, first, pct):
        """The reference (1 + pct / 100) times faster from edge `first` on."""
        period = T_REF / (1 + pct / 100.0)
        self.move(first, self.edges[first - 1] + period * np.arange(1, self.edges.size - first + 1))

    def run_until_settled(self, first_index, least, most, run, tol, what):
        """Advances edge by edge from phase index first_index (edge first_index + 1) until `run`
        moves in a row are within tol UI, after at least `least` edges and at most `most`;
        returns the phases. Not settled by `most` raises."""
        k = first_index + least
        while True:
            phases = self.advance(k)
            if realign.settled(phases[first_index:], run=run, tol_ui=tol):
                return phases
            if k >= first_index + most:
                raise meas.MeasureError(f"{self.folder}: {what} not settled within {most} edges (moves within {tol} UI, "
                                        f"{run} in a row): phases " + " ".join(f"{x:+.4f}" for x in phases[first_index:]))
            k += 1


def lock(ring):
    """Runs the ring from its start to a lock; returns the phase index of the last locked edge."""
    phases = ring.run_until_settled(0, LOCK_LEAST, LOCK_MOST, LOCK_RUN, LOCK_TOL, "the lock after the start")
    return phases.size - 1


def free_drift_ui(f_free):
    """The free-running ring's gain a reference period, f T_ref - N UI, as the loop model's ring
    gains it at the code table's frequency (model/README.md, Injector)."""
    return f_free * T_REF - N


def kappa_run(corner, folder, code, f0=None, priority=BLOCK_PRIORITY):
    """The block run of item 4: the phase-transfer curve g(e) of the pulse generator, injector and
    ring (InjectedRing) at the code, and its slope at the lock point, kappa.

    One ngspice session: the ring locks (its phase moves by at most LOCK_TOL a period, LOCK_RUN
    periods in a row, checked at each pause); then every later reference edge comes CURVE_STEP_UI
    late (the ring leads by that much), and the session runs edge by edge until the phase has
    settled (DECAY_TOL, DECAY_RUN in a row; at most DECAY_MOST edges); then every later edge comes
    CURVE_STEP_UI early again (the ring lags), settled the same way; last, a SMALL_STEP_UI delay
    with SMALL_AFTER edges after it (the slow-tail check: its error SMALL_AFTER - 1 periods after
    the step, against what the curve's map predicts), then a SMALL_LAG_UI advance with as many
    (the lagging side's small errors; "lag_points_before" counts those the earlier decays left
    within realign.SMALL_UI of the lock point). Each decay gives G(x) = x_k - x_{k+1}
    (meas/realign.py) against the settled phase (a straight line through the 2 phases before its
    step and the 2 last phases); the free-running drift d = f0 T_ref - N (f0 the code's
    free-running frequency, as in the code table: measured here when not given) places the lock
    point, g(e) = G(e - e_s) + d. Returns {"kappa", "curve", "branches", "lock_range_pct",
    "small", "drifts", "code", "f0", "lock_phase_ui"}; "kappa" is the curve's slope at the lock
    point, "lock_phase_ui" the ring's settled phase against the reference before the first step
    (loopfit.cycle_phases' convention, the mean of the last LOCK_RUN + 1 locked phases), which the
    loop bench aims its start error from. `priority` is the pool class of its runs (the loop
    bench runs it in its critical chain)."""
    folder = Path(folder)
    if f0 is None:
        f0 = ring_frequencies(corner, folder / "free", [code], low_hz=NEAR_LOW * TARGET,
                              priority=priority, klu=True)[code]
    edges_max = LOCK_MOST + 2 * (DECAY_MOST + 1) + 2 * SMALL_AFTER + len(WIDE_LAG_UI) * WIDE_AFTER + 4
    title = "EMILC phase-transfer curve: pulse generator, injector and ring, reference phase steps once locked"
    with InjectedRing(corner, folder, code, edges_max, title, priority=priority) as ring:
        locked = lock(ring)
        spans = []
        start = locked + 1                      # phase index of the step's edge
        for sign in (+1, -1):
            # phase index i is edge i + 1
            ring.phase_step(start + 1, sign * CURVE_STEP_UI)
            phases = ring.run_until_settled(start, DECAY_LEAST, DECAY_MOST, DECAY_RUN, DECAY_TOL,
                                            f"the decay of the {sign * CURVE_STEP_UI:+g} UI step")
            spans.append((start, phases.size))
            start = phases.size
        ring.phase_step(start + 1, SMALL_STEP_UI)
        phases = ring.advance(start + SMALL_AFTER)
        lag_start = phases.size
        lag_before = lag_points(phases, spans + [(start, lag_start)])
        ring.phase_step(lag_start + 1, -SMALL_LAG_UI)
        phases = ring.advance(lag_start + SMALL_AFTER)
        wide = []                               # (phase index of the step's edge, step in UI, model sign)
        for size in WIDE_LAG_UI:
            at = phases.size
            ring.phase_step(at + 1, -size)
            phases = ring.advance(at + WIDE_AFTER)
            wide.append((at, -size))
        lag_end = lag_start + SMALL_AFTER
    # the phases before the first step are those the lock was judged on
    lock_phase = float(meas.wrap(np.mean(realign.unwrapped(phases[:locked + 1], locked)[locked - LOCK_RUN:])))
    branches, drifts = [], []
    for (a, b), name in zip(spans, ("lead", "lag")):
        x, drift = realign.decay_errors(phases[:b], a, end_window=2, pre_window=2)
        branches.append((name, x))
        drifts.append(drift)
    # the small step's decay is a branch of the curve too: at tt the +0.42 UI step was pulled past
    # the lock point (over-pull), so the leading side's small errors come from it alone
    x_small, drift_small = realign.decay_errors(phases[:lag_start], start, end_window=2, pre_window=2)
    branches.append(("small", x_small))
    drifts.append(drift_small)
    x_lag, drift_lag = realign.decay_errors(phases[:lag_end], lag_start, end_window=2, pre_window=2)
    branches.append(("small lag", x_lag))
    drifts.append(drift_lag)
    steps = [CURVE_STEP_UI, -CURVE_STEP_UI, SMALL_STEP_UI, -SMALL_LAG_UI]
    d = free_drift_ui(f0)
    decays = realign.transfer_curve([x for _, x in branches], steps, d)
    # the curve for the model: the whole run read as one map with the ring's creep (realign.map_fit,
    # docs/failures/model-freq-step-creep.md), placed at the lock before the first step; the
    # decays' own curve above stays for the record
    map_steps = {spans[0][0]: CURVE_STEP_UI, spans[1][0]: -CURVE_STEP_UI, spans[1][1]: SMALL_STEP_UI,
                 lag_start: -SMALL_LAG_UI}
    map_steps.update({at: size for at, size in wide})
    fit = realign.map_fit(phases, map_steps, min(MAP_FIRST, locked - 1))   # (an early lock: from before it)
    placed = realign.map_curve(fit, d, locked)
    curve = dict(decays, points=placed["points"], kappa=placed["kappa"], lock_ui=placed["lock_ui"],
                 clamped=placed["clamped"], drift_ui=d)
    above, below = realign.lock_range_pct(curve["points"], N)
    # the margins from the run's own lock point: the largest pull about it each side, G = g - d
    raw_x = np.array([p[0] for p in curve["raw"]])
    raw_g = np.array([p[1] for p in curve["raw"]])
    margins = (100 * float(np.max(raw_g[raw_x > 0])) / N, 100 * float(-np.min(raw_g[raw_x < 0])) / N)
    # the small step: against the phase before it (the line of the 4 phases before the step)
    pre = np.arange(start - 4, start)
    flat = realign.unwrapped(phases, start - 1)
    drift_pre, offset = np.polyfit(pre, flat[pre], 1)
    line = offset + drift_pre * np.arange(lag_start)
    small = -meas.wrap(phases[start:lag_start] - line[start:])
    raw = curve["raw"]
    mapped = [float(small[0])]
    xs, gs = np.array([p[0] for p in raw] + [0.0]), np.array([p[1] for p in raw] + [0.0])
    order = np.argsort(xs)
    for _ in range(small.size - 1):
        mapped.append(mapped[-1] - float(np.interp(mapped[-1], xs[order], gs[order])))
    return {"kappa": curve["kappa"], "curve": curve, "decay_curve": decays, "map": fit, "map_curve": placed,
            "branches": branches, "drifts": drifts,
            "lock_range_pct": (above, below), "margin_pct": margins, "small": small, "small_mapped": np.array(mapped),
            "small_drift": float(drift_pre), "lock_edges": locked + 2, "phases": phases, "code": code, "f0": f0,
            "lock_phase_ui": lock_phase, "solver_note": ring.solver_note, "lag_points_before": lag_before}


def lag_points(phases, spans):
    """The decays' pull points on the lagging side within realign.SMALL_UI of the lock point (x < 0,
    this module's sign): spans [(step index, end)] of the phases, each decay read as kappa_run reads
    it (realign.decay_errors against its settled line)."""
    count = 0
    for a, b in spans:
        x, _ = realign.decay_errors(phases[:b], a, end_window=2, pre_window=2)
        px, _ = realign.pull_points(x)
        count += int(np.count_nonzero((px < 0) & (px >= -realign.SMALL_UI)))
    return count


def freqstep_run(corner, folder, code, pct):
    """The transistors' response to a reference frequency step of pct % while locked, on the deck
    of the curve (InjectedRing): lock, then from the next edge on the reference runs
    (1 + pct / 100) times faster; edge by edge until settled (FREQ_LEAST to FREQ_MOST edges).
    E_K (the model's sign) against the phase at the last edge before the step, as read; the lock's
    own drift before the step (a straight line through the FREQ_PRE phases before it) is returned
    for the record (taking it out overstated the creep, which slows: at tt it turned a settled
    response into a drifting one). Returns
    {"errors", "raw", "drift"}."""
    edges_max = LOCK_MOST + FREQ_MOST + 4
    title = f"EMILC frequency step {pct:+g} %: pulse generator, injector and ring, once locked"
    with InjectedRing(corner, folder, code, edges_max, title) as ring:
        locked = lock(ring)
        step_at = locked + 1                        # phase index of the first edge of a new period
        ring.frequency_step(step_at + 1, pct)
        phases = ring.run_until_settled(step_at, FREQ_LEAST, FREQ_MOST, DECAY_RUN, DECAY_TOL,
                                        f"the response to a {pct:+g} % frequency step")
    raw = realign.freqstep_errors(phases, step_at)
    pre = np.arange(max(step_at - FREQ_PRE, 0), step_at)
    flat = realign.unwrapped(phases, step_at - 1)
    drift = float(np.polyfit(pre, flat[pre], 1)[0]) if pre.size >= 2 else 0.0
    # the lock's creep slows (docs/failures/realign-lock-creep.md): a straight line through the
    # phases before the step overstates it later, so E_K are taken as read; the drift is printed
    errors = raw
    return {"errors": errors, "raw": raw, "drift": drift, "pct": pct, "step_at": step_at}


# ---- 5. injection delay ----------------------------------------------------------------------

# the wires as the top level has them (benchlib.top_wire_load: analog/emilc_top.sp's estimates)
DELAY_CIRCUIT = f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
xpg vdd 0 ref vdd pp pn reft pulsegen
Cwpp pp 0 {top_wire_load("Cwpp")}
Cwpn pn 0 {top_wire_load("Cwpn")}
xtref vdd 0 reft clk clkb tspc_div2
Cwclk clk 0 {top_wire_load("Cwclk")}
* the load: the injector's inputs (its bias from a 50 uA bench source, its outputs on bench
* sources at the ring's common mode)
iib vddh ib 50u
xinj vddh 0 ib pp pn xp xn injector
vxp xp 0 {{vddh - 0.2}}
vxn xn 0 {{vddh - 0.2}}
"""


def delay_run(corner, folder, with_vdd_step, edges=DELAY_EDGES, step=DELAY_STEP):
    """Reference-to-pp delays (s) at the header's temperature: [nominal vdd] or [nominal, +1 %];
    each the mean over `edges` reference edges but the first, in transients of time step `step`."""
    rises = [1e-9 + k * T_REF for k in range(edges)]
    t_stop = rises[-1] + 1.5e-9
    supplies = [corner.vdd] + ([corner.vdd * (1 + SUPPLY_STEP)] if with_vdd_step else [])
    runs = []
    for i, v in enumerate(supplies):
        runs.append(f"alter vl dc = {v:.6g}\ntran {step:g} {t_stop:.6e}\nlinearize v(ref) v(pp)\n"
                    f"wrdata delay_{i}.txt v(ref) v(pp)\ndestroy all")
    body = (DELAY_CIRCUIT + clock_pwl("vref", "refs", "0", rises, f"{corner.vdd:g}", T_REF, EDGE)
            + "\nrref refs ref 50\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(runs) + "\n.endc\n")
    run_ngspice(folder, corner.deck("EMILC injection delay: pulse generator into the injector's bases", body),
                priority=BLOCK_PRIORITY)
    delays = []
    for i, v in enumerate(supplies):
        data = meas.read_wrdata(Path(folder) / f"delay_{i}.txt")
        refs = meas.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
        pps = meas.crossings(data["time"], data["v(pp)"], v / 2)
        if refs.size != edges or pps.size != edges:
            raise meas.MeasureError(f"{refs.size} reference edges and {pps.size} pulses, {edges} each expected")
        d = pps - refs
        if np.any(d <= 0) or np.any(d > T_REF / 2):
            raise meas.MeasureError(f"reference-to-pulse delays {d} out of (0, T/2)")
        delays.append(float(np.mean(d[1:])))     # the first edge is the pulse generator's start
    return delays


def injection_delay(corner, folder):
    folder = Path(folder)
    jobs = {}
    with pool() as ex:
        for t in TEMPS:
            if t == corner.temp:
                jobs[t] = ex.submit(delay_run, corner, folder / f"t{int(t)}", True)
            else:
                jobs[t] = ex.submit(lambda t=t: delay_run(corner_copy(corner, folder / f"t{int(t)}", temp=t),
                                                          folder / f"t{int(t)}", False))
    got = {t: job.result() for t, job in jobs.items()}
    d0, d_vdd = got[corner.temp]
    return {"delay": d0, "per_v": (d_vdd - d0) / (corner.vdd * SUPPLY_STEP),
            "per_k": loopfit.slope(TEMPS, [got[t][0] for t in TEMPS]), "by_temp": {t: got[t][0] for t in TEMPS}}


# ---- all block measurements, the parameter file ----------------------------------------------

def block_measurements(corner, folder, beside=None):
    """Items 1 to 5; returns the model's parameters, the code table and what the comments need.
    beside(code, f0), where given, runs in the pool beside the curve and the coefficients once the
    code is known (the model bench's frequency steps); its result is under "beside"."""
    folder = Path(folder)
    with pool() as ex:
        delay_job = ex.submit(injection_delay, corner, folder / "delay")
        table = code_table(corner, folder / "table")
        code, f0 = refine_code(corner, folder / "table", table)
        kappa_job = ex.submit(kappa_run, corner, folder / "kappa", code, f0)
        beside_job = ex.submit(beside, code, f0) if beside is not None else None
        coeff = coefficients(corner, folder / "coeff", code, f0)
        kap = kappa_job.result()
        dly = delay_job.result()
        extra = beside_job.result() if beside_job is not None else None
    params = {"corner": corner.name, "source": "schematic", "f_ref_hz": F_REF, "t0_c": corner.temp,
              "vdd0_v": corner.vdd, "vddh0_v": corner.vddh, "tc1_per_k": coeff["tc"]["tc1"],
              "tc2_per_k2": coeff["tc"]["tc2"], "kvdd_per_v": coeff["kvdd"], "kvddh_per_v": coeff["kvddh"],
              "kappa": kap["kappa"], "inj_delay_s": dly["delay"], "inj_delay_per_v": dly["per_v"],
              "inj_delay_per_k": dly["per_k"], "realign": kap["curve"]["points"]}
    loopfit.check_code_table(table, BANDS, FINE_TOP)
    return {"params": params, "table": table, "code": code, "f0": f0, "coeff": coeff, "kappa": kap, "delay": dly,
            "beside": extra}


def describe(corner, result):
    """Comment lines: what each parameter came from."""
    c, k, d = result["coeff"], result["kappa"], result["delay"]
    band, fine = result["code"]
    curve = k["curve"]
    above, below = k["lock_range_pct"]
    return [
        f"coefficients at band {band} fine {fine} ({result['f0'] / 1e9:.5f} GHz at {corner.temp:g} C): "
        + ", ".join(f"{t:g} C {f / 1e9:.5f} GHz" for t, f in sorted(c["freqs_t"].items()))
        + f"; linear fit misses by {c['tc']['linear_miss_ppm']:.0f} ppm",
        f"vdd {corner.vdd:g} -> {corner.vdd * (1 + SUPPLY_STEP):.5g} V: {c['f_vdd'] / 1e9:.5f} GHz; "
        f"vddh {corner.vddh:g} -> {corner.vddh * (1 + SUPPLY_STEP):.5g} V: {c['f_vddh'] / 1e9:.5f} GHz",
        f"phase-transfer curve at band {band} fine {fine} from reference phase steps of +-{CURVE_STEP_UI}, "
        f"+{SMALL_STEP_UI}, -{SMALL_LAG_UI} and " + ", ".join(f"-{w:g}" for w in WIDE_LAG_UI) + " UI once "
        f"locked (locked at edge {k['lock_edges']}), the whole run read as one map with the ring's creep (meas/realign.py "
        f"map_fit: {k['map']['creep_ui']:+.4f} UI a period more with time constant {k['map']['creep_periods'] or 0:g} "
        f"periods from edge {k['map']['first'] + 1}, residual {k['map']['rms_ui']:.5f} UI rms, "
        f"{k['map']['rms_no_creep_ui']:.5f} without the creep): kappa {k['kappa']:.4f} (the map's slope at the lock "
        f"point, knots within {realign.SMALL_UI} UI of it; the decays' own curve gave "
        f"{k['decay_curve']['kappa']:.4f}); free-running drift {curve['drift_ui']:+.4f} UI a period "
        f"(f0 T_ref - N), lock point {curve['lock_ui']:+.4f} UI from the zero-drift lock",
        "curve points (e g, UI): " + " ".join(f"{e:+.4f} {g:+.4f}" for e, g in curve["points"]),
        f"lock range the curve predicts at N = {N}: {above:.2f} % above, {below:.2f} % below (largest pull "
        f"within the measured range, each side, on the model's scale: g = G + d); from the run's own lock point "
        f"{k['margin_pct'][0]:.2f} % up, {k['margin_pct'][1]:.2f} % down (largest G each side)",
        "injection delay (reference to pp at half swing) by temperature: "
        + ", ".join(f"{t:g} C {v * 1e12:.1f} ps" for t, v in sorted(d["by_temp"].items())),
    ]


def format_params(params, table, comments):
    """loopfit.format_params with the `realign` lines; where that format does not know the key
    yet, the file is written without them (the model then takes g(e) = kappa e and says so) and
    the curve stays in the comment lines. Returns the text and whether the lines are in it."""
    try:
        return loopfit.format_params(params, table, comments), True
    except meas.MeasureError as error:
        if "realign" not in params or "'realign'" not in str(error):
            raise
    rest = {key: value for key, value in params.items() if key != "realign"}
    return loopfit.format_params(rest, table, comments), False


def source_word(views):
    """The views as the parameter file's one-word `source`: "schematic", or for example
    "extracted_injector_and_ring,schematic_otherwise"."""
    return views.replace(", ", ",").replace(" ", "_")


def write_params(path, corner, result, how, carry=None):
    """Writes the parameter file; `how` says which run and command made it. Its views are those of
    the blocks' netlist beside it (benchlib.views_beside), as `source` and in the first line. With
    carry (carry_measurements), the carries' frequencies join the code table, and the kick table
    and the lock point's drift are written after loopfit's lines (extra_lines)."""
    views = views_beside(path)
    head = [f"EMILC loop-model parameters at corner {corner.name}, {views}; written by benches/model.py",
            how, f"every figure below comes from ngspice runs of the transistors ({views}) at this corner"]
    params = dict(result["params"], source=source_word(views))
    table = dict(result["table"])
    comments = head + describe(corner, result)
    if carry is not None:
        table.update(carry["freqs"])
        comments += describe_carries(carry)
    text, with_curve = format_params(params, table, comments)
    loopfit.read_params(text, BANDS, FINE_TOP)
    if carry is not None:
        text += "\n".join(extra_lines(carry["table"], carry["lock_phase_per_k"])) + "\n"
    Path(path).write_text(text)
    result["curve_in_file"] = with_curve
    return text


def run_banner(corner, bench):
    return (f"run: bench {bench} under signoff at corner {corner.name}, "
            f"{datetime.date.today().isoformat()}")


# ---- 6. the carries the ramp crosses, their kicks and frequencies; the lock point's drift ------

# A carry: a fine-code step in which more than one bit changes (63 to 64 changes all seven). The
# kick table is by carry size (bits changed) and direction, measured on the injected ring
# (carry_run): one carry of each size that the no-kick ramp crosses, 63 <-> 64, and one step of
# one bit, each both ways.
TOP_CARRY = (63, 64)        # measured at every corner in the band in use, crossed or not
ONE_BIT = (64, 65)          # the kick table's one-bit step, walked in TOP_CARRY's run
LOCK_POINT_TEMPS = (0.0, 105.0)
# Reference edges after the first (which starts the ring) in a lock-point run: the tt run of
# 2026-12-21 (24 edges, extracted ring and injector, the landed DAC) read a lock within 0.004 UI a
# period by its tenth edge at both temperatures (docs/failures/model-kick-settling.md), so 12
# leave two edges to spare; lock_point_run still refuses a lock that has not settled by then.
LOCK_POINT_EDGES = 12
DRIFT_DIFF_PCT = 0.5        # the match row's whole allowance over 0 to 105 C, each sign

def bits_changed(a, b):
    """The number of fine-code bits that differ between codes a and b."""
    return bin(int(a) ^ int(b)).count("1")


def parse_fine_steps(text):
    """The model ramp's `* fine_step BAND FROM TO COUNT` lines: [(band, from, to, count)]. A
    garbled line or none at all raises MeasureError."""
    steps = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["*", "fine_step"]:
            continue
        words = words[1:]
        try:
            band, a, b, count = (int(w) for w in words[1:])
        except ValueError:
            raise meas.MeasureError(f"not a fine_step line: {line!r}") from None
        if not (0 <= band < BANDS and 0 <= a < FINES and 0 <= b < FINES and a != b and count > 0):
            raise meas.MeasureError(f"fine_step out of range: {line!r}")
        steps.append((band, a, b, count))
    if not steps:
        raise meas.MeasureError("the ramp's output lists no fine_step: no tracking step to find carries in")
    return steps


def crossed_carries(steps):
    """{band: sorted [(lo, hi)]}: the carries (more than one bit changed) that the steps cross,
    either way; and {band: (lowest, highest)} fine code the steps touch."""
    carries, ranges = {}, {}
    for band, a, b, _ in steps:
        lo, hi = min(a, b), max(a, b)
        r = ranges.get(band, (lo, hi))
        ranges[band] = (min(r[0], lo), max(r[1], hi))
        if bits_changed(a, b) > 1:
            carries.setdefault(band, set()).add((lo, hi))
    for band in ranges:
        carries.setdefault(band, set())
    return {band: sorted(c) for band, c in carries.items()}, ranges


def kick_plan(carries, fine_range):
    """The steps to measure in one band: for each carry size the ramp crosses, the carry of that
    size nearest the middle of the ramp's fine range (the lower one on a tie), 63 <-> 64, and one
    step of one bit, ONE_BIT (64 <-> 65: it is walked in the 63 <-> 64 run, so it costs no lock of
    its own); returns the sorted (lo, hi) pairs, each to be stepped both ways."""
    middle = 0.5 * (fine_range[0] + fine_range[1])
    chosen = {}
    for lo, hi in carries:
        size = bits_changed(lo, hi)
        best = chosen.get(size)
        if best is None or (abs(0.5 * (lo + hi) - middle), lo) < (abs(0.5 * sum(best) - middle), best[0]):
            chosen[size] = (lo, hi)
    chosen.pop(1, None)
    return sorted(set(chosen.values()) | {TOP_CARRY, ONE_BIT})


def carry_sequences(pairs):
    """The code sequences of the injected carry runs (carry_run), one a run: each pair (lo, hi)
    as lo -> hi -> lo, and pairs that share a code walked in one run (63 -> 64 -> 65 -> 64 -> 63:
    each step of one code, both ways, one lock for both pairs). Raises on a pair that is not two
    codes one apart."""
    runs = []
    for lo, hi in sorted(set(pairs)):
        if not (isinstance(lo, int) and isinstance(hi, int) and hi == lo + 1 and 0 <= lo and hi < FINES):
            raise BenchError(f"a carry pair must be two fine codes one apart, not {(lo, hi)!r}")
        if runs and runs[-1][-1] == lo:
            runs[-1].append(hi)
        else:
            runs.append([lo, hi])
    return [tuple(up) + tuple(up[-2::-1]) for up in runs]


def kick_table(kicks):
    """{(bits, dir): signed kick} from the measured steps of one code (dir +1 up, -1 down; each
    item's from, to and signed_kick_ui), the largest |kick| where a key has several; and the
    steps used, (from, to, kick). No step of one code, or a kick that is not finite, raises."""
    table, used = {}, []
    for item in kicks:
        a, b = int(item["from"]), int(item["to"])
        if abs(a - b) != 1:
            continue
        value = float(item["signed_kick_ui"])
        if not math.isfinite(value):
            raise meas.MeasureError(f"a kick is not finite: {item!r}")
        key = (bits_changed(a, b), 1 if b > a else -1)
        used.append((a, b, value))
        if key not in table or abs(value) > abs(table[key]):
            table[key] = value
    if not table:
        raise meas.MeasureError("no step of one code among the measured kicks")
    return table, used


def extra_lines(kicks, lock_phase_per_k):
    """The parameter file's lines that meas/loopfit.py does not write: `kick BITS DIR KICK_UI`
    (model/README.md) and `lock_phase_per_k`."""
    lines = [f"kick {bits} {'up' if d > 0 else 'down'} {v:+.6e}" for (bits, d), v in sorted(kicks.items())]
    if lock_phase_per_k is not None:
        if not math.isfinite(lock_phase_per_k):
            raise meas.MeasureError("lock_phase_per_k is not finite")
        lines.append(f"lock_phase_per_k {lock_phase_per_k:.6e}")
    return lines


EXTRA_KEYS = ("kick", "lock_phase_per_k")


def without_extra(text):
    """The parameter file's text less the lines of EXTRA_KEYS (for meas/loopfit.py's reader)."""
    return "\n".join(line for line in text.splitlines() if line.split("#", 1)[0].split()[:1] not in
                     [[key] for key in EXTRA_KEYS]) + "\n"


def lock_point_shift(p, d, f):
    """The lock point in the model's sign at each temperature: delta(T) = -(p(T) - d(T) f(T)),
    p the locked ring's phase against the reference edge (loopfit.cycle_phases, ring UI of
    1 / f(T)), d the reference-to-pp delay, f the free-running frequency at which the run's
    reference was set (zero drift). Returns delta_per_k = wrap(delta(105) - delta(0)) / 105."""
    t0, t1 = LOCK_POINT_TEMPS
    delta = {t: -(p[t] - d[t] * f[t]) for t in (t0, t1)}
    return float(meas.wrap(delta[t1] - delta[t0])) / (t1 - t0), delta


# The free-running ring's reading of a kick (free_kicks), which gave the kick table before the
# injected carry runs and now reads 63 <-> 64 beside them, for the comparison. Each step one transient of the ring
# deck (benchlib.RING_CIRCUIT: the ring in its loop loads, started by its kick at t = 0), the fine
# bits from PWL sources with FREE_EDGE edges through FREE_BIT_R (as the carry runs': about the
# logic's flip-flops), all bits of the step at once at FREE_STEP_AT (the step time is the edges'
# middle). The phase lines (meas/freekick.py): before the step over FREE_BEFORE, after it over
# each of FREE_AFTER, all in seconds from the step. One more transient at the first step's code
# with no step at all gives the method's own reading (the free ring still speeds up as its bias
# and self-heating settle, so two straight lines extrapolated to one time differ a little): every
# step's excess is read less that control's, window by window. The two after-windows must give
# excesses within FREE_SETTLE_UI of each other (the transient has ended by the first's start,
# 1.5 ns after the step, well inside the 3.75 ns from a step to the next reference edge in the
# loop: the logic steps the code a quarter of a reference period after an edge, as the kick
# bench does); the later window's is the kick.
FREE_STEP_AT = 6e-9
FREE_EDGE = 50e-12
FREE_BIT_R = "1k"
FREE_BEFORE = (-2.0e-9, -0.05e-9)
FREE_AFTER = ((1.5e-9, 2.75e-9), (2.75e-9, 4.0e-9))
FREE_STOP = FREE_STEP_AT + 4.05e-9
FREE_SETTLE_UI = 0.003
FREE_RESIDUAL_UI = 0.005


def free_bit_vector(a, b, bit, vdd):
    """The PWL points of fine bit `bit` for a step from code a to code b at FREE_STEP_AT (always
    four points, so that every alter gives the source a vector of one length)."""
    la, lb = vdd * ((a >> bit) & 1), vdd * ((b >> bit) & 1)
    t = FREE_STEP_AT
    return [(0.0, la), (t, la), (t + FREE_EDGE, lb), (FREE_STOP + 1e-9, lb)]


def free_kick_reading(crossings, t_step):
    """The excesses of one transient (meas/freekick.py step_excess), one per FREE_AFTER window:
    [{excess_ui, f_before_hz, f_after_hz, residual_ui}]."""
    return [freekick.step_excess(crossings, t_step, FREE_BEFORE, after, FREE_RESIDUAL_UI) for after in FREE_AFTER]


def free_kick_result(a, b, reading, control):
    """One step's kick from its reading and the control's (free_kick_reading each): the excess of
    every window less the control's, which must agree within FREE_SETTLE_UI; the later window's
    as the signed kick (meas/freekick.py signed_kick). Raises where they do not agree."""
    if len(reading) != len(FREE_AFTER) or len(control) != len(FREE_AFTER):
        raise meas.MeasureError("a step's reading needs one excess a window")
    net = [r["excess_ui"] - c["excess_ui"] for r, c in zip(reading, control)]
    spread = max(net) - min(net)
    if spread > FREE_SETTLE_UI:
        raise meas.MeasureError(f"step {a} -> {b}: the windows after it read excesses " + " ".join(f"{v:+.4f}" for v in net)
                                + f" UI (at most {FREE_SETTLE_UI} UI apart): the step's transient has not ended")
    last, still = reading[-1], control[-1]
    direction = 1 if b > a else -1
    # the step's own frequency change: the control's drift between the same windows taken out
    # (the free ring still creeps: at tt band 7 fine 45 it slowed 0.1 % over the 6 ns between
    # them, more than a one-bit step there)
    f_after = last["f_before_hz"] + (last["f_after_hz"] - last["f_before_hz"]) - (still["f_after_hz"] - still["f_before_hz"])
    kick = freekick.signed_kick(net[-1], last["f_before_hz"], f_after, direction)
    return {"from": a, "to": b, "carry_bits": bits_changed(a, b), "direction": direction, "excess_ui": net[-1],
            "excesses_ui": net, "raw_ui": last["excess_ui"], "f_before_hz": last["f_before_hz"],
            "f_after_hz": last["f_after_hz"], "signed_kick_ui": kick}


def free_kicks(corner, folder, band, pairs, at_s=None):
    """The kick of each pair (lo, hi) both ways on the free-running ring at one band, one ngspice
    session (KLU, all of it again on the sparse solver where an operating point fails:
    benchlib.klu_session): a control transient at the first pair's lower code with no step, then
    a transient a step. Returns {"band", "control", "kicks"} (free_kick_result each); with at_s
    (s after the step), each kick's "move_ui" and the control's "control_move_ui" too: the phase
    gained beyond the old frequency's line by then (meas/freekick.py move_at)."""
    vdd = corner.vdd
    runs = [(pairs[0][0], pairs[0][0])] + [step for lo, hi in pairs for step in ((lo, hi), (hi, lo))]
    lines = [f"vc{bit} c{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
    for bit in range(FINE_BITS):
        points = " ".join(f"{t:.6e} {v:g}" for t, v in free_bit_vector(runs[0][0], runs[0][0], bit, vdd))
        lines += [f"vfb{bit} fb{bit} 0 pwl({points})", f"rfb{bit} fb{bit} f{bit} {FREE_BIT_R}"]
    deck = corner.deck(f"EMILC fine-code steps of the free-running ring, band {band}", RING_CIRCUIT + "\n".join(lines))
    t_step = FREE_STEP_AT + FREE_EDGE / 2

    def measure_all(spice):
        readings = []
        for k, (a, b) in enumerate(runs):
            alters = [f"alter @vfb{bit}[pwl] = [ " + " ".join(f"{t:.6e} {v:g}" for t, v in free_bit_vector(a, b, bit, vdd))
                      + " ]" for bit in range(FINE_BITS)]
            name = f"step_{k:02d}_{a}_{b}.txt"
            spice.do(*alters, f"tran {RING_STEP:g} {FREE_STOP:.6e}", "let ringd = v(op) - v(on)", "linearize ringd",
                     f"wrdata {name} ringd", "destroy all")
            data = meas.read_wrdata(spice.folder / name)
            crossings = meas.crossings(data["time"], data["ringd"], 0.0)
            moved = (None if at_s is None else
                     freekick.move_at(crossings, t_step, FREE_BEFORE, at_s, FREE_RESIDUAL_UI)["move_ui"])
            readings.append((free_kick_reading(crossings, t_step), moved))
        return readings

    readings = klu_session(folder, deck, measure_all, priority=BLOCK_PRIORITY)
    control, control_move = readings[0]
    kicks = []
    for (a, b), (r, moved) in zip(runs[1:], readings[1:]):
        kicks.append(dict(free_kick_result(a, b, r, control), move_ui=moved))
    return {"band": band, "control": control, "control_code": runs[0][0], "kicks": kicks,
            "control_move_ui": control_move}


def lock_point_run(corner, folder, code, f_ring):
    """The locked ring's phase against the reference (loopfit.cycle_phases, ring UI of 1 / f_ring)
    on the pulse generator, injector and ring deck with the reference at f_ring / N (the ring's
    free-running frequency at this temperature: no drift), LOCK_POINT_EDGES edges after the
    first: the mean of the last LOCK_RUN + 1 phases, which must move by at most LOCK_TOL a period."""
    band, fine = code
    t_ref, t_ring = N / f_ring, 1 / f_ring
    rises = [KAPPA_FIRST + k * t_ref for k in range(LOCK_POINT_EDGES + 1)]
    body = (INJECTED_RING_CIRCUIT + code_sources(band, fine) + "\n"
            + clock_pwl("vrefs", "refs", "0", rises, f"{corner.vdd:g}", t_ref, EDGE) + "\nrref refs ref 50\n"
            + f""".control
set wr_singlescale
set wr_vecnames
tran {KAPPA_STEP:g} {rises[-1] + CURVE_PAUSE:.9e}
let ringd = v(op) - v(on)
linearize v(ref) ringd
wrdata lock.txt v(ref) ringd
.endc
""")
    title = f"EMILC lock point at {corner.temp:g} C: pulse generator, injector and ring, band {band} fine {fine}"
    run_ngspice_klu(folder, corner.deck(title, body), priority=BLOCK_PRIORITY)
    data = meas.read_wrdata(Path(folder) / "lock.txt")
    refs = meas.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    if refs.size != len(rises):
        raise meas.MeasureError(f"{folder}: {refs.size} reference edges, {len(rises)} sent")
    ring = meas.crossings(data["time"], data["ringd"], 0.0)
    phases = loopfit.cycle_phases(refs[1:], ring, t_ring)
    flat = realign.unwrapped(phases, phases.size - 1)
    tail = flat[-(LOCK_RUN + 1):]
    moves = np.abs(np.diff(tail))
    if np.any(moves > LOCK_TOL):
        raise meas.MeasureError(f"{folder}: not locked at the end: the last moves " + " ".join(f"{m:.4f}" for m in moves)
                                + f" UI (at most {LOCK_TOL}); phases " + " ".join(f"{x:+.4f}" for x in phases))
    return {"phase": float(meas.wrap(np.mean(tail))), "phases": phases}


# The carries on the injected ring (carry_run): the pulse generator, injector and ring deck of the
# curve (InjectedRing), its reference at N periods of the free-running ring at the run's first code
# (no drift there: the ring locks at its code, as the tracking holds it), the fine bits from PWL
# sources with CARRY_EDGE edges through CARRY_BIT_R (about the logic's flip-flops: a small flop's
# output resistance), all bits of a step at once, CARRY_STEP_AFTER after a reference edge (the logic
# steps the code a quarter of a reference period after an edge). One ngspice session a run, paused
# after every reference edge: the lock from the start (lock(): LOCK_TOL), then each step held edge
# by edge until CARRY_RUN moves in a row are within CARRY_TOL UI (at least CARRY_LEAST edges, the
# window of meas/kick.py step_kicks and one more; at most CARRY_MOST): counts of edges, never
# seconds, each run as short as its settling allows (the former kick bench held each code a fixed 7
# (tt, fast) or 9 (slow) periods, sized on the ring before its tails were cascoded, and locked for
# a fixed 12 or 16). From each run, two readings of each step (meas/kick.py):
#   row code_kick: step_kicks, the phase's largest excursion beyond its settled shift (the
#     injected ring as the loop meets it: the realignment's own response to the step included);
#   the kick table: dac_kick, the first phase after the step less the ideal step's own part
#     (f_after - f_before) times the time from the step to the ring edge that phase reads (the
#     last before the reference edge: some T_ref - CARRY_STEP_AFTER), the model's response at
#     that edge: the DAC's kick K s, which the loop model adds at a code step.
CARRY_STEP_AFTER = 1.25e-9
CARRY_EDGE = 50e-12
CARRY_BIT_R = "1k"
CARRY_WINDOW = 3
CARRY_LEAST, CARRY_MOST = CARRY_WINDOW + 1, 16
CARRY_RUN, CARRY_TOL = 2, LOCK_TOL
# the stand-in model's periods after a step (kickmeas.model_step_kick): past every settling above
CARRY_MODEL_PERIODS = 24
# The free ring's phase is read for the comparison this long after its step: the nominal time from
# an injected run's step to its next reference edge at 200 MHz (the injected runs' own spans, to
# the ring edge that the phase reads, are some 0.1 ns shorter; at tt the free ring's excess moved
# some 0.003 UI a ns there: the hand runs of docs/failures/model-kick-slow-tail.md)
FREE_EDGE_AT = T_REF - CARRY_STEP_AFTER - CARRY_EDGE / 2


def carry_bit_vector(old, new, t_step, t_end):
    """A fine bit's PWL points: `old` until t_step, a CARRY_EDGE edge to `new`, held to t_end;
    always four points (a level held: old == new), so every alter gives the source one length."""
    if not 0 < t_step < t_end - CARRY_EDGE:
        raise BenchError(f"a code step at {t_step!r} s lies outside the transient")
    return [(0.0, old), (t_step, old), (t_step + CARRY_EDGE, new), (t_end, new)]


def _pwl_words(points):
    return " ".join(f"{t:.9e} {v:g}" for t, v in points)


class CarryRing(InjectedRing):
    """InjectedRing with the fine bits from PWL sources (CARRY_BIT_R, CARRY_EDGE edges) and the
    reference at N periods of f_ring (t_ref, t_ring its own); step_code() steps the fine code
    CARRY_STEP_AFTER after the edge the session is paused at."""

    def __init__(self, corner, folder, band, fine, f_ring, edges_max, title, priority=None):
        self.corner, self.folder = corner, Path(folder)
        self.t_ref, self.t_ring = N / f_ring, 1 / f_ring
        self.edges = KAPPA_FIRST + self.t_ref * np.arange(edges_max)
        self.t_max = self.edges[-1] + CURVE_MARGIN
        self.fine, self.vdd = int(fine), corner.vdd
        lines = [f"vc{bit} c{bit} 0 {self.vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
        for bit in range(FINE_BITS):
            level = self.vdd * ((self.fine >> bit) & 1)
            points = carry_bit_vector(level, level, self.t_max, self.t_max + 2e-9)
            lines += [f"vfb{bit} fb{bit} 0 pwl({_pwl_words(points)})", f"rfb{bit} fb{bit} f{bit} {CARRY_BIT_R}"]
        self.body = (INJECTED_RING_CIRCUIT + "\n".join(lines) + "\n"
                     + clock_pwl("vrefs", "refs", "0", self.edges, f"{corner.vdd:g}", self.t_ref, EDGE)
                     + "\nrref refs ref 50\n")
        self._open(title, priority)

    def step_code(self, new):
        """The fine code to `new` CARRY_STEP_AFTER after the paused edge (the bits that change, by
        an alter of their sources); returns the step's time (its edges' middle) and the span from
        it to the next reference edge."""
        if not self.started or self.at + 1 >= self.edges.size:
            raise BenchError("a code step needs a paused transient with an edge after it")
        t = self.edges[self.at] + CARRY_STEP_AFTER
        for bit in range(FINE_BITS):
            old, level = self.vdd * ((self.fine >> bit) & 1), self.vdd * ((new >> bit) & 1)
            if old != level:
                self.spice.do(f"alter @vfb{bit}[pwl] = [ {_pwl_words(carry_bit_vector(old, level, t, self.t_max + 2e-9))} ]")
        self.fine = int(new)
        middle = t + CARRY_EDGE / 2
        return middle, float(self.edges[self.at + 1] - middle)


def carry_run(corner, folder, band, codes, freqs):
    """One injected carry run: locked at codes[0] (the reference N periods of its free-running
    frequency, freqs[(band, codes[0])]), then stepped to each next code (CarryRing), each held
    until settled. Returns {"band", "codes", "f_ring", "phases", "steps"}, a step each: from, to,
    carry_bits, direction, index, span_s, f_before_hz, f_after_hz, meas/kick.py step_kicks'
    shift_ui, overshoot_ui, wrong_way_ui, kick_ui (the row's reading), and dac_kick's excess_ui,
    ideal_ui, moved_ui, signed_kick_ui (the kick table's reading)."""
    codes = [int(c) for c in codes]
    if len(codes) < 2 or any(abs(a - b) != 1 for a, b in zip(codes, codes[1:])):
        raise BenchError(f"a carry run steps one code at a time, not {codes}")
    f_ring = freqs[(band, codes[0])]
    edges_max = LOCK_MOST + (len(codes) - 1) * (CARRY_MOST + 1) + 4
    title = (f"EMILC code steps on the injected ring: pulse generator, injector and ring, band {band}, fine "
             + " -> ".join(map(str, codes)))
    steps = []
    with CarryRing(corner, folder, band, codes[0], f_ring, edges_max, title) as ring:
        lock(ring)
        for a, b in zip(codes, codes[1:]):
            at = ring.at                      # the first phase the step moves: edge at + 1
            _, span = ring.step_code(b)
            phases = ring.run_until_settled(at, CARRY_LEAST, CARRY_MOST, CARRY_RUN, CARRY_TOL,
                                            f"the phase after the step {a} -> {b}")
            steps.append({"from": a, "to": b, "index": at, "span_s": span})
        t_ref, ring_t = ring.t_ref, ring.t_ring
    (Path(folder) / "phases.txt").write_text(" ".join(f"{p:+.5f}" for p in phases) + "\n")
    rows = kickmeas.step_kicks(phases, [s["index"] for s in steps], window=CARRY_WINDOW, settle_ui=CARRY_TOL)
    for s, row in zip(steps, rows):
        s.update(row)
        # the phase a reference edge reads is that of the ring's last edge before it
        # (loopfit.cycle_phases): the ideal step's part runs up to that ring edge, p t_ring before
        # the reference edge (p in -1 .. 0; cycle_phases wraps it into -0.5 .. 0.5)
        p = float(phases[s["index"]])
        s["span_s"] += (p if p <= 0 else p - 1.0) * ring_t

        s["carry_bits"] = bits_changed(s["from"], s["to"])
        s["direction"] = 1 if s["to"] > s["from"] else -1
        s["f_before_hz"], s["f_after_hz"] = freqs[(band, s["from"])], freqs[(band, s["to"])]
        s.update(kickmeas.dac_kick(phases, s["index"], s["f_before_hz"], s["f_after_hz"], s["span_s"],
                                   s["direction"], window=CARRY_WINDOW))
    return {"band": band, "codes": codes, "f_ring": f_ring, "t_ref": t_ref, "phases": phases, "steps": steps}


def drift_at(f_code, f_lock):
    """The free-running gain a reference period (UI) of a ring at f_code against a reference of N
    periods of f_lock: N (f_code / f_lock - 1)."""
    return N * (f_code / f_lock - 1.0)


def model_reading(points, run, step):
    """The stand-in loop model's row figure for one measured step (kickmeas.model_step_kick on the
    curve, from the lock at the step's old code, the measured kick in the first period): (kick_ui,
    the curve's frequency step for the transistors' settled shift, relative)."""
    f_lock = run["f_ring"]
    d0, d1 = drift_at(step["f_before_hz"], f_lock), drift_at(step["f_after_hz"], f_lock)
    s = 1 if step["f_after_hz"] > step["f_before_hz"] else -1
    got, _ = kickmeas.model_step_kick(points, d0, d1, step["ideal_ui"], step["signed_kick_ui"], s,
                                      periods=CARRY_MODEL_PERIODS, window=CARRY_WINDOW)
    # the settled shift over the curve: the drift that holds the lock moved by it (model sign -shift)
    e0 = realign.lock_point(points, d0)
    curve_step = (realign.pull(points, e0 - step["shift_ui"]) - realign.pull(points, e0)) / N
    return got, curve_step


def _free_or_error(corner, folder, band):
    """(free_kicks of 63 <-> 64 read at FREE_EDGE_AT, None), or (None, the reason) where the free
    ring's reading can't be made (meas.MeasureError); any other error is raised."""
    try:
        return free_kicks(corner, folder, band, [TOP_CARRY], FREE_EDGE_AT), None
    except meas.MeasureError as error:
        return None, str(error)


def carry_measurements(corner, folder, result, steps):
    """Item 6: from the no-kick ramp's fine steps, the carries crossed in each band; the free-
    running frequencies at both sides of every carry crossed and at every code the runs below use
    (one ngspice session a band); then, side by side, the injected carry runs (carry_run: one
    carry of each size crossed and 63 <-> 64 <-> 65, both ways, in each band), the lock point at 0
    and 105 C at the trim code (lock_point_run) and the free-ring reading of 63 <-> 64 in the
    trim code's band (free_comparison). Returns what the file, the comments and the figure need."""
    folder = Path(folder)
    carries, ranges = crossed_carries(steps)
    code = result["code"]
    freqs_t = result["coeff"]["freqs_t"]
    points = result["kappa"]["curve"]["points"]
    plans = {band: kick_plan(carries[band], ranges[band]) for band in sorted(ranges)}
    sequences = {band: carry_sequences(plans[band]) for band in plans}
    free_band = code[0] if code[0] in plans else min(plans)
    with pool() as ex:
        jobs_l = {t: ex.submit(lambda t=t: lock_point_run(corner_copy(corner, folder / f"lock{int(t)}", temp=t),
                                                          folder / f"lock{int(t)}", code, freqs_t[t]))
                  for t in LOCK_POINT_TEMPS}
        # the free ring's reading is for the comparison only (no row reads it): one that can't be read
        # (a ring that has not settled, as with a slipped DAC driver) is printed as not made, so its
        # error is caught inside the job (an error that escapes a side job ends the bench: BenchPool)
        free_job = ex.submit(_free_or_error, corner, folder / f"free{free_band}", free_band)
        jobs_f = {}
        for band in plans:
            codes = sorted({(band, f) for pair in carries[band] + plans[band] for f in pair})
            jobs_f[band] = ex.submit(ring_frequencies, corner, folder / f"carries{band}", codes,
                                     low_hz=NEAR_LOW * TARGET, priority=BLOCK_PRIORITY, klu=True)
        freqs = {}
        jobs_r = []
        for band, job in jobs_f.items():
            part = job.result()
            freqs.update(part)
            jobs_r += [ex.submit(carry_run, corner, folder / f"run{band}_{k}", band, seq, part)
                       for k, seq in enumerate(sequences[band])]
        runs = [job.result() for job in jobs_r]
        locks = {t: job.result() for t, job in jobs_l.items()}
        free, free_error = free_job.result()
    all_steps = [s for run in runs for s in run["steps"]]
    # the stand-in model's readings are for the record (no row reads them): one that cannot be made
    # is printed as not made, with its reason
    for run in runs:
        for s in run["steps"]:
            try:
                got, s["curve_step_rel"] = model_reading(points, run, s)
                s["model_kick_ui"], s["model_error"] = got["kick_ui"], None
            except meas.MeasureError as error:
                s["model_kick_ui"], s["curve_step_rel"], s["model_error"] = None, None, str(error)
    table, used = kick_table(all_steps)
    comparison = []
    if free is not None:
        injected = {(s["from"], s["to"]): (run, s) for run in runs if run["band"] == free_band for s in run["steps"]}
        for item in free["kicks"]:
            run, s = injected[(item["from"], item["to"])]
            # the free ring read as the injected ring is: its move by the first reference edge's
            # time less the control's and the ideal step's part (the carry sessions' frequencies)
            excess = item["move_ui"] - free["control_move_ui"] - (s["f_after_hz"] - s["f_before_hz"]) * FREE_EDGE_AT
            item["edge_excess_ui"] = excess
            item["edge_kick_ui"] = freekick.signed_kick(excess, s["f_before_hz"], s["f_after_hz"], s["direction"])
            try:
                got, _ = model_reading(points, run, dict(s, signed_kick_ui=item["edge_kick_ui"]))
                comparison.append((s, item, got["kick_ui"]))
            except meas.MeasureError as error:
                comparison.append((s, item, f"not made ({error})"))
    delays = result["delay"]["by_temp"]
    per_k, delta = lock_point_shift({t: locks[t]["phase"] for t in LOCK_POINT_TEMPS}, delays, freqs_t)
    return {"carries": carries, "ranges": ranges, "plans": plans, "sequences": sequences, "freqs": freqs,
            "runs": runs, "table": table, "used": used, "code_kick_ui": kickmeas.code_kick_ui(all_steps),
            "table_kick_ui": max(abs(v) for _, _, v in used), "free_band": free_band, "free": free,
            "free_error": free_error, "comparison": comparison,
            "locks": locks, "lock_phase_per_k": per_k, "delta": delta}


def describe_carries(carry):
    """Comment lines for the parameter file and the bench's output."""
    lines = []
    for band in sorted(carry["ranges"]):
        lo, hi = carry["ranges"][band]
        lines.append(f"band {band}: the no-kick ramps (heating and cooling, both supply steps) tracked fine {lo} .. {hi}, "
                     "crossing the carries " + (" ".join(f"{a}/{b} ({bits_changed(a, b)} bits)"
                                                         for a, b in carry["carries"][band]) or "none")
                     + "; measured on the injected ring (one carry of each size crossed, 63/64 and the one-bit 64/65, "
                     "each both ways): runs " + ", ".join(" -> ".join(map(str, seq)) for seq in carry["sequences"][band]))
    for run in carry["runs"]:
        lines.append(f"injected run band {run['band']} fine " + " -> ".join(map(str, run["codes"]))
                     + f": reference {run['f_ring'] / N / 1e6:.4f} MHz (N periods of the free ring at fine "
                     f"{run['codes'][0]}); phases " + " ".join(f"{p:+.4f}" for p in run["phases"]) + " UI")
        for s in run["steps"]:
            curve = ("not made" if s["curve_step_rel"] is None else f"{100 * s['curve_step_rel']:+.3f} %")
            standin = (f"not made ({s['model_error']})" if s["model_kick_ui"] is None else f"{s['model_kick_ui']:.4f} UI")
            lines.append(
                f"band {run['band']} fine {s['from']} -> {s['to']} ({s['carry_bits']} bits), injected: free-running "
                f"{s['f_before_hz'] / 1e9:.5f} -> {s['f_after_hz'] / 1e9:.5f} GHz; settled shift {s['shift_ui']:+.4f} UI "
                f"(the curve maps it to a frequency step of {curve}, the free ring's "
                f"{100 * (s['f_after_hz'] / s['f_before_hz'] - 1):+.3f} %); row reading: overshoot {s['overshoot_ui']:+.4f}, "
                f"wrong way {s['wrong_way_ui']:+.4f}, kick {s['kick_ui']:.4f} UI; table reading: first error moved "
                f"{s['moved_ui']:+.4f} UI less the ideal step's {s['ideal_ui']:+.4f} UI ({s['span_s'] * 1e9:.3f} ns "
                f"from the step to the edge) = {s['excess_ui']:+.4f} UI, signed kick {s['signed_kick_ui']:+.4f} UI; "
                f"the stand-in model (the curve's map) with that kick gives the row's reading {standin}")
    lines.append("kick table (bits, direction: the DAC's signed kick against the step's own direction, UI, from the "
                 "injected ring's first phase after each step less the ideal step's part): "
                 + ", ".join(f"{b} {'up' if d > 0 else 'down'} {v:+.4f}" for (b, d), v in sorted(carry["table"].items())))
    if carry["free"] is None:
        lines.append(f"free-running reading of {TOP_CARRY[0]} <-> {TOP_CARRY[1]} in band {carry['free_band']} NOT MADE: "
                     f"{carry['free_error']}")
    for s, item, model_kick in carry["comparison"]:
        lines.append(f"band {carry['free_band']} fine {s['from']} -> {s['to']} both ways read: the DAC's signed kick "
                     f"{s['signed_kick_ui']:+.4f} UI from the injected ring (its first edge after the step), "
                     f"{item['edge_kick_ui']:+.4f} UI from the free-running ring read at the same time after its step "
                     f"({FREE_EDGE_AT * 1e9:.3f} ns: its move less the control's and the ideal step's "
                     f"{(s['f_after_hz'] - s['f_before_hz']) * FREE_EDGE_AT:+.4f} UI), difference "
                     f"{s['signed_kick_ui'] - item['edge_kick_ui']:+.4f} UI; the free ring's windows' reading (item 6's "
                     f"before the injected runs: lines 1.5 .. 4 ns after the step extrapolated back to it) "
                     f"{item['signed_kick_ui']:+.4f} UI (windows " + " / ".join(f"{v:+.4f}" for v in item["excesses_ui"])
                     + f" UI), difference {s['signed_kick_ui'] - item['signed_kick_ui']:+.4f} UI; the row's reading "
                     f"{s['kick_ui']:.4f} UI on the injected ring, "
                     + (f"{model_kick:.4f} UI" if isinstance(model_kick, float) else model_kick)
                     + " from the stand-in model with the free ring's kick read at that time")
    lines.append("free-running frequencies at the carries (this corner's temperature): "
                 + " ".join(f"{b}/{f} {v / 1e9:.5f}" for (b, f), v in sorted(carry["freqs"].items())) + " GHz")
    p = carry["locks"]
    lines.append("lock point at the trim code, reference at the free-running frequency / N: phase "
                 + ", ".join(f"{t:g} C {p[t]['phase']:+.4f} UI" for t in LOCK_POINT_TEMPS)
                 + "; less the pulse path's delay: " + ", ".join(f"{t:g} C {v:+.4f} UI" for t, v in carry["delta"].items())
                 + f" (model sign): lock_phase_per_k {carry['lock_phase_per_k']:+.4e} UI/K")
    return lines


# ---- the model -------------------------------------------------------------------------------

def build_model(folder):
    """The model's binary, built in this run's own folder (model/README.md: benches share no
    build) by model/model.mk; a failed build raises."""
    build = Path(folder).resolve() / "model-build"
    binary = build / "emilc_model"
    done = subprocess.run(["make", "-s", "-f", "model/model.mk", f"B={build}", str(binary)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "build.log").write_text(done.stdout)
    if done.returncode != 0 or not binary.is_file():
        tail = " / ".join(done.stdout.strip().splitlines()[-3:])
        raise BenchError(f"the model's build failed (exit {done.returncode}): {tail}")
    return binary


def model_scenario(binary, folder, param_path, scenario, *options):
    """One run of the model; returns its output, which is kept in folder/SCENARIO.log."""
    done = subprocess.run([str(binary), "--params", str(param_path), "--scenario", scenario, *map(str, options)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (Path(folder) / f"{scenario}.log").write_text(done.stdout)
    if done.returncode != 0:
        tail = " / ".join(done.stdout.strip().splitlines()[-2:])
        raise BenchError(f"the model's scenario {scenario} failed (exit {done.returncode}): {tail}")
    return done.stdout


MODEL_FIGURES = ("ramp_lost_lock", "ramp_peak_phase_ui", "coldstart_us", "drift_lost_lock", "drift_peak_phase_ui")


def run_model(folder, param_path):
    """The model's ramp (10 ms, 0 to 105 C heating and 105 to 0 C cooling, each with 1 % supply
    steps down and up: the largest peak and the largest lost-lock count of the four), the same
    ramps with a main-to-replica drift difference of +DRIFT_DIFF_PCT and -DRIFT_DIFF_PCT over 0 to
    105 C (drift_*: the larger of the two), and its cold start at the file's t0, vdd0, vddh0.
    Returns {figure: value}."""
    binary = build_model(folder)
    folder = Path(folder)
    ramp = meas.figures_from_log(model_scenario(binary, folder, param_path, "ramp"),
                                 ["ramp_lost_lock", "ramp_peak_phase_ui", "coldstart_us"])
    drift = {}
    for sign in (+1, -1):
        sub = folder / f"drift{'plus' if sign > 0 else 'minus'}"
        sub.mkdir(parents=True, exist_ok=True)
        per_k = sign * DRIFT_DIFF_PCT / 100 / (LOCK_POINT_TEMPS[1] - LOCK_POINT_TEMPS[0])
        drift[sign] = meas.figures_from_log(
            model_scenario(binary, sub, param_path, "ramp", "--replica-drift-per-k", f"{per_k:.6e}"),
            ["ramp_lost_lock", "ramp_peak_phase_ui"])
    cold = meas.figures_from_log(model_scenario(binary, folder, param_path, "coldstart"), ["coldstart_us"])
    return {"ramp_lost_lock": ramp["ramp_lost_lock"], "ramp_peak_phase_ui": ramp["ramp_peak_phase_ui"],
            "coldstart_us": cold["coldstart_us"], "ramp_coldstart_us_at_0c": ramp["coldstart_us"],
            "drift_lost_lock": max(d["ramp_lost_lock"] for d in drift.values()),
            "drift_peak_phase_ui": max(d["ramp_peak_phase_ui"] for d in drift.values()),
            "drift": drift}


def model_step(folder, param_path, code, step_ui, periods):
    """The model's response to a reference phase step at the given codes: E_K for K = 0 ..
    periods, in the model's sign (a delayed reference gives E_0 = +step_ui)."""
    binary = build_model(folder)
    band, fine = code
    mode = [] if N == 16 else ["--n", N]    # the model's default N is 16
    text = model_scenario(binary, folder, param_path, "step", "--band", band, "--fine", fine,
                          "--step-ui", f"{step_ui:g}", "--periods", periods, *mode)
    return loopfit.read_model_step(text, periods)


def freq_steps(corner, folder, code):
    """freqstep_run at +FREQ_STEP_PCT and -FREQ_STEP_PCT, side by side; {pct: result}. Bench loop
    runs them at its preset codes for row model_freq (compare_freq); this bench runs none."""
    steps = (FREQ_STEP_PCT, -FREQ_STEP_PCT)
    with pool() as ex:
        jobs = {pct: ex.submit(freqstep_run, corner, Path(folder) / f"freq{'up' if pct > 0 else 'down'}", code, pct)
                for pct in steps}
    return {pct: job.result() for pct, job in jobs.items()}


def model_freqstep(folder, param_path, code, pct, periods, creep=None):
    """The loop model's freqstep scenario (E_K, K = 0 .. periods, and its settled shift); creep
    (A UI a period, tau periods), where given, is the ring's start-up settling still to come after
    the step's edge (--creep-ui, --creep-periods)."""
    binary = build_model(folder)
    band, fine = code
    extra = [] if not creep or creep[0] == 0 else ["--creep-ui", f"{creep[0]:.6e}", "--creep-periods", f"{creep[1]:g}"]
    mode = [] if N == 16 else ["--n", N]    # the model's default N is 16
    text = model_scenario(binary, folder, param_path, "freqstep", "--band", band, "--fine", fine,
                          "--fref-step-pct", f"{pct:g}", "--periods", periods, *extra, *mode)
    return realign.read_model_freqstep(text, periods)


def compare_freq(folder, param_path, code, steps, fit=None):
    """model_freq_error_pct: the largest per-period difference between the model's and the
    transistors' responses to the frequency steps, each as % of the transistors' settled shift,
    the worse of the two steps. fit (the curve run's realign.map_fit), where given, gives the
    ring's start-up settling still to come after each run's step's edge, which the model's
    freqstep then carries as the transistor ring does (the same deck, locked at the same edge).
    Returns (figure, lines to print)."""
    worst, lines = None, []
    for pct, run in sorted(steps.items()):
        periods = run["errors"].size - 1
        creep = None
        if fit is not None:
            creep = (realign.creep_left(fit, run["step_at"] - 1), fit["creep_periods"] or 0)
            lines.append(f"frequency step {pct:+g} %: the ring's start-up settling after the step's edge (the curve "
                         f"run's map, edge {run['step_at']}): {creep[0]:+.5f} UI a period more, time constant "
                         f"{creep[1]:g} periods")
        model_e, model_settled = model_freqstep(folder, param_path, code, pct, periods, creep)
        cmp = realign.freq_error_pct(run["errors"], model_e)
        lines.append(f"frequency step {pct:+g} % (transistors, as read): E_K " + " ".join(f"{x:+.4f}" for x in run["errors"]) + " UI; model (C++ freqstep "
                     "on this parameter file) " + " ".join(f"{x:+.4f}" for x in model_e)
                     + f" UI, settled {model_settled:+.4f}; worst at K = {cmp['worst']}: {cmp['pct']:.2f} % of the "
                     f"transistors' settled shift {cmp['shift_ui']:+.4f} UI")
        worst = cmp["pct"] if worst is None else max(worst, cmp["pct"])
    return worst, lines


def curve_lines(corner, result):
    """What the curve run shows, for the `* ` lines: the decays, the slow-tail check."""
    k = result["kappa"]
    lines = []
    for (name, x), drift in zip(k["branches"], k["drifts"]):
        lines.append(f"curve run, {name} decay (transistors): x_k " + " ".join(f"{v:+.4f}" for v in x)
                     + f" UI; settled line's drift {drift:+.5f} UI a period")
    small, mapped = k["small"], k["small_mapped"]
    lines.append(f"slow-tail check: a {SMALL_STEP_UI} UI step after the curve's decays (edge "
                 f"{k['lock_edges'] + sum(len(x) for _, x in k['branches'][:2])} from the start): x_k "
                 + " ".join(f"{v:+.4f}" for v in small) + " UI; the curve's map from x_0 "
                 + " ".join(f"{v:+.4f}" for v in mapped) + f" UI; left {SMALL_AFTER - 1} periods after: "
                 f"{small[-1]:+.4f} UI measured, {mapped[-1]:+.4f} UI mapped; the lock's drift before it "
                 f"{k['small_drift']:+.5f} UI a period")
    lines.append(f"the lag-side errors within {realign.SMALL_UI} UI of the lock point that the decays before the "
                 f"{SMALL_LAG_UI} UI advance left: {k['lag_points_before']}")
    return lines


def main():
    corner = Corner()
    # the model's build (g++ and Verilator, outside the ngspice pool) goes on beside the block runs
    # (the frequency steps of row model_freq are bench loop's)
    with BenchPool(1) as side:
        build = side.submit(build_model, corner.dir / "model")
        result = block_measurements(corner, corner.dir / "blocks")
        build.result()
    # item 6: the ramp once without kicks, on the file of items 1 to 5: the fine codes its tracking
    # passes, so the carries it crosses; then the carries on the injected ring and the lock points
    plain = corner.dir / "model_params_nokick.txt"
    write_params(plain, corner, result, run_banner(corner, "model") + " (items 1 to 5 only: no kick table)")
    binary = build_model(corner.dir / "model")
    (corner.dir / "model" / "nokick").mkdir(parents=True, exist_ok=True)
    steps = parse_fine_steps(model_scenario(binary, corner.dir / "model" / "nokick", plain, "ramp"))
    carry = carry_measurements(corner, corner.dir / "blocks" / "carry", result, steps)
    path = corner.dir / "model_params.txt"
    write_params(path, corner, result, run_banner(corner, "model"), carry)
    k = result["kappa"]
    realign.write_csv(corner.dir / "realign.csv", k["branches"], k["curve"],
                      f"{run_banner(corner, 'model')}: phase-transfer curve ({corner.views}), band {k['code'][0]} "
                      f"fine {k['code'][1]}")
    for line in describe(corner, result) + describe_carries(carry):
        print(f"* {line}")
    for line in curve_lines(corner, result):
        print(f"* {line}")
    if not result["curve_in_file"]:
        print("* the parameter file's format (meas/loopfit.py) has no realign key in this tree: the curve is in its "
              "comment lines and realign.csv, and the model takes g(e) = kappa e")
    p = result["params"]
    above, below = k["lock_range_pct"]
    print(f"* parameters at {corner.name} ({corner.views}): kappa {p['kappa']:.4f} (curve slope at the lock point), "
          f"predicted lock range {above:.2f} % above / {below:.2f} % below at N = {N}, tc1 {p['tc1_per_k']:.4e}/K, "
          f"tc2 {p['tc2_per_k2']:.3e}/K2, kvdd {p['kvdd_per_v']:.4e}/V, kvddh {p['kvddh_per_v']:.4e}/V, "
          f"injection delay {p['inj_delay_s'] * 1e12:.1f} ps ({p['inj_delay_per_v'] * 1e12:.1f} ps/V, "
          f"{p['inj_delay_per_k'] * 1e12:.3f} ps/K); written to {path}")
    figures = run_model(corner.dir / "model", path)
    print(f"* the figures below come from the C++ loop model on these parameters (model, not transistors); "
          f"the ramp's own cold start at 0 C took {figures['ramp_coldstart_us_at_0c']:g} us")
    for sign, d in sorted(figures["drift"].items()):
        print(f"* a main-to-replica drift difference of {sign * DRIFT_DIFF_PCT:+g} % over 0 to 105 C (model): "
              f"peak {d['ramp_peak_phase_ui']:g} UI, lost lock {d['ramp_lost_lock']:g}")
    for name in MODEL_FIGURES:
        print(f"{name} = {figures[name]:g}")
    print(f"* row code_kick: the injected ring's largest phase excursion beyond its settled shift over every "
          f"measured step (transistors, {corner.views}); the kick table's largest |kick| (the DAC's, that "
          f"reading less the ideal step's part at the first edge): {carry['table_kick_ui']:.4f} UI")
    print(f"code_kick_ui = {carry['code_kick_ui']:.5f}")


def write_case(source, target, command):
    """`make model-cases`: copies a parameter file that the bench wrote into tests/cases/, with a
    first comment line giving the command, the date and the figures' source; the copy must read
    back as the model reads it."""
    text = Path(source).read_text()
    loopfit.read_params(without_extra(text), BANDS, FINE_TOP)
    # the views the bench simulated, from its own first line ("... at corner C, VIEWS; written by")
    first = text.splitlines()[0] if text else ""
    views = first.split(", ", 1)[1].split(";", 1)[0] if ", " in first and ";" in first else ""
    if not views:
        raise meas.MeasureError(f"{source}: its first line does not say which views were simulated")
    head = (f"# {Path(target).name}: written by {command} on {datetime.date.today().isoformat()}; "
            f"every figure comes from ngspice on transistors ({views})\n")
    Path(target).write_text(head + text)


if __name__ == "__main__":
    import sys
    if len(sys.argv) == 5 and sys.argv[1] == "--case":
        try:
            write_case(sys.argv[2], sys.argv[3], sys.argv[4])
        except (OSError, meas.MeasureError) as error:
            sys.exit(f"model --case: {error}")
    elif len(sys.argv) == 1:
        bench_main("model", main)
    else:
        sys.exit("usage: model.py (as a signoff bench) | model.py --case SOURCE TARGET COMMAND")
