"""Bench loop: the model bench's block measurements and model, then the whole transistor loop at
N = 16 (3.2 GHz) locking from preset codes with a phase error, a reference phase step, and the
comparison of the model's per-cycle response to that step with the transistors'.

1. The block measurements and the model of bench model (benches/model.py: code table,
   coefficients, kappa from its own block run, injection delay; parameter file; the C++ loop
   model), in a thread beside the chain below; nothing is shared with bench model's own run.
2. Preset codes, as the logic's search finds them: the band nearest 3.2 GHz at the middle fine
   code (by bisection), then a binary search of the fine code, on the free-running ring in its
   loop loads.
3. The whole loop (analog/emilc_top.sp: both rings, both divider paths, the spine with its
   loaded taps, the TSPC chains, the bandgap), the reference a bench source (a PWL of every edge,
   50 ps edges) through 50 ohm, codes held at the presets. One reference edge with injection on
   starts the rings at T_KICK; they then run free until injection is enabled at T_EN. A first
   run of PROBE_PERIODS injected periods gives the free-running phase at the first injected edge
   and the settled phase; the second, whole run delays its reference so that the first injected
   edge meets a phase error of about -0.4 UI (the ring early), runs LOCK_PERIODS injected
   periods, then delays every later reference edge by model.STEP_UI ring UI (the phase step),
   and runs STEP_PERIODS more periods before the JUDGED periods on which the lock is judged.

Prints locked (meas.lock_figures on the last JUDGED periods), power_mw (both supplies, those
periods), ref_spur_dbc (at tap t0, 200 MHz from its carrier) and model_error_pct: the largest
difference, per reference cycle from the step's edge on, between the C++ loop model's response
(its `step` scenario at the preset codes, on the parameter file of step 1: kappa from the block
run, not fitted to this run) and the whole loop's, as % of the step. The whole loop's errors are
taken against its settled phase, a straight line through the 4 periods before the step and the
judged window (where the response has died out), so that a slow drift of the loop's own phase
is not read as the response. Writes loop.csv: per reference period the ring cycles counted,
the phase error against the settled phase, from the step on the step's error and the model's,
and the ring's mean frequency.
"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benchlib import (BANDS, FINE_MID, FINES, ROOT, BenchError, Corner, FreeRing, bench_main, clock_pwl, code_sources,
                      critical_chain, meas, ring_session, ring_window, run_ngspice)

import cml_meas  # noqa: E402  (meas/ is on the path through benchlib)
import loopfit  # noqa: E402
import model  # noqa: E402

N, F_REF, TARGET = model.N, model.F_REF, model.TARGET
T_REF, T_RING = model.T_REF, model.T_RING
T_KICK = 0.5e-9             # one reference edge with injection on: starts the rings the same way in every run
T_FIRST = 5.5e-9            # the periodic reference from here on, delayed by the run's delay
T_EN = T_FIRST + 2.5e-9     # injection enabled between two reference edges
LOCK_PERIODS = 8            # injected periods from the start error to the phase step
STEP_PERIODS = 6            # periods from the step to the judged window
JUDGED = 20                 # the lock row's last 20 periods
PERIODS = LOCK_PERIODS + STEP_PERIODS + JUDGED
PROBE_PERIODS = 9           # in the first, shorter run, which finds the phases
STEP = 5e-12                # 62 steps a ring cycle at 3.2 GHz
# The start error: the ring 0.4 UI early (leading) at the first injected edge. The realignment is
# not symmetric: a lagging ring of 0.25 UI or more is pulled in by as little as 0.02 UI a period
# at tt, a leading one by about half its error a period (docs/failures/loop-start-side.md).
TARGET_START_UI = -0.4


# The fine search's transients serve FINE_LOW of the band's fine-64 frequency or faster: a band's
# fine-0 frequency lies 13 to 17 % under its fine-64 one at every corner (analog/ring.sp).
FINE_LOW = 0.8


def search_codes(corner):
    """The preset codes as the logic's search finds them, on benchlib's RING_CIRCUIT in one ngspice
    session (marked critical; benchlib.FreeRing, each code one transient): the band nearest TARGET
    at the middle fine code, found by bisection (the bands rise with the band code: the lowest band
    at or above TARGET and the one under it decide), full-length transients; then a binary search
    of the fine code towards TARGET in that band, every code read over one window that serves
    FINE_LOW of the band's fine-64 frequency (benchlib.ring_window)."""
    with ring_session(corner, corner.dir / "search", "EMILC free-running ring: the preset search",
                      priority="critical") as spice:
        ring = FreeRing(corner, spice)
        bands = {}

        def at_mid(band):
            if (band, FINE_MID) not in bands:
                bands[(band, FINE_MID)] = ring.measure(band, FINE_MID)
            return bands[(band, FINE_MID)]

        low, high = 0, BANDS - 1
        while low < high:
            middle = (low + high) // 2
            if at_mid(middle) < TARGET:
                low = middle + 1
            else:
                high = middle
        at_mid(low)
        if low > 0:
            at_mid(low - 1)
        (band, _), _ = meas.nearest_code(bands, TARGET)
        window = ring_window(FINE_LOW * bands[(band, FINE_MID)])
        tried = {}
        low, high = 0, FINES - 1
        while low <= high:
            fine = (low + high) // 2
            tried[(band, fine)] = ring.measure(band, fine, window)
            if tried[(band, fine)] < TARGET:
                low = fine + 1
            else:
                high = fine - 1
    (band, fine), freq = meas.nearest_code(tried, TARGET)
    return band, fine, freq, bands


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
SAVED = "v(ref) v(xtop.opm) v(xtop.onm) v(t0) v(t7) v(ckm) v(ckr) v(clk) i(vh) i(vl)"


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


