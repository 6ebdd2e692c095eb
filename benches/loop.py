"""Bench loop: the whole transistor loop at N = 16 (3.2 GHz) locking from preset codes with a
phase error, a reference phase step, the comparison of the model's per-cycle response to that
step with the transistors', the same comparison on reference frequency steps of the pulse
generator, injector and ring at those codes, and the safe-area figures of every HBT of the top
level.

1. Preset codes, as the logic's search finds them (meas/lockmatch.py code_search, the rule of
   rtl/emilc_seq.sv): the binary band search at the middle fine code, full-length transients,
   ending on the nearer of b and b + 1; then the fine search in that band by interpolation
   (lockmatch.fine_next) and a check of the neighbours (lockmatch.fine_confirm_next: the code
   chosen has its neighbour on the target's other side measured), on the free-running ring in
   its loop loads (benchlib.RING_CIRCUIT), every fine code read over one window that serves
   FINE_LOW of the band's fine-64 frequency (benchlib.FreeRing). Beside it, the injection delay
   (reference to pp through the pulse generator, as bench model's delay run). Then, in the chain,
   the phase-transfer curve run of bench model (model.kappa_run) at these codes: the pulse
   generator, injector and ring locked to the same 200 MHz reference give the phase the ring
   settles at (its "lock_phase_ui") and the curve and kappa that the comparison uses.
2. The whole loop (analog/emilc_top.sp: both rings, both divider paths, the spine with its
   loaded taps, the TSPC chains, the bandgap), the reference a bench source (a PWL of every edge,
   50 ps edges) through 50 ohm, codes held at the presets, in one ngspice session. One reference
   edge with injection on starts the rings at T_KICK; they then run free until injection is
   enabled at T_EN. The transient pauses at T_PAUSE, before the periodic reference starts: the
   ring's free-running edges so far give its phase at the first injected edge, the curve run's
   lock phase gives the phase it will settle at, and the reference is altered so
   that the first injected edge meets a start error of TARGET_START_UI (the ring early). A
   wrong guess gives another start error, and a start error under 0.25 UI gives locked = 0
   (meas lock_figures), never a false pass. The run then goes on: LOCK_PERIODS injected periods,
   every later reference edge delayed by model.STEP_UI ring UI (the phase step), STEP_PERIODS
   more periods and the JUDGED periods on which the lock is judged.
3. The block side: what the comparisons use and nothing else: the code table as far as the
   model reads it (table_ends, beside the chain: fine 0 and 127 of every band, with the preset
   code added at the frequency that step 1 measured there), and the curve and kappa of step 1's
   curve run at the loop's own preset code; with the injection delay they make the parameter
   file of the model's `step` and `freqstep` scenarios at the preset codes. Both scenarios hold
   the main ring and the replica at those codes (the controller's manual mode) and the
   temperature and supplies at the file's t0_c, vdd0_v and vddh0_v, where the temperature and
   supply coefficients drop out: the file gives them as 0 and says that they are not measured
   here (bench model measures them and runs the model's ramp and cold start). A failed
   block-side measurement fails the bench.
4. The frequency steps (row model_freq): once step 1 has the codes, two sessions of the curve
   run's deck (model.freqstep_run: pulse generator, injector and ring locked to the 200 MHz
   reference, then a reference frequency step of +model.FREQ_STEP_PCT and -model.FREQ_STEP_PCT
   %) run beside the curve run and the whole run, in the pool's "long" class: they are off the
   critical chain (nothing of the chain waits for them), and at tt they took 188 and 192 ngspice
   CPU seconds against the curve run's 495 and the whole run's 1170 (`signoff sim
   signoff/emilc.toml loop --corner tt` on 51984a4, 2026-12-22, extracted ring and injector), so
   they end long before the whole run does. The
   C++ model's `freqstep` scenario on step 3's parameter file, with the ring's start-up settling
   still to come after the step's edge taken from step 1's curve run (its map and creep at the
   same lock edge: model.compare_freq), gives the model's response; model_freq_error_pct is the
   largest per-period difference as % of the transistors' settled shift, the worse step. They run
   in the sign-off's mode only (N = 16, the corner's temperature, the bench's own preset search,
   LOCK_PERIODS): no row reads them in the other modes of `make loops`.

Prints locked (meas.lock_figures on the last JUDGED periods), power_mw (both supplies, those
periods), ref_spur_dbc (at tap t0, 200 MHz from its carrier), model_error_pct (the largest
difference, per reference cycle from the step's edge on, between the model's response and the
whole loop's, as % of the step; the whole loop's errors against its settled phase, a straight
line through the 4 periods before the step and the judged window, so that a slow drift of the
loop's own phase is not read as the response; not printed, and said so, when the whole loop has
not settled there), model_freq_error_pct (step 4; not printed, and said so, where the model's
comparison fails), vce_max_v (the largest collector-emitter voltage
of any HBT of emilc_top over the whole run) and ic_max_ma_per_nx (the largest |Ic| per emitter),
each with `* ` lines naming the device. Beside ref_spur_dbc, the spur by mechanism
(meas/spur_split.py, from the same judged periods of the same whole run, no further simulation):
spur_ring_dbc, spur_div1_dbc, spur_div2_dbc, spur_conv_dbc, spur_tap_dbc (the f_ref sideband that
the edge-time pattern within a reference period makes at the ring's stage 4, after each divider,
at the converter's output and at tap t0: timing alone, against each point's carrier) and
spur_detune_dbc, spur_inject_dbc, spur_relax_dbc, spur_path_dbc (the tap's pattern split: the
ring's detuning sawtooth, the injected cycles' own shape, the later cycles' relaxation, and what
the output path adds, each as a sideband at the tap), with `* ` lines of every point's edge errors
and spur_split.txt; no row judges these (row tap_spur judges ref_spur_dbc). Writes loop.csv: per reference period the ring cycles
counted, the phase error against the settled phase, from the step on the step's error and the
model's, and the ring's mean frequency.

Other modes and temperatures (`make loops`, benches/loops.py), read from the environment, which
signoff passes on to the bench; unset, the bench is the sign-off's (N = 16, the corner's
temperature, its own preset search):
- EMILC_LOOP_N: N (12 .. 16): the ring's target N x 200 MHz, the preset search's, the curve run's
  and the whole run's ring UI, the lock's cycle count and the model's --n (model.set_mode);
- EMILC_LOOP_TEMP_C: the temperature (C): every run of the bench on a copy of the corner's header
  with that .temp (benchlib.corner_copy), the block side's parameter file at it;
- EMILC_LOOP_CODES="band,fine": the preset codes, held in place of the preset search;
- EMILC_LOOP_LOCK_PERIODS: the injected periods from the start error to the phase step (4 .. 30;
  8, LOCK_PERIODS, unset), for a loop whose realignment is slow on the start's side.
"""

