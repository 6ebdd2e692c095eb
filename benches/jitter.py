"""Bench jitter: an ESTIMATE of the integrated rms jitter at a spine tap, 10 kHz to 100 MHz, at
N = 16 (3.2 GHz ring, 800 MHz tap), from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so no transient
here shows random jitter by itself. The estimate is assembled from these simulations (all
schematic, the corner's models, one ngspice thread a run, no KLU but in the curve run):

 ring     the ring in its loop loads (bandgap, idle injector, first divider), free-running, in
          one ngspice session of CODE_STOP transients: the codes as the logic finds them (binary
          band search at the middle fine code, then a fine search to 3.2 GHz from a first guess
          of the slope, lockmatch.code_search), then at those codes with IB_EXTRA more
          into the ring's ib pin and with vddh 1 % low (frequency sensitivities).
 kicks    one free-running transient with KICKS small differential charge kicks into the ring's
          stage-1 nodes xp/xn, one every SPACING + 1/KICKS cycles, so that they sweep the cycle:
          the impulse sensitivity function (ISF) against the kick's phase (noise.kick_isf; shifts
          read on the ring's output op/on, phases on xp/xn), and the ring's free-running period
          at each kick (its frequency still rises as its bias and self-heating settle).
 noise    .noise of the ring with stage 1's inputs (the ports op/on) held at AC by bench
          capacitors, at PUSHES operating points along its cycle near the crossing (a DC current
          pushed into stage 1's outputs moves them): the differential noise current at the
          stage's output, referred to a current source across xp/xn (white level near the ring's
          frequency, flicker coefficient, noise.white_flicker); then the noise voltage of the
          ring's ib node (the bandgap's and the ring's own bias mirror's noise, common to all four
          stages). Points further along the cycle did not converge
          (docs/failures/jitter-bias-points.md).
 kappa    the phase-transfer curve at the loop's operating point (curve_run): the model bench's
          curve run (benches/model.py InjectedRing and lock: pulse generator, injector, ring and
          first divider with the bandgap as the top level wires them, the reference at 200 MHz
          through 50 ohm with 50 ps edges, its first edge starting the ring, on KLU) at the codes
          of the search above, so that the ring locks where those codes put it: detuned from
          16 x 200 MHz by the code's free-running offset, as the loop's preset codes put the
          loop's ring (some 0.1 to 0.6 % off zero detuning). Once locked, the small reference
          phase steps of the model bench's curve, +0.1 and -0.08 UI, each followed by a count of
          edges (CURVE_PLAN) and on until the phase's last move is within CURVE_MOVE_UI, and the
          whole run read as one map with the ring's creep (meas/realign.py map_fit: the model
          bench's code and method). kappa is the map's slope at the run's own lock point over
          its knots within realign.SMALL_UI (0.1 UI) of it (realign.map_lock_slope, the kappa of
          map_curve; printed as "kappa used"), with the operating point (detuning and drift from
          the free-running frequency). The noise transfer is set by the slope where the ring is
          held, and the loop holds it at that detuning. The curve's outer points (the +-0.42 and
          -0.2 UI steps, whose errors start beyond 0.1 UI of the lock and serve the lock range
          that the curve predicts) are not run: row jitter reads kappa alone, and the lockrange
          bench measures the lock range.
 path     the output path of the spine bench (both dividers, converter, spine with its taps, the
          TSPC chain, the bandgap; the ring's output-stage stand-in at 3.2 GHz): .noise at its
          operating point gives the noise current at the dividers' outputs (where the dividers
          sit balanced, as at a crossing); one transient then takes a 1 % vdd step and a 1 % vddh
          step (the tap delay's supply sensitivities) and then carries seeded white noise
          currents of that size (ngspice trrandom, the header's seed) into those outputs: the
          jitter of tap t0 from them (noise.edge_jitter).

They combine as follows (one-sided phase-noise PSDs S(f) at the ring's carrier, rad^2/Hz):
 ring free    four stages' white and flicker noise through the ISF (Hajimiri-Lee,
              noise.hajimiri_lee), plus the ib node's noise and the ASSUMED vddh noise through
              the measured frequency sensitivities (frequency noise S_f / f^2).
 ring locked  ring free times |H_rl|^2 with the measured kappa (the thesis "A Clock Multiplier
              Based on an Injection Locked Ring Oscillator", Sections 2.4.2 and 2.4.3).
 reference    an ASSUMED flat reference floor REF_FLOOR_DBC (reference source and pulse
              generator together, not simulated) times |H_up|^2 (N^2 at low offsets).
 output path  the dividers' device noise (white over the taps' Nyquist band) and the ASSUMED
              vdd and vddh noise through the measured tap delay sensitivities.
The rms jitter is sqrt(integral of the total from 10 kHz to 100 MHz) / (2 pi f_ring): a divider
keeps time jitter, so it is also the jitter at the tap. Not simulated: the converter's and the
spine's inner inverter noise (fast CMOS edges; ports only are reached), each stage's own tail
noise apart from the common bias node's, the injector's and the pulse generator's own noise
(within the assumed reference floor). Prints rms_ps and each part as comments, and the ngspice
CPU minutes; writes jitter.csv (phase noise by source at the tap) for benches/plot_noise.py.

Run length, and what each cut costs (figures from the schematic at tt, 2026-12-19). The bench
before these cuts stopped in its output-path transient at tt after 10.5 CPU minutes, before its
kappa run; after them it took 7.3 ngspice CPU minutes at tt, 8.2 at slow and 9.8 at fast (on a
machine shared with other sign-off runs; its runs go two or three at a time):
 - ring: 6 transients of 2.5 ns, the frequency from 0.95 ns on (the ring's third cycle), in
   place of 11 to 12 transients of 4.7 and 6 ns. Over 0.95 to 2.5 ns the frequency reads
   0.08 % lower than over 1.5 to 6 ns (the bias still settles), less than half a fine code's
   step, and the frequency shifts for IB_EXTRA and for vddh 1 % low agree with those over 1.5 to
   6 ns within 0.5 % (the 6 ns runs of the bench before).
 - kicks: KICKS = 20, the specification's lowest count, SPACING = 4 cycles, SETTLE_CYCLES = 1,
   SPAN = 3 edges each side in each kick's local fit, in place of 32 kicks 6 cycles apart with 2
   settling cycles and up to 6 edges: one 28 ns transient in place of 66 ns. On the 32-kick
   transient the shorter fit moved h_rms by +1.6 %, and 16 of its kicks (every other one) gave
   h_rms within 2.3 % of all 32; the flicker term's sign-steered mean of the ISF, a cancellation,
   moved by up to 30 % between those halves.
 - noise: PUSHES = 3 bias points, in place of 4 (the white level moved from 12.9 to 12.0 pA/rtHz
   over them; the dropped point lay between two kept ones).
 - kappa: one curve run of the model bench's small steps alone (+0.1 and -0.08 UI), each followed
   by a count of edges (4, 4) and then edge by edge until the phase's last move is within 0.025
   UI, the map's slope at the lock point read without the curve's outer points (the +-0.42 UI and
   -0.2 UI steps, 5, 5 and 4 edges and more, that the run had before: 32 / 31 / 36 reference edges
   at tt / slow / fast in the runs named next); before that, one curve run of the model bench's
   steps, each followed by a count of edges (5, 5, 4,
   4, 4) and then edge by edge until the phase's last move is within 0.025 UI, in place of that
   bench's settling to 0.002 UI twice in a row, and without its last lag step, on KLU: 557 / 622 /
   634 ngspice CPU seconds at tt / slow / fast (32 / 31 / 36 reference edges after the first;
   `signoff sim signoff/emilc.toml jitter --corner C`, 2026-12-21, extracted injector and ring),
   the bench 14.4 / 15.8 / 15.6 CPU minutes, where the two step sessions and the delay run below
   took 357 / 317 / 522 s and the bench 11.4 / 10.6 / 14.7 minutes in the CI rehearsal of 946e6a0
   (the bench's other runs took 306 / 327 / 303 s here against 326 / 317 / 359 s there);
   it replaced two sessions of 7 reference edges with a 0.02 UI step at zero detuning (the
   reference following the free-running ring) and the delay run that placed their first edge
   (docs/failures/jitter-kappa-settling.md, "The loop's operating point").
 - path: the supply steps first and the noise last (the noise sources step at every sample to
   the transient's end, which slows it about threefold), a 15 ns noise window (12 tap edges, the
   rms from 8 degrees of freedom: about +-25 % statistical error) in place of 22.5 ns, samples
   every 10 ps in place of 5 ps (the held samples' spectrum falls by 0.14 dB at 10 GHz and
   0.6 dB at 20 GHz, against 0.04 and 0.14 dB: a few % on that part); the noise runs at both
   supplies 1 % low. This part, the dividers' device noise, is 0.17 ps at tt, summed in
   quadrature with the rest.
"""

