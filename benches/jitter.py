"""Bench jitter: an ESTIMATE of the integrated rms jitter at a spine tap, 10 kHz to 100 MHz, at
N = 16 (3.2 GHz ring, 800 MHz tap), from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so no transient
here shows random jitter by itself. The estimate is assembled from these simulations (all
schematic, the corner's models, one ngspice thread a run, no KLU):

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
 delay    the pulse generator with its wires and the ref/2 stage, into the injector's bases (the
          model bench's delay run, model.delay_run):
          the reference-to-pulse delay, which places the kappa runs' first reference edge.
 kappa    pulse generator, injector, ring and first divider with the bandgap as the top level
          wires them, the reference through 50 ohm with 50 ps edges, its periods following the
          free-running ring's (no detuning, as the logic's trim and tracking hold the ring), its
          first edge where the ring locks at once; two ngspice sessions, each in its own slot,
          alike until the ring has locked, then the second's reference STEP_UI ring UI late:
          kappa from the difference of the ring's phases (docs/failures/jitter-kappa-settling.md):
          the slope of the phase-transfer curve at this run's own lock point (meas/realign.py
          decay_slope, the measurement code of the model bench's curve). The model bench's kappa is
          the slope at the lock point of its code, off the zero-detuning lock by that code's
          free-running drift, and from steps of 0.42 UI; the noise transfer is set by the slope
          where the ring is held, which this run measures (printed as "kappa used").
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
 - kappa: two sessions of 7 reference edges (31 ns: the ring locks at the first edge after its
   start, the step comes at the third, 4 edges from the step on), each in a pool slot of its own,
   and a delay run of 3 reference edges (12.5 ns), in place of one run of 13 edges at 200 MHz; the
   difference of the sessions takes the place of a long lock-in. The realignment steepens as the error shrinks (the step's part
   fell to 0.47, 0.36 and 0.29 of itself in successive periods after a 0.05 UI step at tt, to
   0.35, 0.29 and 0.30 after 0.02 UI), so the 0.02 UI step's kappa lies a little below the one
   for smaller errors, which makes the estimate err high.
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

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, INJECTED_RING_CIRCUIT, RING_CIRCUIT, Corner,
                      NgspiceSession, bench_main, code_sources, meas, run_many, run_ngspice)

import lockmatch as lm  # noqa: E402  (meas/ is on the path through benchlib)
import loopfit  # noqa: E402
import noise  # noqa: E402
import realign  # noqa: E402
import model  # noqa: E402  (the model bench's injection-delay run, as benches/loop.py uses it)

# The bench's runs follow one another (code search, kicks and stage noise, the kappa sessions; the
# output path beside them): the pool's "long" class (benchlib.ngspice_slot), ahead of the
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

# kappa (see kappa())
REF_EDGE, PAUSE = 50e-12, 0.2e-9
# The delay run is the model bench's (model.delay_run; its reference, benchlib.clock_pwl, is
# reference_source's waveform: 50 ps edges, high for half a period), with 3 reference edges at
# this bench's 5 ps step in place of that bench's 4 edges at 2 ps. The delay here only places
# the kappa runs' first reference edge, and LOCK_BASE below was set from the delay of this run's
# length and step: a finer step would move the delay, that start, and with it kappa and the
# estimate a little, for no gain here (the model bench's finer step serves its delay's
# coefficients of vdd and temperature).
DELAY_EDGES = 3               # reference edges of the delay run (the first is the pulse generator's start)
LOCK_BASE = 0.92 + 1.7408     # the first reference edge comes LOCK_BASE - delay / T ring cycles after a
                              # free-running rising edge (at tt 0.92: delay 544.0 ps is 1.7408 cycles)
LOCK_FROM, MAX_LOCK = 2, 24   # reference edges: the first at which the lock is judged, the last
                              # (24, not 10: LOCK_BASE was set on the injector and pulse generator
                              # of 2026-12-19, and a start away from the lock creeps towards it over
                              # 7 to 8 edges; the sessions pause at every edge, so the limit costs
                              # nothing where the ring locks early)
LOCK_UI = 0.01                # locked: the phase moved by at most this from the edge before (the loop's criterion)
STEP_UI, AFTER_EDGES = 0.02, 4   # the step (small: the realignment steepens as the error shrinks), and the edges from it on
KAPPA_TAIL = 0.25e-9          # simulated after the last reference edge (its crossing comes 25 ps in)
SAME_UI = 1e-3                # the sessions agree before the step, and the step is STEP_UI, within this
FIT_SHARE = 0.05              # largest miss of one geometric decay at the slope, as a share of the step
RING_START = "ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)\n"   # the free-running runs' start (benchlib.RING_CIRCUIT)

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
    isf["edges"] = meas.crossings(t, -data["stage"], 0.0, "rise")   # every rising edge of op - on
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


# ---- kappa ------------------------------------------------------------------------------------

def reference_source(rises, high):
    """A 0 / high PWL clock source vrefs with a rising edge at each time (the 0 % point of a
    REF_EDGE ramp), high for half a period at F_REF, through 50 ohm to the pulse generator's
    ref pin; and its points as an ngspice vector, for an alter."""
    points = [(0.0, 0.0)]
    for t in rises:
        fall = t + 0.5 / F_REF
        points += [(t, 0.0), (t + REF_EDGE, high), (fall, high), (fall + REF_EDGE, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points[1:], points[2:])):
        raise meas.MeasureError("reference edges closer than half a period and two edges")
    words = [f"{t:.9e} {v:g}" for t, v in points]
    lines = ["vrefs refs 0 pwl("] + ["+ " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6)] + ["+ )"]
    return "\n".join(lines) + "\nrref refs ref 50\n", "[ " + " ".join(words) + " ]"


def injection_delay(corner):
    """The reference-to-pulse delay (s): the model bench's delay run (model.delay_run: the
    reference at the pulse generator's pin to pp, both at half their swing, the pulse generator
    with its wires and the ref/2 stage, loaded by the injector's bases, edges at F_REF through
    50 ohm with 50 ps edges; the mean over all but the first, the pulse generator's start) at the
    corner's vdd, with DELAY_EDGES edges at this bench's STEP."""
    return model.delay_run(corner, corner.dir / "delay", False, edges=DELAY_EDGES, step=STEP)[0]


def kappa(corner, band, fine, isf, delay):
    """kappa from the locked ring's response to a reference phase step, as the difference of two
    ngspice sessions that run alike until the ring has locked and then differ in the step alone.

    Both hold the injected ring as the top level wires it (benchlib.INJECTED_RING_CIRCUIT: pulse
    generator, injector, ring and first divider with their wire loads, the bandgap) at the
    codes, started by the free-running runs' kick (RING_START), and the reference through 50 ohm
    with 50 ps edges (reference_source). The injection's realignment is far from linear in the
    phase (in the lockrange bench at slow it advanced the ring by up to 0.24 UI and retarded it
    by up to 0.34 UI; parts of it are flat, where the phase creeps by a few hundredths of a UI a
    period), so kappa is taken where the ring locks. The reference follows the free-running ring
    (noise.tracking_edges: each period N times the ring's free-running period at that time, from
    the kick run's local periods; the ring's frequency rises by 0.5 % over the first 25 ns at tt
    as its bias and self-heating settle): the lock is the one at no detuning, where the logic's
    trim and tracking hold the ring, within a fine code. The lock's phase follows the injection
    delay (-0.17 UI at tt, +0.46 at slow, +0.37 at fast, 2026-12-19: the delay's share of a
    ring cycle plus 0.09 UI within 0.04 UI, with the model bench's delays), and a ring that
    starts away from it creeps towards it (7 and 8 reference edges at slow and fast from a start
    at tt's). So the first reference edge comes lock_phase = LOCK_BASE - delay / T ring cycles
    (modulo 1) after a rising edge of the free-running ring (from the kick run, whose ring has
    the same start and loads up to the injector's inputs), delay the reference-to-pulse delay
    (injection_delay): at tt the first injection puts the ring within 0.01 UI of its lock.

    Each session (its own slot of the pool, priority "long": the bench waits for them at the end
    of its chain) pauses PAUSE after each reference edge; the ring's phase against each edge,
    just before it acts (loopfit.cycle_phases, in UI of the ring period at F_REF), decides:
    locked at the first edge from LOCK_FROM on whose phase moved by at most LOCK_UI from the edge
    before (the loop's lock criterion); not locked by MAX_LOCK fails, and so do sessions that
    lock at different edges. Then the second session's source is altered so that every later
    edge comes STEP_UI ring UI late, and both run AFTER_EDGES more edges. Before the step the
    sessions must agree within SAME_UI, at the step's edge the difference must be the step (the
    ring has not acted on it yet); the differences from there on give kappa, the slope of the
    phase-transfer curve at this run's own lock point (meas/realign.py decay_slope: the pull
    x_k - x_{k+1} against x_k, the measurement code of the model bench's curve), and one geometric
    decay at that slope must miss the differences by at most FIT_SHARE of the step. Returns (kappa, the miss
    share, the differences from the step's edge on, the first session's phases, the reference's
    periods up to the last edge)."""
    t_ring = 1 / (N * F_REF)
    ring = np.asarray(isf["edges"])
    late = ring[ring >= CODE_SETTLE]
    if late.size < 2:
        raise meas.MeasureError("the kick run has no free-running edges after its start")
    t_free = late[1] - late[0]
    lock_phase = (LOCK_BASE - delay / t_free) % 1.0
    edges = noise.tracking_edges(late[0] + lock_phase * t_free, MAX_LOCK + 1 + AFTER_EDGES, N, isf["times"],
                                 isf["periods"])
    t_max = edges[-1] + KAPPA_TAIL + STEP_UI * t_ring
    source, _ = reference_source(edges, corner.vdd)
    deck = corner.deck("EMILC jitter: injected ring, reference following the free-running ring",
                       INJECTED_RING_CIRCUIT + RING_START + code_sources(band, fine) + "\n" + source)
    saved = "v(ref) v(op) v(on)"
    runs = [{"folder": corner.dir / "kappa_base", "edges": edges.copy(), "stepped": False},
            {"folder": corner.dir / "kappa_step", "edges": edges.copy(), "stepped": True}]

    def advance(run, k):
        """Runs the session on to PAUSE after edge k; returns its phases at edges 0 .. k."""
        pause = run["edges"][k] + PAUSE
        if run.get("started"):
            commands = ["delete all", f"stop when time > {pause:.9e}", "resume", f"wrdata kappa.txt {saved}"]
        else:
            commands = [f"save {saved}", f"stop when time > {pause:.9e}", f"tran {STEP:g} {t_max:.9e}",
                        f"wrdata kappa.txt {saved}"]
            run["started"] = True
        run["spice"].do(*commands, pause=True)
        data = meas.read_wrdata(run["folder"] / "kappa.txt")
        t = data["time"]
        refs = meas.crossings(t, data["v(ref)"], corner.vdd / 2)
        if refs.size != k + 1:
            raise meas.MeasureError(f"{run['folder']}: {refs.size} reference edges by {t[-1]:.4g} s, {k + 1} sent")
        return loopfit.cycle_phases(refs, meas.crossings(t, data["v(op)"] - data["v(on)"], 0.0), t_ring)

    def session(run):
        """One session from its start to the step's response: its lock edge and its phases."""
        with NgspiceSession(run["folder"], deck, priority=PRIORITY) as spice:
            run["spice"] = spice
            k = LOCK_FROM
            while True:
                phases = advance(run, k)
                if abs(meas.wrap(phases[-1] - phases[-2])) <= LOCK_UI:
                    break
                if k >= MAX_LOCK:
                    raise meas.MeasureError(f"{run['folder']}: the ring did not lock by reference edge {MAX_LOCK}: "
                                            "phases " + " ".join(f"{x:+.4f}" for x in phases))
                k += 1
            step_at = k + 1
            if step_at + AFTER_EDGES > edges.size:
                raise meas.MeasureError("the reference has too few edges left for the step's response")
            if run["stepped"]:
                run["edges"][step_at:] += STEP_UI * t_ring
                spice.do(f"alter @vrefs[pwl] = {reference_source(run['edges'], corner.vdd)[1]}")
            return step_at, advance(run, step_at + AFTER_EDGES - 1)

    # Each session takes its own slot when the pool has one and runs on to its end without waiting
    # for the other (so that neither holds a slot idle): each judges the lock on its own phases,
    # which up to the step are the other's (the same deck and the same commands), and both must
    # have locked at the same edge.
    (step_at, base_phases), (step_other, step_phases) = run_many(runs, session)
    if step_other != step_at:
        raise meas.MeasureError(f"the sessions locked at different edges ({step_at - 1} and {step_other - 1})")
    last = step_at + AFTER_EDGES - 1
    difference = meas.wrap(step_phases - base_phases)
    before, after = difference[:step_at], difference[step_at:]
    if np.max(np.abs(before)) > SAME_UI:
        raise meas.MeasureError("the sessions differ before the step: " + " ".join(f"{x:+.5f}" for x in difference))
    if abs(after[0] + STEP_UI) > SAME_UI:
        raise meas.MeasureError(f"the phase moved by {after[0]:+.5f} UI at the step's edge, not {-STEP_UI} UI")
    # in realign's sign (a delayed reference: the ring leads, +STEP_UI), the differences are -after
    k, share = realign.decay_slope(-after, STEP_UI)
    if share > FIT_SHARE:
        raise meas.MeasureError(f"the realignment is not one geometric decay (largest residual {share:.1%} of the step): "
                                + " ".join(f"{x:+.5f}" for x in after))
    return k, share, after, base_phases, np.diff(runs[0]["edges"][:last + 1]), step_at, lock_phase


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
    # two chains side by side, of about equal length: the ring's codes and sensitivities, the
    # kicks, then the two kappa sessions (they need the kicks' local periods); the
    # output path's noise and transient, then the stage noise at the ring's codes
    box, codes_found, delay_found = {}, threading.Event(), threading.Event()

    def ring_chain():
        try:
            band, fine, sens, searched, ended = codes_and_sensitivities(corner)
            box["codes"], box["sens"], box["search"] = (band, fine, sens["nominal"]["f"]), sens, (searched, ended)
        finally:
            codes_found.set()
        box["isf"] = kicks(corner, band, fine, 1 / box["codes"][2])
        delay_found.wait()
        if "delay" in box:
            box["kappa"] = kappa(corner, band, fine, box["isf"], box["delay"])

    def path_chain():
        try:
            box["delay"] = injection_delay(corner)
        finally:
            delay_found.set()
        psd = path_noise(corner)
        box["path"] = dict(psd, **path_transient(corner, psd))
        codes_found.wait()
        if "codes" in box:
            band, fine, freq = box["codes"]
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
    k, k_share, k_after, k_base, k_periods, k_step, k_phase = box["kappa"]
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
    print(f"* kappa used: {k:.4f}, the slope of the phase-transfer curve at this bench's own lock point (no "
          "detuning: the reference follows the free-running ring), from the decay of a small step (meas/realign.py "
          "decay_slope); not the model bench's kappa, the slope at the lock point of its code, which sits off its "
          "zero-detuning lock by that code's free-running drift: the noise transfer is set by the slope where this "
          "ring is held")
    print(f"* kappa {k:.4f} from a {STEP_UI} UI reference step at edge {k_step}, once locked (two sessions, with and "
          f"without the step; reference-to-pulse delay {box['delay'] * 1e12:.1f} ps, the first reference edge "
          f"{k_phase:.3f} ring cycles after a free-running edge): the step's part of the phase from its edge on "
          + " ".join(f"{x:+.4f}" for x in k_after) + f" UI, largest miss of one geometric decay {k_share:.1%} of the step; the phase "
          "without the step " + " ".join(f"{x:+.4f}" for x in k_base) + " UI; reference periods following the "
          "free-running ring " + " ".join(f"{x * 1e9:.4f}" for x in k_periods) + " ns")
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


if __name__ == "__main__":
    bench_main("jitter", main)