import math
import os
import re
from benchlib import BenchPool  # side jobs: one that fails ends the bench at once
from pathlib import Path

import numpy as np

from benchlib import (BAND_BITS, BANDS, FINE_BITS, FINE_MID, FINES, ROOT, BenchError, Corner, FreeRing,
                      bench_main, clock_points, code_sources, corner_copy, critical_chain, meas, pwl_vector,
                      RING_CIRCUIT, klu_session, operating_point_failed, ring_window, run_ngspice)

import cml_meas  # noqa: E402  (meas/ is on the path through benchlib)
import lockmatch as lm  # noqa: E402
import loopfit  # noqa: E402
import model  # noqa: E402
import realign  # noqa: E402


def loop_settings(environ):
    """The bench's mode from the environment: {"n", "temp_c", "codes"}, with N = 16, temp_c None
    (the corner's) and codes None (the preset search) where a variable is unset or empty. A value
    that is not one of the specification's modes, not a number, or not a band and fine code in
    range raises BenchError."""
    def value(name):
        text = environ.get(name, "").strip()
        return text or None
    settings = {"n": 16, "temp_c": None, "codes": None, "lock_periods": None}
    text = value("EMILC_LOOP_N")
    if text is not None:
        if not re.fullmatch(r"[0-9]+", text) or int(text) not in model.MODES:
            raise BenchError(f"EMILC_LOOP_N={text!r}: not one of N = {model.MODES.start} .. {model.MODES.stop - 1}")
        settings["n"] = int(text)
    text = value("EMILC_LOOP_TEMP_C")
    if text is not None:
        try:
            temp = float(text)
        except ValueError:
            raise BenchError(f"EMILC_LOOP_TEMP_C={text!r}: not a number") from None
        if not -60.0 <= temp <= 150.0:
            raise BenchError(f"EMILC_LOOP_TEMP_C={text!r}: outside -60 .. 150 C")
        settings["temp_c"] = temp
    text = value("EMILC_LOOP_CODES")
    if text is not None:
        found = re.fullmatch(r"\s*([0-9]+)\s*,\s*([0-9]+)\s*", text)
        if not found or not (int(found[1]) < BANDS and int(found[2]) < FINES):
            raise BenchError(f"EMILC_LOOP_CODES={text!r}: not \"band,fine\" with band 0 .. {BANDS - 1} and fine "
                             f"0 .. {FINES - 1}")
        settings["codes"] = (int(found[1]), int(found[2]))
    text = value("EMILC_LOOP_LOCK_PERIODS")
    if text is not None:
        if not re.fullmatch(r"[0-9]+", text) or not 4 <= int(text) <= 30:
            raise BenchError(f"EMILC_LOOP_LOCK_PERIODS={text!r}: not a whole number of periods from 4 to 30")
        settings["lock_periods"] = int(text)
    return settings


# Read once, at import, so that the module's constants below follow N; an error is raised by main()
# (bench_main prints it and exits 1, no figure).
try:
    SETTINGS, SETTINGS_ERROR = loop_settings(os.environ), None
except BenchError as _error:
    SETTINGS, SETTINGS_ERROR = {"n": 16, "temp_c": None, "codes": None, "lock_periods": None}, _error
model.set_mode(SETTINGS["n"])

N, F_REF, TARGET = model.N, model.F_REF, model.TARGET
T_REF, T_RING = model.T_REF, model.T_RING
T_KICK = 0.5e-9             # one reference edge with injection on: starts the rings the same way in every run
T_FIRST = 5.5e-9            # the periodic reference from here on, delayed by the run's delay
T_PAUSE = 5.2e-9            # the pause that reads the free-running ring, before the periodic reference
T_EN = T_FIRST + 2.5e-9     # injection enabled between two reference edges
LOCK_PERIODS = 8            # injected periods from the start error to the phase step
if SETTINGS["lock_periods"] is not None:
    LOCK_PERIODS = SETTINGS["lock_periods"]