import math
import threading

import numpy as np

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, RING_CIRCUIT, Corner,
                      NgspiceSession, bench_main, code_sources, meas, run_many, run_ngspice)

import lockmatch as lm  # noqa: E402  (meas/ is on the path through benchlib)
import noise  # noqa: E402
import realign  # noqa: E402
import model  # noqa: E402  (the model bench's curve run, as benches/loop.py uses it)

# The bench's runs follow one another (code search, then the curve run; beside it the output path,
# the kicks and the stage noise): the pool's "long" class (benchlib.ngspice_slot), ahead of the
# independent sample runs.
PRIORITY = "long"

N, F_REF, TARGET = 16, 200e6, 3.2e9
F_LO, F_HI = 10e3, 100e6
STEP = 5e-12

# assumptions (stated in the output)
REF_FLOOR_DBC = -150.0        # reference phase noise floor at 200 MHz, dBc/Hz, flat
SUPPLY_NV = 100.0             # white noise on vdd and on vddh, nV/sqrt(Hz), 10 kHz..100 MHz (1 mV rms each)

# the ring's codes and sensitivities: every transient CODE_STOP long, frequency from the rising
# crossings after CODE_SETTLE (the ring's third cycle at 3.2 GHz, where its amplitude is within
# 0.5 % of the next cycles'), over at least CODE_CYCLES cycles
CODE_STOP, CODE_SETTLE, CODE_CYCLES = 2.5e-9, 0.95e-9, 4
BAND_CYCLES = 2               # in the band search, which only compares with 3.2 GHz (down to 1.3 GHz)
FINE_SLOPE_HINT = 0.002 * TARGET   # Hz a fine code: the fine search's first guess
MAX_FINE_STEPS = 6                 # count limit of the fine search (transients)
IB_EXTRA = 1e-6               # extra current into the ring's ib pin
VDDH_STEP = 0.01              # vddh and vdd steps, as a share of the corner's value

# the ISF
KICKS, SPACING = 20, 4        # kicks, ring cycles between kicks (SPACING + 1/KICKS: they sweep the cycle)
PRE_CYCLES = 5.5              # clean ring cycles before the first kick
KICK_START = CODE_SETTLE + PRE_CYCLES / TARGET   # first kick
KICK_I, KICK_W = 0.25e-3, 1e-12  # kick current and the flat part of its pulse (1 ps ramps): 0.5 fC
SETTLE_CYCLES = 1             # ring edges after each kick left out of the fit
SPAN = 3                      # clean edges on each side of a kick in its local fit