def whole_loop(corner, band, fine, delay, periods, name, step_at=None):
    """The whole loop's run: returns (the data of loop.txt, the safe-area rows of every HBT of the
    top level over the whole run: cml_meas.read_hbt_peaks)."""
    codes = code_sources(band, fine, "cm", "fm") + "\n" + code_sources(band, fine, "cr", "fr")
    t_stop = T_EN + (periods + 1.5) * T_REF
    ref = clock_pwl("vref", "refs", "0", reference_edges(delay, t_stop, step_at), f"{corner.vdd:g}", T_REF, model.EDGE)
    body = f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
* the reference: a bench source of every edge, through 50 ohm
{ref}
rref refs ref 50
{enable()}{codes}
xtop vddh vdd 0 ref inj_en cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 cr0 cr1 cr2 fr0 fr1 fr2 fr3 fr4 fr5 fr6
+ t0 t1 t2 t3 t4 t5 t6 t7 ckm ckr clk vbg emilc_top
* the logic's clock and counter inputs: about 5 fF each
cckm ckm 0 5f
cckr ckr 0 5f
cclk clk 0 5f
* The converters' outputs start low: at the balanced operating point they sit at their trip point,
* where the spine's and the TSPC chains' inverters all have high gain and the operating point does
* not converge. Held low for the operating point only, then released. The rings and dividers leave
* their balanced operating points by themselves (each ring carries its injector on one side only).
.ic v(xtop.ck4m)=0 v(xtop.ck4r)=0
.options klu
"""
    hbts = top_hbts(corner, body)
    saves = SAVED.split() + [v for v in cml_meas.hbt_peak_saves(hbts) if v not in SAVED.split()]
    peaks = "\n".join(cml_meas.hbt_peak_commands(hbts))
    body += f"""{save_lines(saves)}