STEP_PERIODS = 6            # periods from the step to the judged window
JUDGED = 20                 # the lock row's last 20 periods
PERIODS = LOCK_PERIODS + STEP_PERIODS + JUDGED
STEP = 5e-12                # 62 steps a ring cycle at 3.2 GHz
# The start error: the ring 0.35 UI early (leading) at the first injected edge. The realignment is
# not symmetric: a lagging ring of 0.25 UI or more is pulled in by as little as 0.02 UI a period
# at tt, a leading one by about half its error a period (docs/failures/loop-start-side.md); but a
# leading start of 0.42 UI at tt was thrown past the lock to 0.23 UI lagging by the first
# injection and had not settled at the step (0.035 UI a period: `signoff sim signoff/emilc.toml
# loop --corner tt`, 2026-12-20, schematic), while one aimed at -0.35 (-0.373 reached) settled
# within 0.01 UI a period by the 5th period (a development run of this whole deck cut to 9
# periods at tt, 2026-12-20, schematic). With the settled phase from the curve run the starts
# came out 0.366 / 0.351 / 0.370 UI at tt / slow / fast, the settled phase 0.009 / 0.018 / 0.010 UI
# from the curve run's (the CI rehearsal of 781524b at tt and fast, the rerun at slow, 2026-12-20).
TARGET_START_UI = -0.35
# The phase the injected ring settles at, in the convention of meas.lock_figures (the ring's last
# rising edge before the reference's crossing at its pin, less that crossing, in ring UI), comes
# from the curve run at the loop's own codes (model.kappa_run's lock_phase_ui: loopfit.cycle_phases'
# convention, the same ring nodes and the same reference pin through 50 ohm). It was a constant
# offset from the injection delay (-0.243 UI, from a whole run at tt of the earlier injector and
# pulse generator), which any change of those blocks would have made wrong
# (docs/failures/loop-start-phase-guess.md).
DELAY_EDGES, DELAY_STEP = 3, 5e-12
FREE_FROM = 2.5e-9          # the ring's free-running edges from here to the pause give its period
# The fine search's transients serve FINE_LOW of the band's fine-64 frequency or faster: a band's
# fine-0 frequency lies 13 to 17 % under its fine-64 one at every corner (analog/ring.sp).
FINE_LOW = 0.8
FINE_SLOPE_HINT = 0.002 * TARGET   # Hz a fine code: the fine search's first guess (the block list allows 0.3 %)
MAX_FINE = 8                       # count limit of the fine search and of the neighbour check, each


def search_codes(corner):
    """Step 1's codes on benchlib's RING_CIRCUIT in one ngspice session (critical) on KLU (all of
    it again on the sparse solver where an operating point fails there: benchlib.klu_session):
    returns (band, fine, its frequency, the band search's {band: Hz} at fine 64, the fine search's
    {fine: Hz}, the number of transients, whether the fine search ended by itself)."""
    def search(spice):
        ring = FreeRing(corner, spice)
        windows = {}

        def band_measure(band, fine):
            # full length; read over the window that the band's fine codes will be read over
            freq, windows[band] = ring.first(band, fine, low_share=FINE_LOW)
            return freq

        def measure(band, fine):
            return ring.measure(band, fine, windows.get(band))

        band, fine, bands, fines, ended = lm.code_search(measure, TARGET, BAND_BITS, FINE_BITS, slope=FINE_SLOPE_HINT,
                                                         max_fine=MAX_FINE, band_measure=band_measure)
        for _ in range(MAX_FINE):
            code = lm.fine_confirm_next(fines, TARGET, 0, FINES - 1)
            if code is None:
                break
            fines[code] = measure(band, code)
        else:
            raise meas.MeasureError(f"the neighbour check found no bracket of {TARGET / 1e9:g} GHz in {MAX_FINE} codes")
        fine = lm.fine_best(fines, TARGET)
        return band, fine, fines[fine], bands, fines, ring.count, ended
    deck = corner.deck("EMILC free-running ring: the preset search", RING_CIRCUIT + code_sources(0, FINE_MID))
    return klu_session(corner.dir / "search", deck, search, priority="critical")


def injection_delay(corner):
    """The reference-to-pp delay (s) of model.delay_run's circuit and measurement (the pulse
    generator loaded by the injector's bases, the reference through 50 ohm with 50 ps edges, the
    mean over the edges but the first), DELAY_EDGES edges at DELAY_STEP, in the critical class:
    the whole run waits for it."""
    rises = [1e-9 + k * T_REF for k in range(DELAY_EDGES)]
    t_stop = rises[-1] + 1.5e-9
    points = clock_points(rises, corner.vdd, T_REF, model.EDGE)
    body = (model.DELAY_CIRCUIT + "vref refs 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")\n"
            + f"rref refs ref 50\n.control\nset wr_singlescale\nset wr_vecnames\ntran {DELAY_STEP:g} {t_stop:.6e}\n"
            "linearize v(ref) v(pp)\nwrdata delay.txt v(ref) v(pp)\n.endc\n")
    folder = corner.dir / "delay"
    run_ngspice(folder, corner.deck("EMILC loop: injection delay, pulse generator into the injector's bases", body),
                priority="critical")
    data = meas.read_wrdata(folder / "delay.txt")
    refs = meas.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    pps = meas.crossings(data["time"], data["v(pp)"], corner.vdd / 2)
    if refs.size != DELAY_EDGES or pps.size != DELAY_EDGES:
        raise meas.MeasureError(f"{refs.size} reference edges and {pps.size} pulses, {DELAY_EDGES} each expected")
    d = pps - refs
    if np.any(d <= 0) or np.any(d > T_REF / 2):
        raise meas.MeasureError(f"reference-to-pulse delays {d} out of (0, T/2)")
    return float(np.mean(d[1:]))


def reference_edges(delay, t_stop, step_at=None, step_ui=model.STEP_UI):
    """Rising reference edges: the kick edge at T_KICK, then every T_REF from T_FIRST + delay;
    with step_at, the injected edges from index step_at on (index 0 the first after T_EN) are
    step_ui ring UI late."""
    rises = [T_KICK]
    k = 0
    while T_FIRST + delay + k * T_REF < t_stop:
        t = T_FIRST + delay + k * T_REF
        injected = math.floor((t - T_EN) / T_REF) if t > T_EN else -1
        if step_at is not None and injected >= step_at:
            t += step_ui * T_RING
        rises.append(t)
        k += 1
    return rises