# stage noise: DC currents pushed into stage 1's outputs to move it along its cycle (see stage_noise)
PUSHES = [0.0, 80e-6, 160e-6]

# kappa: the phase-transfer curve's slope at the loop's operating point (see curve_run()). The model
# bench's curve run (model.InjectedRing, model.lock) with its small steps alone (+0.1 UI, then
# -0.08 UI), each followed by a count of reference edges in place of that bench's edge-by-edge
# settling: the whole run is read as one map with the ring's creep (realign.map_fit), which needs
# no settled decay, and kappa is its slope over the knots within realign.SMALL_UI (0.1 UI) of the
# run's lock point, at least one each side (realign.map_lock_slope). Those two steps start their
# decays within that window on each side; the curve's outer steps (+-0.42 UI, -0.2 UI), which the
# bench ran before for the lock range that the curve predicts, start beyond it, and no row of
# this bench reads that range (row jitter reads rms_ps, which reads kappa).
# (step in ring UI, model sign: a delayed reference +; reference edges from the step's on)
CURVE_PLAN = ((model.SMALL_STEP_UI, 4), (-model.SMALL_LAG_UI, 4))
# After its count of edges a step's decay goes on edge by edge (model.InjectedRing.run_until_settled)
# until the phase moved by at most CURVE_MOVE_UI in the last period, at most CURVE_EXTRA edges more:
# the next step's edge must move by that step within realign.STEP_TOL_UI (0.05 UI; map_fit checks
# it, the ring's own pull from the decay before adds to it). At fast the +0.42 UI step's decay
# (run before the plan above) was slow near 0.1 UI from the lock (pulls of 0.05 to 0.07 UI a period 2
# to 4 edges after the step), and with 5 edges alone the -0.42 UI step's edge moved -0.478 UI, so
# map_fit refused the run (signoff sim jitter --corner fast, 2026-12-21, extracted).
CURVE_MOVE_UI, CURVE_EXTRA = 0.025, 6

# output path: a 1 % vdd step, then a 1 % vddh step, PATH_STEP_WINDOW apart, then the noise
PATH_FIRST_STEP = 4.4e-9      # the vdd step; the two tap edges before it come 2.7 and 4.0 ns after the start
PATH_STEP_WINDOW = 3e-9       # two tap periods before a supply step, 0.5 ns, then two tap periods after it
NOISE_LEAD, PATH_NOISE = 0.5e-9, 15e-9   # the noise window starts NOISE_LEAD after the noise sources
NOISE_DT = 10e-12             # sample interval of the injected noise currents
# Every breakpoint of the drive lies on a 1.25 ps grid (the half ring cycle, 156.25 ps, and EDGE,
# 50 ps, are multiples of it), and so do NOISE_DT and the noise gate's 10 ps ramps; a supply step
# or a noise sample that met one of them by a rounding error stopped the transient (timestep
# 6e-24 s, docs/failures/jitter-path-breakpoints.md). Supply steps and the noise grid sit half a
# grid step, GRID_OFFSET, off that grid, the gate's ramps half a sample after the noise grid.
DRIVE_GRID = 1.25e-12
GRID_OFFSET = DRIVE_GRID / 2


