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
4. kappa: the pulse generator, injector and ring (bandgap bias, the ring's loop loads, the
   reference through 50 ohm with 50 ps edges) at that code lock to the reference (the first
   injected edge starts the ring), which is then delayed by STEP_UI ring UI; the per-cycle phase
   error after the step, against a settled phase drawn through the 4 periods before the step and
   the last KAPPA_LATE edges, is fitted to e0 (1 - kappa)^k (meas/loopfit.py);
5. the injection delay: reference (at the pulse generator's pin) to pp, both at half their
   swing, through the pulse generator alone, loaded by the injector's bases (injector biased by
   a 50 uA bench source, its collectors held at vddh - 0.2 V by bench sources), at 0, 27 and
   105 C and with vdd 1 % up; the reference's level stays at the corner's vdd (it comes from
   off-chip).
It writes model_params.txt in $SIGNOFF_DIR (the format of model/README.md), builds the C++ loop
model in its own run folder beside the block runs (model/model.mk; a failed build fails the
bench), runs its `ramp`
scenario (10 ms, 0 to 105 C, 1 % steps of both supplies, the harder direction reported) and its
`coldstart` scenario (at the corner's temperature and supplies), and prints the model's
ramp_lost_lock, ramp_peak_phase_ui and coldstart_us. The same functions serve bench loop.
"""

import datetime
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import (BANDS, FINE_MID, FINES, INJECTED_RING_CIRCUIT, ROOT, BenchError, Corner, bench_main,
                      clock_pwl, code_sources, corner_copy, meas, ring_frequencies, run_ngspice, slots)
import loopfit  # noqa: E402  (meas/ is on the path through benchlib)

N, F_REF, TARGET = 16, 200e6, 3.2e9
T_REF = 1 / F_REF
T_RING = T_REF / N
FINE_TOP = FINES - 1
TABLE_FINES = (0, FINES // 3, (2 * FINES) // 3, FINE_TOP)   # 0 42 85 127 with 7 bits
TEMPS = (0.0, 27.0, 105.0)
SUPPLY_STEP = 0.01          # relative supply step of the coefficients
STEP_UI = 0.1               # the reference phase step: every edge from the step on is this many
                            # ring UI late, so the ring's phase error against it jumps by -STEP_UI
                            # (0.2 UI left the linear range of the realignment at fast)
EDGE = 50e-12               # the reference's 0-100 % edges
KAPPA_FIRST = 1e-9          # the block run's first reference edge (the injection starts the ring)
KAPPA_PRE, KAPPA_POST = 16, 12  # reference edges before the step (the ring starts on the first), and from the step on
KAPPA_LATE = 6              # the last edges, where the response has died out: the settled phase's drift
SETTLED_UI = 0.02           # locked before the step: at most this phase move a period there
KAPPA_STEP = 5e-12          # 62 steps a ring cycle at 3.2 GHz, as the whole loop
DELAY_EDGES, DELAY_STEP = 4, 2e-12
# The codes near 3.2 GHz and the coefficient runs at the code nearest it run at NEAR_LOW of that
# frequency or faster (0 C at slow is 5 % under 105 C, the largest drift of the band plan; see
# analog/ring.sp), so their transients are shortened to serve that (benchlib.FreeRing).
NEAR_LOW = 0.8
# Every run of the block measurements is in the pool's "long" class (benchlib.ngspice_slot): they
# follow one another (code table, code near 3.2 GHz, kappa run) and the bench ends on the kappa run.
BLOCK_PRIORITY = "long"


def pool():
    return ThreadPoolExecutor(max(slots(), 2))


# ---- 1. code table ---------------------------------------------------------------------------

def code_table(corner, folder):
    """{(band, fine): Hz} at TABLE_FINES of every band, one ngspice run a band."""
    with pool() as ex:
        parts = list(ex.map(lambda b: ring_frequencies(corner, Path(folder) / f"band{b}",
                                                       [(b, f) for f in TABLE_FINES], priority=BLOCK_PRIORITY),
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
                                             low_hz=NEAR_LOW * TARGET, priority=BLOCK_PRIORITY))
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
    return ring_frequencies(other, folder, [code], low_hz=low_hz, priority=BLOCK_PRIORITY)[code]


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


# ---- 4. kappa --------------------------------------------------------------------------------

def step_edges(first, before, after, shift):
    """Rising reference edges: `before` periods from `first`, then `after` edges each `shift`
    seconds late (the phase step; the first of them is the step's edge)."""
    return [first + k * T_REF for k in range(before)] + [first + k * T_REF + shift
                                                        for k in range(before, before + after)]


def kappa_run(corner, folder, code, step_ui=STEP_UI):
    """The block run of item 4; returns kappa, the fit, the errors and the settled phase."""
    band, fine = code
    rises = step_edges(KAPPA_FIRST, KAPPA_PRE, KAPPA_POST, step_ui * T_RING)
    t_stop = rises[-1] + 0.2e-9
    body = (INJECTED_RING_CIRCUIT + code_sources(band, fine) + "\n"
            + clock_pwl("vref", "refs", "0", rises, f"{corner.vdd:g}", T_REF, EDGE) + "\nrref refs ref 50\n"
            + f""".options klu
.control
set wr_singlescale
set wr_vecnames
tran {KAPPA_STEP:g} {t_stop:.6e}
let ringd = v(op) - v(on)
linearize v(ref) ringd
wrdata kappa.txt v(ref) ringd
.endc
""")
    run_ngspice(folder, corner.deck("EMILC kappa: pulse generator, injector and ring, reference phase step", body),
                priority=BLOCK_PRIORITY)
    data = meas.read_wrdata(Path(folder) / "kappa.txt")
    refs = meas.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    ring = meas.crossings(data["time"], data["ringd"], 0.0)
    if refs.size != len(rises):
        raise meas.MeasureError(f"{refs.size} reference edges found, {len(rises)} sent")
    # the first edge starts the ring: phases from the second edge on
    phases = loopfit.cycle_phases(refs[1:], ring, T_RING)
    errors, settled = loopfit.step_errors(phases, KAPPA_PRE - 1, pre=4, settle_ui=SETTLED_UI, late=KAPPA_LATE)
    fit = loopfit.fit_kappa(errors)
    return {"kappa": fit["kappa"], "fit": fit, "errors": errors, "settled_ui": settled, "code": code}


# ---- 5. injection delay ----------------------------------------------------------------------

DELAY_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xpg vdd 0 ref vdd pp pn reft pulsegen
Cwpp pp 0 6f
Cwpn pn 0 6f
xtref vdd 0 reft clk clkb tspc_div2
Cwclk clk 0 10f
* the load: the injector's bases (its tail from a 50 uA bench source, its collectors on bench
* sources at the ring's common mode)
iib vddh ib 50u
xinj vddh 0 ib pp pn xp xn injector
vxp xp 0 {vddh - 0.2}
vxn xn 0 {vddh - 0.2}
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

def block_measurements(corner, folder):
    """Items 1 to 5; returns the model's parameters, the code table and what the comments need."""
    folder = Path(folder)
    with pool() as ex:
        delay_job = ex.submit(injection_delay, corner, folder / "delay")
        table = code_table(corner, folder / "table")
        code, f0 = refine_code(corner, folder / "table", table)
        kappa_job = ex.submit(kappa_run, corner, folder / "kappa", code)
        coeff = coefficients(corner, folder / "coeff", code, f0)
        kap = kappa_job.result()
        dly = delay_job.result()
    params = {"corner": corner.name, "source": "schematic", "f_ref_hz": F_REF, "t0_c": corner.temp,
              "vdd0_v": corner.vdd, "vddh0_v": corner.vddh, "tc1_per_k": coeff["tc"]["tc1"],
              "tc2_per_k2": coeff["tc"]["tc2"], "kvdd_per_v": coeff["kvdd"], "kvddh_per_v": coeff["kvddh"],
              "kappa": kap["kappa"], "inj_delay_s": dly["delay"], "inj_delay_per_v": dly["per_v"],
              "inj_delay_per_k": dly["per_k"]}
    loopfit.check_code_table(table, BANDS, FINE_TOP)
    return {"params": params, "table": table, "code": code, "f0": f0, "coeff": coeff, "kappa": kap, "delay": dly}


def describe(corner, result):
    """Comment lines: what each parameter came from."""
    c, k, d = result["coeff"], result["kappa"], result["delay"]
    band, fine = result["code"]
    return [
        f"coefficients at band {band} fine {fine} ({result['f0'] / 1e9:.5f} GHz at {corner.temp:g} C): "
        + ", ".join(f"{t:g} C {f / 1e9:.5f} GHz" for t, f in sorted(c["freqs_t"].items()))
        + f"; linear fit misses by {c['tc']['linear_miss_ppm']:.0f} ppm",
        f"vdd {corner.vdd:g} -> {corner.vdd * (1 + SUPPLY_STEP):.5g} V: {c['f_vdd'] / 1e9:.5f} GHz; "
        f"vddh {corner.vddh:g} -> {corner.vddh * (1 + SUPPLY_STEP):.5g} V: {c['f_vddh'] / 1e9:.5f} GHz",
        f"kappa from a {STEP_UI} UI reference phase step at band {band} fine {fine}: per-cycle errors (UI) "
        + " ".join(f"{e:+.4f}" for e in k["errors"]) + f"; fit rms residual {100 * k['fit']['rms_residual_of_step']:.2f} % of the step",
        "injection delay (reference to pp at half swing) by temperature: "
        + ", ".join(f"{t:g} C {v * 1e12:.1f} ps" for t, v in sorted(d["by_temp"].items())),
    ]


def write_params(path, corner, result, how):
    """Writes the parameter file; `how` says which run and command made it."""
    head = [f"EMILC loop-model parameters at corner {corner.name}, schematic; written by benches/model.py",
            how, "every figure below comes from ngspice runs of the schematic (transistors) at this corner"]
    text = loopfit.format_params(result["params"], result["table"], head + describe(corner, result))
    loopfit.read_params(text, BANDS, FINE_TOP)
    Path(path).write_text(text)
    return text


def run_banner(corner, bench):
    return (f"run: bench {bench} under signoff at corner {corner.name}, "
            f"{datetime.date.today().isoformat()}")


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


MODEL_FIGURES = ("ramp_lost_lock", "ramp_peak_phase_ui", "coldstart_us")


def run_model(folder, param_path):
    """The model's ramp (10 ms, 0 to 105 C, 1 % supply steps, both directions; the harder one
    reported) and its cold start at the file's t0, vdd0, vddh0. Returns {figure: value}."""
    binary = build_model(folder)
    ramp = meas.figures_from_log(model_scenario(binary, folder, param_path, "ramp"),
                                 ["ramp_lost_lock", "ramp_peak_phase_ui", "coldstart_us"])
    cold = meas.figures_from_log(model_scenario(binary, folder, param_path, "coldstart"), ["coldstart_us"])
    return {"ramp_lost_lock": ramp["ramp_lost_lock"], "ramp_peak_phase_ui": ramp["ramp_peak_phase_ui"],
            "coldstart_us": cold["coldstart_us"], "ramp_coldstart_us_at_0c": ramp["coldstart_us"]}


def model_step(folder, param_path, code, step_ui, periods):
    """The model's response to a reference phase step at the given codes: E_K for K = 0 ..
    periods, in the model's sign (a delayed reference gives E_0 = +step_ui)."""
    binary = build_model(folder)
    band, fine = code
    text = model_scenario(binary, folder, param_path, "step", "--band", band, "--fine", fine,
                          "--step-ui", f"{step_ui:g}", "--periods", periods)
    return loopfit.read_model_step(text, periods)


def main():
    corner = Corner()
    # the model's build (g++ and Verilator, outside the ngspice pool) goes on beside the block runs
    with ThreadPoolExecutor(1) as side:
        build = side.submit(build_model, corner.dir / "model")
        result = block_measurements(corner, corner.dir / "blocks")
        build.result()
    path = corner.dir / "model_params.txt"
    write_params(path, corner, result, run_banner(corner, "model"))
    for line in describe(corner, result):
        print(f"* {line}")
    p = result["params"]
    print(f"* parameters at {corner.name} (schematic): kappa {p['kappa']:.4f}, tc1 {p['tc1_per_k']:.4e}/K, "
          f"tc2 {p['tc2_per_k2']:.3e}/K2, kvdd {p['kvdd_per_v']:.4e}/V, kvddh {p['kvddh_per_v']:.4e}/V, "
          f"injection delay {p['inj_delay_s'] * 1e12:.1f} ps ({p['inj_delay_per_v'] * 1e12:.1f} ps/V, "
          f"{p['inj_delay_per_k'] * 1e12:.3f} ps/K); written to {path}")
    figures = run_model(corner.dir / "model", path)
    print(f"* the figures below come from the C++ loop model on these parameters (model, not transistors); "
          f"the ramp's own cold start at 0 C took {figures['ramp_coldstart_us_at_0c']:g} us")
    for name in MODEL_FIGURES:
        print(f"{name} = {figures[name]:g}")


def write_case(source, target, command):
    """`make model-cases`: copies a parameter file that the bench wrote into tests/cases/, with a
    first comment line giving the command, the date and the figures' source; the copy must read
    back as the model reads it."""
    text = Path(source).read_text()
    loopfit.read_params(text, BANDS, FINE_TOP)
    head = (f"# {Path(target).name}: written by {command} on {datetime.date.today().isoformat()}; "
            "every figure comes from the schematic (ngspice on transistors)\n")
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