def start_delay(t, ringd, settled):
    """The reference's delay (0 .. T_RING) that gives the first injected edge a start error of
    TARGET_START_UI: the free-running ring's rising edges from FREE_FROM to the pause, extended
    at their own period, against the first injected edge's crossing at the pin for no delay
    (T_FIRST + T_REF + half the edge), and the settled phase (UI) that the curve run measured.
    Returns (delay, the free-running phase there, the predicted settled phase)."""
    ring = meas.crossings(t, ringd, 0.0)
    ring = ring[ring >= FREE_FROM]
    if ring.size < 6:
        raise meas.MeasureError(f"{ring.size} free-running ring edges from {FREE_FROM:g} s to the pause; 6 needed")
    k = np.arange(ring.size)
    period, start = np.polyfit(k, ring, 1)
    if not 0.5 * T_RING < period < 2 * T_RING:
        raise meas.MeasureError(f"the free-running ring's period {period:.4g} s is not near {T_RING:.4g} s")
    first = T_FIRST + T_REF + model.EDGE / 2
    before = start + math.floor((first - start) / period) * period
    free = float(meas.wrap((before - first) / T_RING))
    if not math.isfinite(settled):
        raise meas.MeasureError(f"no settled phase to aim the start from: {settled!r}")
    settled = float(meas.wrap(settled))
    shift = float(meas.wrap(free - settled - TARGET_START_UI)) % 1.0
    return shift * T_RING, free, settled


def enable():
    """inj_en: on for the kick edge, off while the rings run free, on from T_EN."""
    return (f"ven inj_en 0 pwl(0 {{vdd}} {T_KICK + 1.5e-9:.6e} {{vdd}} {T_KICK + 1.6e-9:.6e} 0 {T_EN:.6e} 0 "
            f"{T_EN + 100e-12:.6e} {{vdd}})\n")


def edges(data, corner):
    t = data["time"]
    refs = meas.crossings(t, data["v(ref)"], corner.vdd / 2)
    refs = refs[refs > T_EN]
    ring = meas.crossings(t, data["ringd"], 0.0)
    return refs, ring


# What the whole run keeps: the vectors that the lock, power and spur figures read, and for the
# safe-area figures every HBT's collector and emitter and its collector current (cml_meas
# hbt_peak_saves); ngspice takes the peaks itself, so these waveforms are never written out.
SAVED = ("v(ref) v(xtop.opm) v(xtop.onm) v(t0) v(t7) v(ckm) v(ckr) v(clk) i(vh) i(vl) "
         "v(xtop.d1pm) v(xtop.d1nm) v(xtop.d2pm) v(xtop.d2nm) v(xtop.ck4m)")
TOP = ("xtop vddh vdd 0 ref inj_en cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 cr0 cr1 cr2 fr0 fr1 fr2 fr3 fr4 fr5 fr6\n"
       "+ t0 t1 t2 t3 t4 t5 t6 t7 ckm ckr clk vbg emilc_top\n")


def top_hbts(corner, body):
    """Every HBT of the top level (emilc_top's nested subcircuits: both rings and injectors, the
    dividers, the converters, the bandgap) as cml_meas.kit_devices gives them."""
    text = "\n".join([corner.netlist.read_text(), (ROOT / "analog" / "emilc_top.sp").read_text(), body])
    hbts = [d for d in cml_meas.kit_devices(text, "xtop") if d["kind"] == "hbt"]
    if not hbts:
        raise meas.MeasureError("no HBT found in the top level")
    return hbts


def save_lines(vectors, width=8):
    """A .save card of the vectors, continued over lines of `width` vectors."""
    rows = [" ".join(vectors[i:i + width]) for i in range(0, len(vectors), width)]
    return ".save " + "\n+ ".join(rows)


# The replica ring's codes in the whole run: the main's (the replica is calibrated to the main's
# frequency), or, where the whole top level's operating point is found with neither solver at those
# codes, the controller's reset codes (CR = 4, FR = 64, docs/registers.md): the replica runs free in
# the whole run, where only its load on the supplies and the bandgap reaches the main path. Fast
# corner, the cascoded ring, both rings at band 2 fine 56 (or both at band 4 fine 79): gmin,
# source stepping and the transient operating point all failed on either solver; with the replica at
# band 4 fine 64 the same deck found its operating point (docs/failures/loop-whole-op-replica-codes.md).
REPLICA_RESET = (4, FINE_MID)


def whole_loop(corner, band, fine, settled):
    """Step 2. Returns (the data of loop.txt, the safe-area rows of every HBT of the top level
    over the whole run: cml_meas.read_hbt_peaks, what start_delay returned). Where no operating
    point is found with the replica at the main's codes, the whole run once more from its start with
    the replica at REPLICA_RESET, in whole/replica_reset, with a comment line that says so."""
    try:
        return whole_run(corner, band, fine, settled, (band, fine), corner.dir / "whole")
    except BenchError as error:
        if not operating_point_failed(error):
            raise
    print(f"* the whole run's operating point was found with neither solver with the replica at the main's "
          f"codes (band {band} fine {fine}; ngspice's messages in {corner.dir / 'whole'}); the run went again "
          f"from its start with the replica at the controller's reset codes (band {REPLICA_RESET[0]} fine "
          f"{REPLICA_RESET[1]}), and its figures are that run's")
    return whole_run(corner, band, fine, settled, REPLICA_RESET, corner.dir / "whole" / "replica_reset")


def whole_run(corner, band, fine, settled, replica, folder):
    """One whole run with the main at (band, fine) and the replica at `replica`, in folder."""
    codes = code_sources(band, fine, "cm", "fm") + "\n" + code_sources(replica[0], replica[1], "cr", "fr")
    t_stop = T_EN + (PERIODS + 1.5) * T_REF
    kick = clock_points([T_KICK], corner.vdd, T_REF, model.EDGE)
    body = f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