class RingRuns:
    """The free-running ring in its loop loads (RING_CIRCUIT with a bench current source iext
    into its ib pin), one ngspice session: each measure() is one CODE_STOP transient at a code,
    an extra ib current and a vddh, and gives the frequency after CODE_SETTLE and the ib node's
    mean voltage."""

    def __init__(self, corner, spice):
        self.corner, self.spice, self.count = corner, spice, 0

    def measure(self, band, fine, extra_ib=0.0, vddh=None, cycles=CODE_CYCLES):
        vddh = self.corner.vddh if vddh is None else vddh
        alters = [f"alter vc{bit} dc = {self.corner.vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
        alters += [f"alter vf{bit} dc = {self.corner.vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
        alters += [f"alter iext dc = {extra_ib:g}", f"alter vh dc = {vddh:g}"]
        name = f"ring_{self.count:03d}.txt"
        self.count += 1
        self.spice.do(*alters, f"tran {STEP:g} {CODE_STOP:g}", "let ringd = v(op) - v(on)", "linearize ringd v(ib0)",
                      f"wrdata {name} ringd v(ib0)", "destroy all")
        data = meas.read_wrdata(self.spice.folder / name)
        t = data["time"]
        inside = t <= CODE_STOP * (1 + 1e-9)
        late = inside & (t >= CODE_SETTLE)
        return {"f": meas.frequency(t[inside], data["ringd"][inside], 0.0, after=CODE_SETTLE, cycles=cycles),
                "vib": float(np.mean(data["v(ib0)"][late]))}


def codes_and_sensitivities(corner):
    """The codes as the logic finds them (binary band search at the middle fine code, then a fine
    search to 3.2 GHz, lockmatch.code_search), then at the chosen code the ring with
    IB_EXTRA more into its ib pin and with vddh VDDH_STEP low. All transients of one length, in one
    ngspice session. Returns (band, fine, {"nominal", "ib", "vddh": {"f", "vib"}}, the search's
    transients, whether the fine search ended)."""
    body = ring_body(0, FINE_MID)
    deck = corner.deck("EMILC jitter: the free-running ring's codes and sensitivities", body)
    with NgspiceSession(corner.dir / "ring", deck, priority=PRIORITY) as spice:
        runs = RingRuns(corner, spice)
        at_code = {}

        def measure(band, fine, cycles=CODE_CYCLES):
            at_code[(band, fine)] = runs.measure(band, fine, cycles=cycles)
            return at_code[(band, fine)]["f"]
        band, fine, bands, fines, ended = lm.code_search(
            measure, TARGET, BAND_BITS, FINE_BITS, slope=FINE_SLOPE_HINT, max_fine=MAX_FINE_STEPS,
            band_measure=lambda band, fine: measure(band, fine, cycles=BAND_CYCLES))
        sens = {"nominal": at_code[(band, fine)], "ib": runs.measure(band, fine, extra_ib=IB_EXTRA),
                "vddh": runs.measure(band, fine, vddh=corner.vddh * (1 - VDDH_STEP))}
        searched = {"bands": bands, "fines": fines, "transients": runs.count}
    return band, fine, sens, searched, ended


# ---- the free-running ring: kicks, noise -------------------------------------------------------

def ring_body(band, fine, extra=""):
    return RING_CIRCUIT + code_sources(band, fine) + "\niext 0 ib0 dc 0\n" + extra


def kick_times(period):
    return KICK_START + np.arange(KICKS) * (SPACING + 1.0 / KICKS) * period


def kick_source(times):
    points = ["0 0"]
    for t in times:
        a = t - KICK_W / 2
        points.append(f"{a - 1e-12:.6e} 0 {a:.6e} {KICK_I:g} {a + KICK_W:.6e} {KICK_I:g} {a + KICK_W + 1e-12:.6e} 0")
    # a differential kick: out of xn, into xp (the orientation of the noise analysis's source)
    return "ikk xn xp pwl(" + " ".join(points) + ")\n"


def kicks(corner, band, fine, period):
    times = kick_times(period)
    t_stop = times[-1] + (SETTLE_CYCLES + SPAN + 1.5) * period
    body = (ring_body(band, fine, kick_source(times)) + ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {STEP:g} {t_stop:.6e}\nlet kd = v(xp) - v(xn)\nlet stage = v(on) - v(op)\n"
            "wrdata kicks.txt kd stage\n.endc\n")
    folder = corner.dir / "kicks"
    run_ngspice(folder, corner.deck("EMILC jitter: charge kicks into the free-running ring", body), priority=PRIORITY)
    data = meas.read_wrdata(folder / "kicks.txt")
    t = data["time"]
    # the shifts from the ring's output (stage 4, not kicked), the phase from the kicked node
    edges = meas.crossings(t, -data["stage"], 0.0, "rise")
    edges = edges[edges >= KICK_START - PRE_CYCLES * period]
    charge = KICK_I * (KICK_W + 1e-12)
    isf = noise.kick_isf(edges, times, charge, settle_cycles=SETTLE_CYCLES, span=SPAN,
                         phase_edges=meas.crossings(t, data["kd"], 0.0, "rise"))
    # the stage's input at each kick's phase, taken one period before the kick (unperturbed)
    isf["stage"] = np.interp(np.sort(times) - isf["period"], t, data["stage"])
    isf["charge"] = charge
    return isf


def stage_noise(corner, band, fine, f_ring):
    """Stage 1's differential output noise current at PUSHES bias points: its input and output
    (V), white level (A^2/Hz near f_ring) and flicker coefficient (A^2) at each; and the ib
    node's noise voltage PSD.

    The ring keeps its own DC loop: 1 F bench capacitors from its ports op/on to ground hold
    stage 1's inputs at AC (the noise frequencies, 1 kHz up) without touching its operating
    point, which is the free ring's balanced one, the crossing. A DC bench current pushed into
    xp and out of xn then moves that operating point along the cycle: the ring's DC loop holds
    stage 1's output at its crossing and steers its input until its pairs' currents balance the
    push. (Inputs held at DC by sources did not converge: docs/failures/jitter-bias-points.md.)"""
    hold = "chp op 0 1\nchn on 0 1\ncib ib0 0 1u\niinj xn xp dc 0 ac 1\nipush xn xp dc 0\n"
    control = []
    for k, push in enumerate(PUSHES):
        control.append(f"alter ipush dc = {push:g}\nop\nlet vd{k} = v(on) - v(op)\nlet kd{k} = v(xp) - v(xn)\n"
                       f"print vd{k} kd{k}\nnoise v(xp,xn) iinj dec 10 1e3 2e10\nsetplot noise{2 * k + 1}\n"
                       f"wrdata stage_{k}.txt inoise_spectrum\n")
    control.append("alter ipush dc = 0\nalter cib capacitance = 1e-18\nnoise v(ib0) iinj dec 10 1e3 2e10\n"
                   f"setplot noise{2 * len(PUSHES) + 1}\nwrdata bias.txt onoise_spectrum\n")
    body = ring_body(band, fine, hold) + ".control\nset wr_singlescale\nset wr_vecnames\n" + "".join(control) + ".endc\n"
    folder = corner.dir / "noise"
    log = run_ngspice(folder, corner.deck("EMILC jitter: stage noise along the cycle near its crossing", body),
                      priority=PRIORITY)
    names = [f"{v}{k}" for k in range(len(PUSHES)) for v in ("vd", "kd")]
    found = meas.figures_from_log(log, names)
    points = []
    for k in range(len(PUSHES)):
        data = meas.read_wrdata(folder / f"stage_{k}.txt")
        white, flicker = noise.white_flicker(data["frequency"], data["inoise_spectrum"] ** 2, f_ring)
        points.append((abs(found[f"vd{k}"]), found[f"kd{k}"], white, flicker))
    points.sort()
    if any(b[0] - a[0] <= 0 for a, b in zip(points[:-1], points[1:])):
        raise meas.MeasureError("the pushes did not move stage 1's input apart: " + ", ".join(f"{p[0]:.4g}" for p in points))
    bias = meas.read_wrdata(folder / "bias.txt")
    return points, bias["frequency"], bias["onoise_spectrum"] ** 2


# ---- kappa: the phase-transfer curve at the loop's operating point -----------------------------

def _positive(x):
    """True for a finite number above 0 (False for anything else, text included)."""
    return isinstance(x, (int, float, np.floating)) and not isinstance(x, bool) and math.isfinite(x) and x > 0


def curve_figures(phases, steps, locked, f0, n=N, f_ref=F_REF):
    """kappa from one curve run's phases, as the model bench reads its curve run (benches/model.py
    kappa_run): the whole run as one map with the ring's creep (realign.map_fit, from phase
    min(model.MAP_FIRST, locked - 1) on), and the map's slope at the run's own lock point (phase
    index `locked`) over its knots within realign.SMALL_UI of it (realign.map_lock_slope: the
    kappa of realign.map_curve, with no placement on the model's scale). phases:
    loopfit.cycle_phases of edges 1 on (bench sign); steps: {phase index of the step's edge: step
    in UI, model sign}; f0 the ring's free-running frequency at the codes, which gives the
    operating point's detuning from n f_ref and the free-running drift d = f0 / f_ref - n UI a
    reference period (it must lie within half a UI: near a lock). Row jitter reads rms_ps, which
    reads kappa. Returns {"kappa", "detuning_pct", "drift_ui", "lock_e_ui" (the run's lock point,
    the map's fixed point, model sign), "fit", "slope"}; raises MeasureError where the run gives
    no slope (realign's checks)."""
    if isinstance(locked, bool) or not isinstance(locked, int) or locked < 1:
        raise meas.MeasureError(f"the lock's phase index must be a whole number of at least 1, not {locked!r}")
    try:
        f0 = float(f0)
    except (TypeError, ValueError):
        raise meas.MeasureError(f"the free-running frequency must be a number, not {f0!r}") from None
    if not (math.isfinite(f0) and f0 > 0):
        raise meas.MeasureError(f"the free-running frequency must be positive and finite, not {f0!r}")
    drift = f0 / f_ref - n
    if abs(drift) >= 0.5:
        raise meas.MeasureError(f"the free-running ring is {drift:+.3f} UI a period off N = {n}: not near a lock")
    # the run's steps, one each way at least (the plan's +0.1 and -0.08 UI): an unlisted step would
    # be read as the ring's own pull
    sizes = list(steps.values()) if isinstance(steps, dict) else []
    if not (any(_positive(x) for x in sizes) and any(_positive(-x) for x in sizes)):
        raise meas.MeasureError(f"the curve run's steps {steps!r} do not hold a step each way")
    fit = realign.map_fit(phases, steps, min(model.MAP_FIRST, locked - 1))
    slope = realign.map_lock_slope(fit, locked)
    return {"kappa": slope["kappa"], "detuning_pct": 100.0 * drift / n, "drift_ui": drift,
            "lock_e_ui": slope["e_lock"], "fit": fit, "slope": slope}


def curve_run(corner, band, fine, f0):
    """The phase-transfer curve at the loop's operating point: the model bench's curve run
    (model.InjectedRing: pulse generator, injector, ring and first divider with the bandgap, as the
    top level wires them, on KLU with the sparse solver's rerun where an operating point fails;
    the reference at F_REF through 50 ohm with 50 ps edges, its first edge starting the ring, as
    in the loop) at the codes that the logic's search finds (codes_and_sensitivities), so that the
    ring locks at the detuning at which those codes put it, as the loop's preset codes put the
    loop's ring. One ngspice session paused after each reference edge: the lock (model.lock: its
    phase moves by at most model.LOCK_TOL a period, model.LOCK_RUN periods in a row, at most
    model.LOCK_MOST edges), then each step of CURVE_PLAN with its count of edges and on until its
    last move is within CURVE_MOVE_UI (at most CURVE_EXTRA edges more, else it fails); curve_figures
    reads the run. What it is for: kappa, which rms_ps (row jitter) reads; the run ends once the
    two small steps that kappa's window sees have decayed. Returns its figures with "locked" (the
    lock's edge), "phases" and "steps"."""
    edges_max = model.LOCK_MOST + sum(count + CURVE_EXTRA for _, count in CURVE_PLAN) + 4
    title = "EMILC jitter: phase-transfer curve at the preset codes, reference phase steps once locked"
    with model.InjectedRing(corner, corner.dir / "curve", (band, fine), edges_max, title, priority=PRIORITY) as ring:
        locked = model.lock(ring)
        steps, at = {}, locked + 1              # phase index of the step's edge (phase index i is edge i + 1)
        for size, count in CURVE_PLAN:
            ring.phase_step(at + 1, size)
            phases = ring.run_until_settled(at, count, count + CURVE_EXTRA, 1, CURVE_MOVE_UI,
                                            f"the decay of the {size:+g} UI step")
            steps[at] = size
            at = phases.size
        note = ring.solver_note
    fig = curve_figures(phases, steps, locked, f0)
    return dict(fig, locked=locked, phases=phases, steps=steps, solver_note=note)


# ---- the output path --------------------------------------------------------------------------

def path_circuit():
    import spine  # the spine bench's output path and its stand-in of the ring's output stage
    return spine


def path_noise(corner):
    """Differential noise current PSD (A^2/Hz, white level at the node's toggle frequency) at the
    outputs of both dividers, at the path's operating point (dividers balanced)."""
    sp = path_circuit()
    high, low = corner.vddh - 0.05, corner.vddh - 0.45
    static = (f"vbp bp0 0 dc {(high + low) / 2:.4f}\nvbn bn0 0 dc {(high + low) / 2:.4f}\n"
              "iin1 d1n d1p dc 0 ac 1\niin2 d2n d2p dc 0 ac 1\n")
    # the spine bench's guess of the operating point (the stand-in and the dividers' fc nodes):
    # without it the noise run's operating point failed at slow (rerun of 754b75d, 2026-12-20)
    body = (sp.DRIVER + static + sp.path_circuit() + sp.guide_lines(corner)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            "noise v(d1p,d1n) iin1 dec 10 1e3 2e10\nsetplot noise1\nwrdata d1.txt inoise_spectrum\n"
            "noise v(d2p,d2n) iin2 dec 10 1e3 2e10\nsetplot noise3\nwrdata d2.txt inoise_spectrum\n.endc\n")
    folder = corner.dir / "pathnoise"
    run_ngspice(folder, corner.deck("EMILC jitter: noise at the dividers' outputs", body), priority=PRIORITY)
    out = {}
    for name, f_node in (("d1", TARGET / 2), ("d2", TARGET / 4)):
        data = meas.read_wrdata(folder / f"{name}.txt")
        out[name] = noise.white_flicker(data["frequency"], data["inoise_spectrum"] ** 2, f_node)[0]
    return out


def off_grid(t):
    """t moved to the nearest point of the drive's breakpoint grid, plus GRID_OFFSET."""
    return round(t / DRIVE_GRID) * DRIVE_GRID + GRID_OFFSET


def noise_sources(pairs, t_start):
    """White noise currents, one for each (name, plus, minus, psd) in pairs, of one-sided PSD psd
    (A^2/Hz), into `plus` and out of `minus`, from t_start on: ngspice's trrandom (Gaussian values
    held for NOISE_DT each from t_start, one-sided PSD 2 sigma^2 dt at low frequency, drawn from
    the header's fixed seed), smoothed by a 2 ps RC (a corner near 80 GHz, so that no step of the
    held values meets an edge of the drive: the steps stopped the transient), switched on by a
    10 ps ramp that starts half a sample after t_start. All bench elements."""
    on = t_start + NOISE_DT / 2
    lines = [f"vgate ngate 0 pwl(0 0 {on:.9e} 0 {on + 10e-12:.9e} 1)"]
    for name, plus, minus, psd in pairs:
        sigma = math.sqrt(psd / (2 * NOISE_DT))
        lines += [f"v{name} {name}r 0 dc 0 trrandom(2 {NOISE_DT:g} {t_start:.9e} {sigma:.6e} 0)",
                  f"r{name} {name}r {name}f 1k", f"c{name} {name}f 0 2f",
                  f"b{name} {minus} {plus} i = v({name}f) * v(ngate)"]
    return "\n".join(lines) + "\n"


def path_transient(corner, psd):
    """One transient of the output path: the tap delay's step after a 1 % vdd drop, then after a
    1 % vddh drop, then the tap's edge jitter from the dividers' noise (at both supplies 1 % low;
    a noise source steps at every sample until the transient ends, and the steps slow the
    transient about threefold, so they come last)."""
    sp = path_circuit()
    t_vdd = off_grid(PATH_FIRST_STEP)
    t_vddh = off_grid(t_vdd + PATH_STEP_WINDOW)
    t_noise = off_grid(t_vddh + PATH_STEP_WINDOW)
    window = (t_noise + NOISE_LEAD, t_noise + NOISE_LEAD + PATH_NOISE)
    t_stop = window[1] + 0.1e-9
    supplies = (f"vl vdd 0 pwl(0 {{vdd}} {t_vdd:.9e} {{vdd}} {t_vdd + 100e-12:.9e} {{vdd*{1 - VDDH_STEP}}})\n"
                f"vh vddh 0 pwl(0 {{vddh}} {t_vddh:.9e} {{vddh}} {t_vddh + 100e-12:.9e} {{vddh*{1 - VDDH_STEP}}})\n")
    # the spine bench's path with the top level's wire estimates in place (spine.path_circuit)
    plain = sp.path_circuit()
    path = plain.replace("vh vddh 0 {vddh}\nvl vdd 0 {vdd}\n", supplies)
    if path == plain:
        raise meas.MeasureError("the spine bench's path has no plain supply sources to step")
    sources = noise_sources([("nz1", "d1p", "d1n", psd["d1"]), ("nz2", "d2p", "d2n", psd["d2"])], t_noise)
    body = (sp.DRIVER + sp.drive(corner, TARGET, t_stop) + path + sources + sp.start_lines(corner, sp.converter_gates(corner))
            + sp.guide_lines(corner)
            + ".control\nset wr_singlescale\nset wr_vecnames\nsave v(t0)\n"
            f"tran 1p {t_stop:.6e} 0 {STEP:g}\nlinearize v(t0)\nwrdata path.txt v(t0)\n.endc\n")
    folder = corner.dir / "path"
    run_ngspice(folder, corner.deck("EMILC jitter: output path with injected divider noise and supply steps", body),
                priority=PRIORITY)
    data = meas.read_wrdata(folder / "path.txt")
    t, v = data["time"], data["v(t0)"]
    t_tap = 4 / TARGET
    # edges at half the supply in force
    before = meas.crossings(t, v, corner.vdd / 2)
    after = meas.crossings(t, v, corner.vdd * (1 - VDDH_STEP) / 2)
    edges = np.concatenate([before[before < t_vdd + 50e-12], after[after >= t_vdd + 50e-12]])
    offset = edges - np.round((edges - edges[0]) / t_tap) * t_tap
    # jitter from the injected noise: the tap's edges in the noise window, less a slow trend and
    # the period-2 alternation that the first TSPC divider's toggling load puts on the
    # converter's output (deterministic: a tone at half the tap frequency, outside the band)
    sigma, alternation, used = noise.edge_jitter(edges, t_tap, *window)

    def mean_offset(a):
        # two successive edges from a (an even count, so the alternation cancels)
        inside = (edges >= a) & (edges < a + 2 * t_tap)
        if np.count_nonzero(inside) != 2:
            raise meas.MeasureError(f"{np.count_nonzero(inside)} tap edges in the two periods from {a:g} s")
        return float(np.mean(offset[inside]))
    d_vdd = mean_offset(t_vdd + 0.5e-9) - mean_offset(t_vdd - 2 * t_tap)
    d_vddh = mean_offset(t_vddh + 0.5e-9) - mean_offset(t_vddh - 2 * t_tap)
    return {"sigma": sigma, "edges": used, "alternation": alternation, "dt_dvdd": d_vdd / (-VDDH_STEP * corner.vdd),
            "dt_dvddh": d_vddh / (-VDDH_STEP * corner.vddh)}


# ---- main -------------------------------------------------------------------------------------

def main():
    corner = Corner()
    print(f"* jitter at {corner.name}: an ESTIMATE from .noise, charge kicks (ISF), kappa and the realignment "
          f"transfer ({corner.views}, ngspice); devices are silent in transient")
    # two chains side by side, of about equal length, both after the ring's codes and
    # sensitivities: the curve run at those codes; the output path's noise and transient, then the
    # kicks and the stage noise at the codes
    box, codes_found = {}, threading.Event()

    def ring_chain():
        try:
            band, fine, sens, searched, ended = codes_and_sensitivities(corner)
            box["codes"], box["sens"], box["search"] = (band, fine, sens["nominal"]["f"]), sens, (searched, ended)
        finally:
            codes_found.set()
        box["kappa"] = curve_run(corner, band, fine, sens["nominal"]["f"])

    def path_chain():
        psd = path_noise(corner)
        box["path"] = dict(psd, **path_transient(corner, psd))
        codes_found.wait()
        if "codes" in box:
            band, fine, freq = box["codes"]
            box["isf"] = kicks(corner, band, fine, 1 / freq)
            box["noise"] = stage_noise(corner, band, fine, freq)

    run_many([ring_chain, path_chain], lambda job: job())
    estimate(corner, box)


def estimate(corner, box):
    """Combines the simulations' results (box) into the phase-noise parts, prints them and rms_ps,
    and writes jitter.csv."""
    band, fine, freq = box["codes"]
    searched, ended = box["search"]
    print(f"* codes: band search at fine {FINE_MID} " + ", ".join(f"band {b} {f / 1e9:.4f}" for b, f in sorted(searched["bands"].items()))
          + f" GHz; fine search in band {band} " + ", ".join(f"{c} {f / 1e9:.4f}" for c, f in sorted(searched["fines"].items()))
          + f" GHz ({searched['transients']} transients of {CODE_STOP * 1e9:.1f} ns with the sensitivities"
          + ("" if ended else f"; the fine search stopped at its limit of {MAX_FINE_STEPS} before it ended")
          + f"); band {band}, fine {fine}, free-running {freq / 1e9:.4f} GHz ({CODE_SETTLE * 1e9:.2f} to "
          f"{CODE_STOP * 1e9:.1f} ns after the start)")
    sens, isf, path_parts = box["sens"], box["isf"], box["path"]
    curve = box["kappa"]
    k = curve["kappa"]
    points, f_bias, s_bias = box["noise"]

    f_ring = sens["nominal"]["f"]

    # ---- ring free-running phase noise
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 81)
    # each kick's phase takes the noise of the bias point nearest its stage input (interpolated in
    # |input|; beyond the largest point that point's), the flicker steered with the input's sign
    vin = np.abs(isf["stage"])
    inputs = np.array([p[0] for p in points])
    w_at = np.interp(vin, inputs, [p[2] for p in points])
    k_at = np.interp(vin, inputs, [p[3] for p in points])
    sign = np.where(isf["stage"] >= 0, 1.0, -1.0)
    s_white, s_flicker = noise.hajimiri_lee(f, isf["phase"], isf["h"], w_at, k_at, sign, nodes=4)
    df_dv_ib = (sens["ib"]["f"] - f_ring) / (sens["ib"]["vib"] - sens["nominal"]["vib"])
    s_vib = np.exp(np.interp(np.log(f), np.log(f_bias), np.log(np.maximum(s_bias, 1e-300))))
    s_bias_phi = df_dv_ib ** 2 * s_vib / f ** 2
    df_dvddh = (sens["vddh"]["f"] - f_ring) / (-VDDH_STEP * corner.vddh)
    s_supply = (SUPPLY_NV * 1e-9) ** 2
    s_vddh_phi = df_dvddh ** 2 * s_supply / f ** 2
    s_free = s_white + s_flicker + s_bias_phi + s_vddh_phi

    # ---- locked, reference, output path
    s_locked = s_free * noise.realign_free(f, k, F_REF)
    s_ref_in = noise.s_phi_from_l(REF_FLOOR_DBC)
    s_ref = s_ref_in * noise.realign_ref(f, k, F_REF, N)
    f_tap = f_ring / 4
    s_dev_t = 2 * path_parts["sigma"] ** 2 / f_tap      # white timing noise over 0 .. f_tap / 2, s^2/Hz
    s_sup_t = (path_parts["dt_dvdd"] ** 2 + path_parts["dt_dvddh"] ** 2) * s_supply
    s_path = (2 * math.pi * f_ring) ** 2 * (s_dev_t + s_sup_t) * np.ones_like(f)
    s_total = s_locked + s_ref + s_path

    def ps(s):
        return 1e12 * noise.rms_jitter(f, s, f_ring, F_LO, F_HI)

    rms = ps(s_total)
    with open(corner.dir / "jitter.csv", "w") as out:
        out.write("offset_hz,ring_free_dbc,ring_locked_dbc,reference_dbc,output_path_dbc,total_dbc\n")
        tap = 20 * math.log10(4)
        for row in zip(f, s_free, s_locked, s_ref, s_path, s_total):
            out.write(f"{row[0]:.6e}," + ",".join(f"{10 * math.log10(x / 2) - tap:.3f}" for x in row[1:]) + "\n")
    h = isf["h"]
    print(f"* ring {f_ring / 1e9:.4f} GHz free-running; ISF from {KICKS} kicks of {isf['charge'] * 1e15:.1f} fC: "
          f"h_rms {math.sqrt(noise.cycle_mean(isf['phase'], h ** 2)):.4g} rad/C, mean {noise.cycle_mean(isf['phase'], h):+.3g} "
          f"rad/C, largest phase shift {np.max(np.abs(isf['dphi'])) * 1e3:.3f} mrad")
    print("* stage 1 noise current, differential, at input (output) " + ", ".join(
        f"{vd * 1e3:.1f} mV ({kd * 1e3:+.2f} mV): {math.sqrt(w) * 1e12:.2f} pA/rtHz white near {f_ring / 1e9:.2f} GHz, "
        f"flicker corner {kf / w / 1e3:.1f} kHz" for vd, kd, w, kf in points)
        + f"; stage input at the kicks 0 to {np.max(vin) * 1e3:.0f} mV")
    print(f"* sensitivities: {df_dv_ib / 1e9:.4g} MHz/mV of the ring's ib node (its noise {math.sqrt(s_vib[0]) * 1e9:.3g} "
          f"nV/rtHz at 10 kHz, {math.sqrt(s_vib[-1]) * 1e9:.3g} at 100 MHz), {df_dvddh / 1e6:.4g} MHz/V of vddh; "
          f"tap delay {path_parts['dt_dvdd'] * 1e12 * 0.01 * corner.vdd:+.3f} ps per 1 % vdd rise, "
          f"{path_parts['dt_dvddh'] * 1e12 * 0.01 * corner.vddh:+.3f} ps per 1 % vddh rise")
    fit = curve["fit"]
    at = sorted(curve["steps"]) + [len(curve["phases"])]
    edge_counts = [b - a for a, b in zip(at[:-1], at[1:])]
    print(f"* operating point: band {band}, fine {fine}, the codes the logic's search finds (as the loop's preset "
          f"codes), free-running {freq / 1e9:.4f} GHz: detuning {curve['detuning_pct']:+.3f} % from {N} x "
          f"{F_REF / 1e6:g} MHz (free-running drift {curve['drift_ui']:+.4f} UI a reference period); the curve run "
          f"locked at reference edge {curve['locked'] + 1}, its lock point (the map's fixed point) at "
          f"{curve['lock_e_ui']:+.4f} UI (model sign)")
    near = curve["slope"]["knots_near"]
    print(f"* kappa used: {k:.4f}, the phase-transfer curve's slope at that lock point (the model bench's method "
          f"and code: the whole curve run read as one map with the ring's creep, meas/realign.py map_fit and "
          f"map_lock_slope, over {near.size} knots within {realign.SMALL_UI} UI of the lock point, at "
          + " ".join(f"{x:+.3f}" for x in near) + " UI from it); steps "
          + ", ".join(f"{size:+g} UI ({n} edges)" for size, n in zip(curve["steps"].values(), edge_counts))
          + f" once locked (at least {', '.join(str(n) for _, n in CURVE_PLAN)}, then on until the last move is within "
          f"{CURVE_MOVE_UI} UI); {len(curve['phases'])} reference edges after the first; creep {fit['creep_ui']:+.4f} UI a period with time constant {fit['creep_periods'] or 0:g} "
          f"periods from edge {fit['first'] + 1}, residual {fit['rms_ui']:.5f} UI rms ({fit['rms_no_creep_ui']:.5f} "
          "without the creep)")
    print("* the curve's outer points and the lock range they predict are not run here (no row of this bench reads "
          "them; the lockrange bench measures the lock range)")
    if curve["solver_note"]:
        print(f"* curve run: {curve['solver_note']}")
    print(f"* dividers' output noise {math.sqrt(path_parts['d1']) * 1e12:.2f} / {math.sqrt(path_parts['d2']) * 1e12:.2f} "
          f"pA/rtHz; tap jitter from it {path_parts['sigma'] * 1e15:.1f} fs rms per edge ({path_parts['edges']} edges; "
          f"deterministic alternation of every other tap edge +-{path_parts['alternation'] * 1e15:.0f} fs, not counted)")
    print(f"* assumed: reference floor {REF_FLOOR_DBC:.0f} dBc/Hz at 200 MHz (reference and pulse generator), "
          f"{SUPPLY_NV:.0f} nV/rtHz white on vdd and on vddh ({SUPPLY_NV * 1e-9 * math.sqrt(F_HI - F_LO) * 1e3:.2f} mV rms "
          "each in the band)")
    print(f"* parts, rms in 10 kHz..100 MHz (ps): ring free-running {ps(s_free):.3f} (white {ps(s_white):.3f}, "
          f"flicker {ps(s_flicker):.3f}, bias {ps(s_bias_phi):.3f}, vddh {ps(s_vddh_phi):.3f}); ring locked {ps(s_locked):.3f}; "
          f"reference {ps(s_ref):.3f}; output path {ps(s_path):.3f} (devices "
          f"{1e12 * math.sqrt(s_dev_t * (F_HI - F_LO)):.3f}, supplies {1e12 * math.sqrt(s_sup_t * (F_HI - F_LO)):.3f})")
    print(f"* rms_ps is an ESTIMATE: {rms:.3f} ps rms at a spine tap, 10 kHz to 100 MHz")
    print(f"rms_ps = {rms:.4f}")
    print(f"kappa_used = {k:.4f}")
    print(f"detuning_pct = {curve['detuning_pct']:.4f}")


if __name__ == "__main__":
    bench_main("jitter", main)