.control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {t_stop:.6e}
rusage totcputime
{peaks}
let ringd = v(xtop.opm) - v(xtop.onm)
let pwr = -i(vh) * {corner.vddh:g} - i(vl) * {corner.vdd:g}
linearize v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr
wrdata loop.txt v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr
.endc
"""
    folder = corner.dir / name
    log = run_ngspice(folder, corner.deck("EMILC loop: the whole transistor loop at N = 16", body), priority="critical")
    return meas.read_wrdata(folder / "loop.txt"), cml_meas.read_hbt_peaks(log, hbts)


def model_side(corner):
    """Step 1: bench model's block measurements, its parameter file and the model's figures (the
    model built beside the block runs, as bench model builds it)."""
    with ThreadPoolExecutor(1) as side:
        build = side.submit(model.build_model, corner.dir / "model")
        result = model.block_measurements(corner, corner.dir / "blocks")
        build.result()
    path = corner.dir / "model_params.txt"
    model.write_params(path, corner, result, model.run_banner(corner, "loop"))
    result["figures"] = model.run_model(corner.dir / "model", path)
    result["path"] = path
    return result


def fail_early(job):
    """Raises the block side's simulation error as soon as it is known, rather than after the whole
    run. A measurement that fails there (meas.MeasureError) only leaves model_error_pct out: the
    lock, power and spur figures of the whole loop do not depend on it (see main)."""
    if job.done() and isinstance(job.exception(), BenchError):
        raise job.exception()


def main():
    corner = Corner()
    with ThreadPoolExecutor(1) as side:
        blocks_job = side.submit(model_side, corner)
        # the chain (search, probe, whole run) is the sign-off's critical path: registered as such
        # while it runs, and no longer once the whole run is done, so that the pool then gives
        # every slot to the other runs (the block side's among them)
        with critical_chain():
            band, fine, freq, bands = search_codes(corner)
            print(f"* preset codes at {corner.name}: band {band}, fine {fine}, free-running {freq / 1e9:.4f} GHz "
                  f"({100 * (freq / TARGET - 1):+.2f} % from 3.2 GHz); band search at fine {FINE_MID} (GHz): "
                  + " ".join(f"{b}:{f / 1e9:.3f}" for (b, _), f in sorted(bands.items())))
            fail_early(blocks_job)
            # A first, shorter run gives the free-running ring's phase at the first injected edge and
            # the phase it settles at; the rings start the same way in both runs, so delaying the
            # reference by d moves the phase at the first injected edge by -d/T_RING and leaves the
            # settled phase.
            probe, _ = whole_loop(corner, band, fine, 0.0, PROBE_PERIODS, "probe")
            refs, ring = edges(probe, corner)
            fig = meas.lock_figures(refs, ring, N, last=4, settle_ui=1.0, start_ui=0.0)
            settled = fig["settled_phase_ui"]
            free = float(meas.wrap(fig["phase_error_ui"][0] + settled))
            shift = float(meas.wrap(free - settled - TARGET_START_UI)) % 1.0
            delay = shift * T_RING
            print(f"* probe run: free-running phase {free:+.3f} UI, settled {settled:+.3f} UI; reference delayed "
                  f"{delay * 1e12:.1f} ps for a start error of {TARGET_START_UI} UI")
            fail_early(blocks_job)
            data, peaks = whole_loop(corner, band, fine, delay, PERIODS, "whole", step_at=LOCK_PERIODS)
        missing = ""
        try:
            blocks = blocks_job.result()
        except meas.MeasureError as error:
            blocks, missing = None, f"the block measurements for the model failed: {error}"
    refs, ring = edges(data, corner)
    if refs.size != PERIODS + 1:
        raise meas.MeasureError(f"{refs.size} injected reference edges in the whole run, {PERIODS + 1} expected")
    fig = meas.lock_figures(refs, ring, N, last=JUDGED)
    # the step response: phases on the nominal ring period, errors against the phase settled
    # before the step, the model from the step's edge on with the block run's kappa
    comparison = None
    errors = predicted = np.array([])
    if blocks is not None:
        try:
            phases = loopfit.cycle_phases(refs, ring, T_RING)
            errors, settled_pre = loopfit.step_errors(phases, LOCK_PERIODS, pre=4, settle_ui=model.SETTLED_UI,
                                                      late=JUDGED)
            # the model's own step response at the preset codes, in this bench's sign (ring edge
            # less reference edge: a delayed reference gives a negative error), from the step's edge on
            predicted = -model.model_step(corner.dir / "model", blocks["path"], (band, fine), model.STEP_UI,
                                          errors.size - 1)
            comparison = loopfit.model_error_pct(errors, predicted, model.STEP_UI, first=0)
        except meas.MeasureError as error:
            missing = f"the step response could not be compared with the model: {error}"
            errors = predicted = np.array([])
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
    print(f"* whole loop at {corner.name} (schematic, ngspice): start error {fig['start_error_ui']:.3f} UI, "
          f"cycles in the last {JUDGED} periods {sorted(set(fig['counts'][-JUDGED:].tolist()))}, largest phase "
          f"step there {fig['max_step_ui']:.4f} UI, settled phase {fig['settled_phase_ui']:+.3f} UI; tap t0 at "
          f"{tap_f / 1e6:.2f} MHz")
    if comparison is not None:
        kappa = blocks["params"]["kappa"]
        print(f"* phase step of -{model.STEP_UI} UI at injected edge {LOCK_PERIODS} (schematic): errors from the step "
              "on (UI) " + " ".join(f"{e:+.4f}" for e in errors[:8]) + "; model (kappa "
              f"{kappa:.4f} from the block run, C++ loop model) " + " ".join(f"{e:+.4f}" for e in predicted[:8])
              + f"; worst at cycle {comparison['worst_cycle']}")
        p = blocks["params"]
        print(f"* block measurements at {corner.name} (schematic): kappa {kappa:.4f}, injection delay "
              f"{p['inj_delay_s'] * 1e12:.1f} ps; parameter file {blocks['path']}")
        print("* the loop model on those parameters (model, not transistors): "
              + ", ".join(f"{k} {v:g}" for k, v in blocks["figures"].items()))
    else:
        print(f"* model_error_pct NOT MEASURED at {corner.name}: {missing}; the row model_agreement has no value here")
    worst_vce, worst_ic = cml_meas.peak_worst(peaks)
    print(f"* safe area over the whole run at {corner.name} (schematic, every HBT of emilc_top, {len(peaks)} "
          f"devices): largest VCE {worst_vce['vce_max']:.4f} V at {worst_vce['name']}, largest |Ic| per emitter "
          f"{worst_ic['ic_per_nx_max'] * 1e3:.4f} mA at {worst_ic['name']} (Nx {worst_ic['nx']})")
    for row in sorted(peaks, key=lambda r: -r["vce_max"]):
        if row["vce_max"] > cml_meas.LIMITS["hbt_vce_max"] or row["ic_per_nx_max"] > cml_meas.LIMITS["hbt_ic_per_nx"]:
            print(f"* out of rating: {row['name']} VCE {row['vce_max']:.4f} V, |Ic|/Nx {row['ic_per_nx_max'] * 1e3:.4f} mA")
    print(f"locked = {fig['locked']}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    if comparison is not None:
        print(f"model_error_pct = {comparison['model_error_pct']:.2f}")
    print(f"vce_max_v = {worst_vce['vce_max']:.4f}")
    print(f"ic_max_ma_per_nx = {worst_ic['ic_per_nx_max'] * 1e3:.4f}")


if __name__ == "__main__":
    bench_main("loop", main)