* the reference: a bench source of every edge, through 50 ohm; the kick edge alone until the pause,
* where the periodic edges are added (alter)
vref refs 0 pwl({" ".join(f"{t:.6e} {v:g}" for t, v in kick)})
rref refs ref 50
{enable()}{codes}
{TOP}* the logic's clock and counter inputs: about 5 fF each
cckm ckm 0 5f
cckr ckr 0 5f
cclk clk 0 5f
* The converters' outputs start low: at the balanced operating point they sit at their trip point,
* where the spine's and the TSPC chains' inverters all have high gain and the operating point does
* not converge. Held low for the operating point only, then released. The rings and dividers leave
* their balanced operating points by themselves (each ring carries its injector on one side only).
.ic v(xtop.ck4m)=0 v(xtop.ck4r)=0
"""
    hbts = top_hbts(corner, body)
    saves = SAVED.split() + [v for v in cml_meas.hbt_peak_saves(hbts) if v not in SAVED.split()]
    body += save_lines(saves) + "\n"
    deck = corner.deck(f"EMILC loop: the whole transistor loop at N = {N}", body)

    def session(spice):
        # on KLU; where its operating point fails, the whole run again from its start on the
        # sparse solver, in whole/sparse (klu_session): the ring's start grows from the bench's
        # kick on either solver, and nothing of the first run is kept
        spice.do("set wr_singlescale", "set wr_vecnames", f"stop when time > {T_PAUSE:.6e}",
                 f"tran {STEP:g} {t_stop:.6e}", "wrdata pause.txt v(xtop.opm) v(xtop.onm)", pause=True)
        paused = meas.read_wrdata(spice.folder / "pause.txt")
        if not paused["time"][-1] < T_FIRST:
            raise BenchError(f"the whole run did not pause before {T_FIRST:g} s")
        start = start_delay(paused["time"], paused["v(xtop.opm)"] - paused["v(xtop.onm)"], settled)
        rises = reference_edges(start[0], t_stop, step_at=LOCK_PERIODS)
        spice.do(f"alter @vref[pwl] = {pwl_vector(clock_points(rises, corner.vdd, T_REF, model.EDGE))}")
        spice.do("delete all", "resume")
        commands = cml_meas.hbt_peak_commands(hbts)
        printed = "".join(spice.do(*commands[i:i + 60]) for i in range(0, len(commands), 60))
        # ringd: the main ring's stage-4 outputs; div1d, div2d: the main path's dividers' outputs;
        # v(xtop.ck4m): its converter's output (the spur split, meas/spur_split.py, reads their edges)
        spice.do("let ringd = v(xtop.opm) - v(xtop.onm)",
                 "let div1d = v(xtop.d1pm) - v(xtop.d1nm)",
                 "let div2d = v(xtop.d2pm) - v(xtop.d2nm)",
                 f"let pwr = -i(vh) * {corner.vddh:g} - i(vl) * {corner.vdd:g}",
                 "linearize v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr div1d div2d v(xtop.ck4m)",
                 "wrdata loop.txt v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr div1d div2d v(xtop.ck4m)")
        return meas.read_wrdata(spice.folder / "loop.txt"), printed, start

    data, printed, start = klu_session(folder, deck, session, priority="critical")
    if not data["time"][-1] >= t_stop * (1 - 1e-6):
        raise BenchError(f"the whole run ended at {data['time'][-1]:g} s, before {t_stop:g} s")
    return data, cml_meas.read_hbt_peaks(printed, hbts), start


# The code table's fine codes that the parameter file's format asks of every band (model/src/params.cpp:
# "band B lacks fine code 0 or 127"; meas/loopfit.py check_code_table).
TABLE_ENDS = (0, FINES - 1)


def table_ends(corner, folder):
    """The code table of step 3's parameter file as far as the model reads it: {(band, fine): Hz}
    of the free-running ring in its loop loads at fine 0 and 127 of every band (TABLE_ENDS), one
    ngspice session a band (benchlib.ring_frequencies: fine 0 at full length, which sizes 127's
    window; on KLU, all of it again on the sparse solver where an operating point fails there), in
    the pool's "long" class beside the chain.

    What it is for: rows model_agreement and model_freq read the C++ model's `step` and
    `freqstep` scenarios at the preset codes (block_side's file). Both hold the main ring and the
    replica at those codes through the controller's manual mode (model/src/scenarios.cpp
    hold_and_settle), so the only frequency of the table that their responses read is the preset
    code's, f = f_table(band, fine), which block_side adds as the preset search measured it; the
    codes that the rings pass in the few reference periods between the reset's release and the
    manual mode are read while injection is still off, and 400 injected periods (the scenario's
    settling, checked to 1e-4 UI a period) lie between them and the step. The file's format asks
    for fine 0 and 127 of every band (model/src/params.cpp, meas/loopfit.py check_code_table): these
    16 codes, against the 32 of the model bench's table (model.code_table, 0 42 85 127 of every
    band)."""
    return model.code_table(corner, folder, fines=TABLE_ENDS)


def block_side(corner, code, inj_delay, table_job, kap, code_hz):
    """Step 3's parameter file (code table, the curve and kappa at the loop's code, injection
    delay; the coefficients 0, not measured here), which rows model_agreement (the model's step
    scenario) and model_freq (its freqstep scenario) read. Returns {"path", "kappa", "kappa_run"}.
    The table holds fine 0 and 127 of every band (table_ends) and, beside them, the preset code at
    the frequency that the preset search measured there (code_hz), the one frequency of the table
    that both scenarios read: a straight line between table codes ran 0.14 to 0.20 % above the
    ring at the loops' codes, which moved the model's lock point and its step response (make
    loops, tt, 2026-12-20; docs/failures/loop-temperature-rows.md)."""
    table = dict(table_job.result())
    # (a preset code at a table end: the preset search's frequency there, the one the scenarios read)
    table[tuple(code)] = code_hz
    params = {"corner": corner.name, "source": model.source_word(corner.views), "f_ref_hz": F_REF, "t0_c": corner.temp,
              "vdd0_v": corner.vdd, "vddh0_v": corner.vddh, "tc1_per_k": 0.0, "tc2_per_k2": 0.0,
              "kvdd_per_v": 0.0, "kvddh_per_v": 0.0, "kappa": kap["kappa"], "inj_delay_s": inj_delay,
              "inj_delay_per_v": 0.0, "inj_delay_per_k": 0.0, "realign": kap["curve"]["points"]}
    band, fine = code
    head = [f"EMILC loop-model parameters at corner {corner.name}, {corner.views}; written by benches/loop.py "
            "for the model's step and freqstep scenarios at the loop's preset codes",
            model.run_banner(corner, "loop"),
            f"code table (fine {TABLE_ENDS[0]} and {TABLE_ENDS[1]} of every band, the format's least, with band {band} "
            f"fine {fine} at the preset search's {code_hz / 1e9:.6f} GHz, the one code that the step and freqstep "
            "scenarios read: both hold the rings at it) "
            f"and the phase-transfer curve and kappa (model.kappa_run at band "
            f"{band} fine {fine}, the loop's preset) from ngspice runs of the transistors at this corner; inj_delay_s from the loop's delay run",
            "tc1_per_k, tc2_per_k2, kvdd_per_v, kvddh_per_v, inj_delay_per_v, inj_delay_per_k: NOT MEASURED by this "
            "bench, written as 0 (the step and freqstep scenarios hold t0_c, vdd0_v and vddh0_v, where they drop out); "
            "bench model measures them"]
    text = loopfit.format_params(params, table, head)
    loopfit.read_params(text, 1 << BAND_BITS, FINES - 1)
    path = corner.dir / "model_params.txt"
    path.write_text(text)
    return {"path": path, "kappa": kap["kappa"], "kappa_run": kap}


def spur_split_lines(data, refs, corner, spur):
    """The reference spur by mechanism (meas/spur_split.py, imported here, when the whole run is
    done): prints its `* ` lines and returns its figures [(name, dBc)]. Where the split can't be
    made, it says so and returns no figure (no row judges these figures; ref_spur_dbc is printed
    either way)."""
    try:
        import spur_split
        split = spur_split.loop_split(data, refs[-(JUDGED + 1):], N, corner.vdd, F_REF)
    except Exception as error:  # noqa: BLE001  (the split is a diagnosis; its failure is printed, never a figure)
        print(f"* spur split NOT MEASURED at {corner.name}: {type(error).__name__}: {error}")
        return []
    for line in spur_split.report_lines(split, f"{corner.name} ({corner.views}, ngspice, the last {JUDGED} "
                                               "periods of the whole run)", spur):
        print(f"* {line}")
    (corner.dir / "spur_split.txt").write_text("\n".join(spur_split.report_lines(split, corner.name, spur)) + "\n")
    return spur_split.figures(split)


def raise_failed(*jobs):
    """Raises a side job's error as soon as it is known, rather than after the whole run."""
    for job in jobs:
        if job is not None and job.done() and job.exception() is not None:
            raise job.exception()


def preset_codes(corner):
    """Step 1's codes: the preset search (search_codes), or EMILC_LOOP_CODES held, whose free-running
    frequency is then measured at the corner as the search measures (FreeRing over a window that
    serves FINE_LOW of the target). Returns (band, fine, Hz) and prints how they were found."""
    if SETTINGS["codes"] is None:
        band, fine, freq, bands, fines, count, ended = search_codes(corner)
        print(f"* preset codes at {corner.name}: band {band}, fine {fine}, free-running {freq / 1e9:.4f} GHz "
              f"({100 * (freq / TARGET - 1):+.2f} % from {TARGET / 1e9:g} GHz); {count} transients; band search at fine "
              f"{FINE_MID} (GHz): " + " ".join(f"{b}:{f / 1e9:.4f}" for b, f in sorted(bands.items()))
              + f"; fine search (GHz): " + " ".join(f"{c}:{f / 1e9:.4f}" for c, f in sorted(fines.items()))
              + ("" if ended else f"; the interpolation stopped at its limit of {MAX_FINE}"))
        return band, fine, freq
    band, fine = SETTINGS["codes"]

    def free(spice):
        ring = FreeRing(corner, spice)
        return ring.measure(band, fine, ring_window(FINE_LOW * TARGET))
    deck = corner.deck("EMILC free-running ring at the held preset codes", RING_CIRCUIT + code_sources(band, fine))
    freq = klu_session(corner.dir / "search", deck, free, priority="critical")
    print(f"* preset codes at {corner.name}: band {band}, fine {fine} held (EMILC_LOOP_CODES, no preset search), "
          f"free-running {freq / 1e9:.4f} GHz ({100 * (freq / TARGET - 1):+.2f} % from {TARGET / 1e9:g} GHz) at "
          f"{corner.temp:g} C")
    return band, fine, freq


def freq_steps_wanted(settings):
    """Step 4 runs in the sign-off's mode alone (N = 16, the corner's temperature, the bench's own
    preset search, LOCK_PERIODS), where row model_freq reads it; `make loops` (benches/loops.py)
    reads no model_freq_error_pct."""
    return (settings["n"] == 16 and settings["temp_c"] is None and settings["codes"] is None
            and settings["lock_periods"] is None)


def freq_comparison(corner, blocks_result, code, f0, kap, runs):
    """Step 4's figure, model_freq_error_pct (row model_freq), from the two frequency steps' runs
    (model.freq_steps, {pct: model.freqstep_run's result}) and the C++ model's freqstep scenario on
    step 3's parameter file at the preset codes, with the creep still to come after each run's
    step edge from this bench's own curve run (kap["map"], realign.map_fit: model.compare_freq).
    Prints each step's `* ` lines (the transistors' E_K as read, the lock's own drift before the
    step, a Python stand-in of the model on the curve for the record, then the C++ model's). Returns
    the figure, or None where the comparison fails (said so; the row then has no value) or where
    the steps did not run (runs None: another mode than the sign-off's, said so)."""
    if runs is None:
        print(f"* model_freq_error_pct NOT RUN at {corner.name}: the frequency steps run in the sign-off's mode "
              "alone (N = 16, the corner's temperature, the bench's own preset search); row model_freq reads them "
              "there")
        return None
    curve = kap["curve"]
    for pct, run in sorted(runs.items()):
        standin = realign.freqstep_standin(curve["points"], f0, F_REF, N, pct, run["errors"].size - 1)
        cmp = realign.freq_error_pct(run["errors"], standin)
        print(f"* frequency step {pct:+g} % at band {code[0]} fine {code[1]} ({corner.views}): E_K "
              + " ".join(f"{x:+.4f}" for x in run["errors"])
              + f" UI as read (the lock's own drift before the step {run['drift']:+.5f} UI a period, not taken out)"
              "; a Python stand-in of the model on the curve (meas/realign.py freqstep_standin, not the C++ model) "
              + " ".join(f"{x:+.4f}" for x in standin) + f": {cmp['pct']:.1f} % of the settled shift "
              f"{cmp['shift_ui']:+.4f} UI")
    try:
        figure, lines = model.compare_freq(corner.dir / "model", blocks_result["path"], code, runs, kap["map"])
    except (BenchError, meas.MeasureError) as error:
        print(f"* model_freq_error_pct NOT MEASURED at {corner.name}: {error}")
        return None
    for line in lines:
        print(f"* {line}")
    return figure


def main():
    if SETTINGS_ERROR is not None:
        raise SETTINGS_ERROR
    corner = Corner()
    blocks = corner.dir / "blocks"
    if SETTINGS["temp_c"] is not None:
        corner = corner_copy(corner, corner.dir / "temperature", temp=SETTINGS["temp_c"])
    print(f"* mode: N = {N} (the ring at {TARGET / 1e9:g} GHz, tap t0 at {TARGET / 4e6:g} MHz), "
          f"{corner.temp:g} C" + (" (EMILC_LOOP_TEMP_C, the corner's header copied with that .temp)"
                                  if SETTINGS["temp_c"] is not None else " (the corner's)")
          + (f", codes held at band {SETTINGS['codes'][0]} fine {SETTINGS['codes'][1]} (EMILC_LOOP_CODES)"
             if SETTINGS["codes"] is not None else ", codes from the preset search")
          + (f", {LOCK_PERIODS} injected periods before the step (EMILC_LOOP_LOCK_PERIODS)"
             if SETTINGS["lock_periods"] is not None else ""))
    freq_wanted = freq_steps_wanted(SETTINGS)
    with BenchPool(4) as side:
        build_job = side.submit(model.build_model, corner.dir / "model")
        table_job = side.submit(table_ends, corner, blocks / "table")
        freq_job = None
        # the chain (search and delay, the curve run at the loop's codes, whole run) is the
        # sign-off's critical path: registered as such while it runs, and no longer once the whole
        # run is done, so that the pool then gives every slot to the other runs
        with critical_chain():
            delay_job = side.submit(injection_delay, corner)
            band, fine, freq = preset_codes(corner)
            raise_failed(build_job, table_job)
            # step 4 beside the curve run and the whole run, off the chain (the "long" class)
            if freq_wanted:
                freq_job = side.submit(model.freq_steps, corner, blocks / "freq", (band, fine))
            kap = model.kappa_run(corner, blocks / "kappa", (band, fine), f0=freq, priority="critical")
            raise_failed(build_job, table_job, freq_job)
            inj_delay = delay_job.result()
            data, peaks, (delay, free, settled_guess) = whole_loop(corner, band, fine, kap["lock_phase_ui"])
        raise_failed(build_job, table_job, freq_job)
        build_job.result()
        blocks_result = block_side(corner, (band, fine), inj_delay, table_job, kap, freq)
        freq_runs = freq_job.result() if freq_job is not None else None
    print(f"* start: injection delay {inj_delay * 1e12:.1f} ps ({corner.views}, {DELAY_EDGES} edges at "
          f"{DELAY_STEP * 1e12:g} ps); at the pause the free-running ring's phase at the first injected edge "
          f"{free:+.3f} UI, settled phase {settled_guess:+.3f} UI (the curve run's lock phase); reference delayed {delay * 1e12:.1f} ps "
          f"for a start error of {TARGET_START_UI} UI")
    refs, ring = edges(data, corner)
    if refs.size != PERIODS + 1:
        raise meas.MeasureError(f"{refs.size} injected reference edges in the whole run, {PERIODS + 1} expected")
    fig = meas.lock_figures(refs, ring, N, last=JUDGED)
    # the step response: phases on the nominal ring period, errors against the phase settled
    # before the step, the model from the step's edge on with the kappa at the loop's code
    # A whole loop that has not settled before the step (or after it) gives no comparison: the
    # lock, power, spur and safe-area figures are still printed, model_error_pct is not, and the
    # row model_agreement, with no value, fails. A failure of the block side or of the model
    # itself fails the bench.
    phases = loopfit.cycle_phases(refs, ring, T_RING)
    comparison, missing = None, ""
    errors = predicted = np.array([])
    try:
        errors, settled_pre = loopfit.step_errors(phases, LOCK_PERIODS, pre=4, settle_ui=model.SETTLED_UI,
                                                  late=JUDGED)
    except meas.MeasureError as error:
        missing = f"the whole loop's step response: {error}"
    if not missing:
        # the model's own step response at the preset codes, in this bench's sign (ring edge less
        # reference edge: a delayed reference gives a negative error), from the step's edge on
        predicted = -model.model_step(corner.dir / "model", blocks_result["path"], (band, fine), model.STEP_UI,
                                      errors.size - 1)
        comparison = loopfit.model_error_pct(errors, predicted, model.STEP_UI, first=0)
    t = data["time"]
    window = t >= refs[-(JUDGED + 1)]
    power_mw = float(np.mean(data["pwr"][window])) * 1e3
    tap_f = meas.frequency(t[window], data["v(t0)"][window], corner.vdd / 2, cycles=20)
    spur = meas.spur_dbc(t, data["v(t0)"], tap_f, F_REF, after=refs[-(JUDGED + 1)])
    with open(corner.dir / "loop.csv", "w") as out:
        out.write("period,t_ns,ring_cycles,phase_error_ui,step_error_ui,model_step_error_ui,ring_ghz\n")
        for i in range(len(refs) - 1):
            inside = ring[(ring >= refs[i]) & (ring < refs[i + 1])]
            f_ring = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else float("nan")
            k = i - LOCK_PERIODS
            step_cols = f"{errors[k]:.5f},{predicted[k]:.5f}" if 0 <= k < min(errors.size, predicted.size) else ","
            out.write(f"{i},{refs[i] * 1e9:.4f},{fig['counts'][i]},{fig['phase_error_ui'][i]:.5f},{step_cols},"
                      f"{f_ring / 1e9:.5f}\n")
    print(f"* whole loop at {corner.name} ({corner.views}, ngspice): start error {fig['start_error_ui']:.3f} UI "
          f"({fig['phase_error_ui'][0]:+.3f}, aimed at {TARGET_START_UI}), cycles in the last {JUDGED} periods "
          f"{sorted(set(fig['counts'][-JUDGED:].tolist()))}, largest phase step there {fig['max_step_ui']:.4f} UI, "
          f"settled phase {fig['settled_phase_ui']:+.3f} UI (predicted {settled_guess:+.3f}); tap t0 at "
          f"{tap_f / 1e6:.2f} MHz")
    kappa = blocks_result["kappa"]
    curve = kap["curve"]
    print(f"* static phase at {corner.name} ({corner.views}, ngspice), N = {N}, {corner.temp:g} C, band {band} fine "
          f"{fine}: the whole loop settled at {fig['settled_phase_ui']:+.4f} UI against the reference (the last "
          f"judged period); the curve run at these codes locked at {kap['lock_phase_ui']:+.4f} UI, its free-running "
          f"drift {curve['drift_ui']:+.4f} UI a period, its lock point {curve['lock_ui']:+.4f} UI from the "
          f"zero-drift lock")
    print(f"* phases at the injected edges (UI, {corner.views}): " + " ".join(f"{x:+.3f}" for x in phases))
    if comparison is not None:
        print(f"* phase step of -{model.STEP_UI} UI at injected edge {LOCK_PERIODS} (transistors): errors from the "
              "step on (UI) " + " ".join(f"{e:+.4f}" for e in errors[:8]) + "; model (kappa "
              f"{kappa:.4f} from the block run at band {band} fine {fine}, C++ loop model) "
              + " ".join(f"{e:+.4f}" for e in predicted[:8]) + f"; worst at cycle {comparison['worst_cycle']}")
    else:
        print(f"* model_error_pct NOT MEASURED at {corner.name}: {missing}; the row model_agreement has no value")
    print(f"* block side at {corner.name} ({corner.views}): kappa {kappa:.4f} at the loop's preset code, injection delay "
          f"{inj_delay * 1e12:.1f} ps; parameter file {blocks_result['path']}")
    freq_figure = freq_comparison(corner, blocks_result, (band, fine), freq, kap, freq_runs)
    worst_vce, worst_ic = cml_meas.peak_worst(peaks)
    print(f"* safe area over the whole run at {corner.name} ({corner.views}, every HBT of emilc_top, {len(peaks)} "
          f"devices): largest VCE {worst_vce['vce_max']:.4f} V at {worst_vce['name']}, largest |Ic| per emitter "
          f"{worst_ic['ic_per_nx_max'] * 1e3:.4f} mA at {worst_ic['name']} (Nx {worst_ic['nx']})")
    for row in sorted(peaks, key=lambda r: -r["vce_max"]):
        if row["vce_max"] > cml_meas.LIMITS["hbt_vce_max"] or row["ic_per_nx_max"] > cml_meas.LIMITS["hbt_ic_per_nx"]:
            print(f"* out of rating: {row['name']} VCE {row['vce_max']:.4f} V, |Ic|/Nx "
                  f"{row['ic_per_nx_max'] * 1e3:.4f} mA")
    split_figures = spur_split_lines(data, refs, corner, spur)
    print(f"locked = {fig['locked']}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    for name, value in split_figures:
        print(f"{name} = {value:.2f}")
    if comparison is not None:
        print(f"model_error_pct = {comparison['model_error_pct']:.2f}")
    if freq_figure is not None:
        print(f"model_freq_error_pct = {freq_figure:.2f}")
    print(f"vce_max_v = {worst_vce['vce_max']:.4f}")
    print(f"ic_max_ma_per_nx = {worst_ic['ic_per_nx_max'] * 1e3:.4f}")


if __name__ == "__main__":
    bench_main("loop", main)
