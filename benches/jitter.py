"""Bench jitter: an ESTIMATE of the integrated rms jitter at a spine tap, 10 kHz to 100 MHz, at
N = 16 (3.2 GHz ring, 800 MHz tap), from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so no transient
here shows random jitter by itself. The estimate is assembled from these simulations (all
schematic, the corner's models, one ngspice thread a run, no KLU):

 codes    the ring in its loop loads (bandgap, idle injector, first divider): band search at the
          middle fine code, then a secant search of the fine code towards 3.2 GHz.
 sens     the same ring at those codes, free-running: its frequency at the bandgap's bias, with
          IB_EXTRA more into its ib pin, and with vddh 1 % low (frequency sensitivities); its
          operating point (the balanced state, every stage at its crossing).
 kicks    one free-running transient with KICKS small differential charge kicks into the ring's
          stage-1 nodes xp/xn, one every SPACING cycles and sweeping the cycle: the impulse
          sensitivity function (ISF) against the kick's phase (noise.kick_isf; shifts read on
          the ring's output op/on, phases on xp/xn).
 noise    .noise of the ring with stage 1's inputs (the ports op/on) held at AC by bench
          capacitors, at PUSHES operating points along its cycle near the crossing (a DC current
          pushed into stage 1's outputs moves them): the differential noise current at the
          stage's output, referred to a current source across xp/xn (white level near the ring's
          frequency, flicker coefficient, noise.white_flicker); then the noise voltage of the
          ring's ib node (the bandgap's and the ring's own bias mirror's noise, common to all four
          stages). Points further along the cycle did not converge
          (docs/failures/jitter-bias-points.md).
 kappa    pulse generator, injector and ring with the bandgap, a 200 MHz reference through 50 ohm
          with 50 ps edges, injection on; after LOCK_PERIODS periods the reference steps by
          STEP_UI ring UI; kappa from the ring's per-period phase response, allowing for a slow
          drift of the locked phase (noise.fit_realignment).
 path     the output path of the spine bench (both dividers, converter, spine with its taps, the
          TSPC chain, the bandgap; the ring's output-stage stand-in at 3.2 GHz): .noise at its
          operating point gives the noise current at the dividers' outputs (where the dividers
          sit balanced, as at a crossing); one transient then carries seeded white noise
          currents of that size (ngspice trrandom, the header's seed) into those outputs: the
          jitter of tap t0 from them (noise.edge_jitter); then a 1 % vdd step and a 1 % vddh
          step: the tap delay's supply sensitivities.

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
(within the assumed reference floor). Prints rms_ps and each part as comments; writes jitter.csv
(phase noise by source at the tap) for benches/plot_noise.py.
"""

import math
import threading

import numpy as np

from benchlib import (BANDS, FINE_MID, FINES, RING_CIRCUIT, Corner, bench_main, code_sources, meas,
                      ring_frequencies, run_many, run_ngspice)

import noise  # noqa: E402  (meas/ is on the path through benchlib)

N, F_REF, TARGET = 16, 200e6, 3.2e9
F_LO, F_HI = 10e3, 100e6
STEP = 5e-12

# assumptions (stated in the output)
REF_FLOOR_DBC = -150.0        # reference phase noise floor at 200 MHz, dBc/Hz, flat
SUPPLY_NV = 100.0             # white noise on vdd and on vddh, nV/sqrt(Hz), 10 kHz..100 MHz (1 mV rms each)

# ring sensitivities and the ISF
SENS_STOP, SENS_SETTLE = 6e-9, 1.5e-9
IB_EXTRA = 1e-6               # extra current into the ring's ib pin
VDDH_STEP = 0.01              # vddh and vdd steps, as a share of the corner's value
KICKS, SPACING = 32, 6        # kicks, ring cycles between kicks (SPACING + 1/KICKS: they sweep the cycle)
KICK_START = 3.5e-9           # first kick, after the ring's start-up
KICK_I, KICK_W = 0.25e-3, 1e-12  # kick current and the flat part of its pulse (1 ps ramps): 0.5 fC
SETTLE_CYCLES = 2             # ring edges after each kick left out of the fit

# stage noise: DC currents pushed into stage 1's outputs to move it along its cycle (see stage_noise)
PUSHES = [0.0, 40e-6, 80e-6, 160e-6]

# kappa
LOCK_PERIODS, STEP_UI, AFTER_PERIODS = 6, 0.05, 7
T_FIRST = 0.5e-9

# output path
PATH_SETTLE, PATH_NOISE, PATH_STEP_WINDOW = 7.5e-9, 22.5e-9, 3.2e-9   # the supply steps come PATH_STEP_WINDOW apart
NOISE_DT = 5e-12              # sample interval of the injected noise currents


def secant_codes(corner):
    """The band nearest 3.2 GHz at the middle fine code, then the fine code by a secant search;
    returns (band, fine, frequency)."""
    folder = corner.dir / "codes"
    bands = ring_frequencies(corner, folder / "bands", [(b, FINE_MID) for b in range(BANDS)])
    (band, _), _ = meas.nearest_code(bands, TARGET)
    tried = {(band, FINE_MID): bands[(band, FINE_MID)]}
    other = FINE_MID + FINES // 4 if tried[(band, FINE_MID)] < TARGET else FINE_MID - FINES // 4
    tried.update(ring_frequencies(corner, folder / f"fine{other:03d}", [(band, other)]))
    for _ in range(3):
        ((_, c1), f1), ((_, c2), f2) = sorted(tried.items(), key=lambda kv: abs(kv[1] - TARGET))[:2]
        if abs(f1 / TARGET - 1) < 0.0015 or f1 == f2:
            break
        guess = int(round(c1 + (TARGET - f1) * (c2 - c1) / (f2 - f1)))
        guess = min(max(guess, 0), FINES - 1)
        if (band, guess) in tried:
            break
        tried.update(ring_frequencies(corner, folder / f"fine{guess:03d}", [(band, guess)]))
    (band, fine), freq = meas.nearest_code(tried, TARGET)
    return band, fine, freq


# ---- the free-running ring: sensitivities, kicks, noise ----------------------------------------

def ring_body(band, fine, extra=""):
    return RING_CIRCUIT + code_sources(band, fine) + "\niext 0 ib0 dc 0\n" + extra


def sensitivities(corner, band, fine):
    """Frequencies at the bias, with IB_EXTRA more into ib, and with vddh low; ib node voltages."""
    runs = [("nominal", ""), ("ib", f"alter iext dc = {IB_EXTRA:g}"),
            ("vddh", f"alter iext dc = 0\nalter vh dc = {corner.vddh * (1 - VDDH_STEP):g}")]
    control = []
    for name, alter in runs:
        control.append(f"{alter}\ntran {STEP:g} {SENS_STOP:g}\nlet ringd = v(op) - v(on)\n"
                       f"let cm = (v(op) + v(on)) / 2\nwrdata sens_{name}.txt ringd cm v(ib0) v(xp) v(xn) v(op) v(on)\n"
                       "destroy all")
    body = ring_body(band, fine) + ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(control) + "\n.endc\n"
    folder = corner.dir / "sens"
    run_ngspice(folder, corner.deck("EMILC jitter: free-running ring sensitivities", body))
    out = {}
    for name, _ in runs:
        data = meas.read_wrdata(folder / f"sens_{name}.txt")
        t = data["time"]
        late = t >= SENS_SETTLE
        out[name] = {"f": meas.frequency(t, data["ringd"], 0.0, after=SENS_SETTLE, cycles=8),
                     "vib": float(np.mean(data["v(ib0)"][late])), "cm": float(np.mean(data["cm"][late])),
                     "swing": float(np.max(data["ringd"][late])),
                     "state": {node: float(data[f"v({node})"][0]) for node in ("xp", "xn", "op", "on")}}
    return out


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
    t_stop = times[-1] + (SPACING + 2) * period
    body = (ring_body(band, fine, kick_source(times)) + ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {STEP:g} {t_stop:.6e}\nlet kd = v(xp) - v(xn)\nlet stage = v(on) - v(op)\n"
            "wrdata kicks.txt kd stage\n.endc\n")
    folder = corner.dir / "kicks"
    run_ngspice(folder, corner.deck("EMILC jitter: charge kicks into the free-running ring", body))
    data = meas.read_wrdata(folder / "kicks.txt")
    t = data["time"]
    # the shifts from the ring's output (stage 4, not kicked), the phase from the kicked node
    edges = meas.crossings(t, -data["stage"], 0.0, "rise")
    edges = edges[edges > KICK_START - 7 * period]
    charge = KICK_I * (KICK_W + 1e-12)
    isf = noise.kick_isf(edges, times, charge, settle_cycles=SETTLE_CYCLES,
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
    log = run_ngspice(folder, corner.deck("EMILC jitter: stage noise along the cycle near its crossing", body))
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

KAPPA_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xpg vdd 0 ref vdd pp pn reft pulsegen
cwpp pp 0 6f
cwpn pn 0 6f
creft reft 0 5f
xinj vddh 0 ib2 pp pn xp xn injector
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
cwop op 0 7f
cwon on 0 7f
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 8f
cw1n d1n 0 8f
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
"""


def reference_pwl(edges, vdd_edge=50e-12):
    """The reference pin through 50 ohm: rising edges at the given times, high for half a period."""
    points = ["0 0"]
    for t in edges:
        points.append(f"{t:.6e} 0 {t + vdd_edge:.6e} {{vdd}} {t + T_REF_HALF:.6e} {{vdd}} {t + T_REF_HALF + vdd_edge:.6e} 0")
    return "vrefs refs 0 pwl(" + " ".join(points) + ")\nrref refs ref 50\n"


T_REF_HALF = 0.5 / F_REF - 50e-12


def kappa(corner, band, fine, f_ring):
    step = STEP_UI / f_ring
    total = LOCK_PERIODS + AFTER_PERIODS + 1
    edges = T_FIRST + np.arange(total) / F_REF + np.where(np.arange(total) >= LOCK_PERIODS, step, 0.0)
    t_stop = edges[-1] + 0.6 / F_REF
    body = (KAPPA_CIRCUIT + code_sources(band, fine) + "\n" + reference_pwl(edges)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {STEP:g} {t_stop:.6e}\nlet ringd = v(op) - v(on)\nwrdata kappa.txt v(ref) ringd\n.endc\n")
    folder = corner.dir / "kappa"
    run_ngspice(folder, corner.deck("EMILC jitter: injection realignment after a reference phase step", body))
    data = meas.read_wrdata(folder / "kappa.txt")
    t = data["time"]
    refs = meas.crossings(t, data["v(ref)"], corner.vdd / 2)
    ring = meas.crossings(t, data["ringd"], 0.0)
    if refs.size != total:
        raise meas.MeasureError(f"{refs.size} reference edges seen, {total} driven")
    # the ring's phase just before each reference edge acts (edges 1 .. last), against a period
    # that ends 1/F_REF after it
    grid = np.concatenate([refs, [refs[-1] + 1 / F_REF]])
    counts, phases = meas.ring_phase(grid, ring, N)
    return noise.fit_realignment(phases[LOCK_PERIODS:]) + (phases,)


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
    body = (sp.DRIVER + static + sp.PATH + ".control\nset wr_singlescale\nset wr_vecnames\n"
            "noise v(d1p,d1n) iin1 dec 10 1e3 2e10\nsetplot noise1\nwrdata d1.txt inoise_spectrum\n"
            "noise v(d2p,d2n) iin2 dec 10 1e3 2e10\nsetplot noise3\nwrdata d2.txt inoise_spectrum\n.endc\n")
    folder = corner.dir / "pathnoise"
    run_ngspice(folder, corner.deck("EMILC jitter: noise at the dividers' outputs", body))
    out = {}
    for name, f_node in (("d1", TARGET / 2), ("d2", TARGET / 4)):
        data = meas.read_wrdata(folder / f"{name}.txt")
        out[name] = noise.white_flicker(data["frequency"], data["inoise_spectrum"] ** 2, f_node)[0]
    return out


def noise_sources(pairs, t_start, t_end):
    """White noise currents, one for each (name, plus, minus, psd) in pairs, of one-sided PSD psd
    (A^2/Hz), into `plus` and out of `minus`, from t_start to t_end: ngspice's trrandom
    (Gaussian values held for NOISE_DT each, one-sided PSD 2 sigma^2 dt at low frequency, drawn
    from the header's fixed seed), smoothed by a 2 ps RC (a corner near 80 GHz, so that no step
    of the held values meets an edge of the drive: the steps stopped the transient), gated by a
    10 ps ramp on and off. All bench elements."""
    lines = [f"vgate ngate 0 pwl(0 0 {t_start:.6e} 0 {t_start + 10e-12:.6e} 1 {t_end:.6e} 1 {t_end + 10e-12:.6e} 0)"]
    for name, plus, minus, psd in pairs:
        sigma = math.sqrt(psd / (2 * NOISE_DT))
        lines += [f"v{name} {name}r 0 dc 0 trrandom(2 {NOISE_DT:g} {t_start:.6e} {sigma:.6e} 0)",
                  f"r{name} {name}r {name}f 1k", f"c{name} {name}f 0 2f",
                  f"b{name} {minus} {plus} i = v({name}f) * v(ngate)"]
    return "\n".join(lines) + "\n"


def path_transient(corner, psd):
    sp = path_circuit()
    t_noise_end = PATH_SETTLE + PATH_NOISE
    t_vdd = t_noise_end + PATH_STEP_WINDOW
    t_vddh = t_vdd + 2 * PATH_STEP_WINDOW
    t_stop = t_vddh + PATH_STEP_WINDOW + 0.5e-9
    supplies = (f"vl vdd 0 pwl(0 {{vdd}} {t_vdd:.6e} {{vdd}} {t_vdd + 100e-12:.6e} {{vdd*{1 - VDDH_STEP}}})\n"
                f"vh vddh 0 pwl(0 {{vddh}} {t_vddh:.6e} {{vddh}} {t_vddh + 100e-12:.6e} {{vddh*{1 - VDDH_STEP}}})\n")
    path = sp.PATH.replace("vh vddh 0 {vddh}\nvl vdd 0 {vdd}\n", supplies)
    if path == sp.PATH:
        raise meas.MeasureError("the spine bench's path has no plain supply sources to step")
    sources = noise_sources([("nz1", "d1p", "d1n", psd["d1"]), ("nz2", "d2p", "d2n", psd["d2"])],
                            PATH_SETTLE - 2e-9, t_noise_end)
    body = (sp.DRIVER + sp.drive(corner, TARGET, t_stop) + path + sources + sp.start_lines(corner, sp.converter_gates(corner))
            + sp.guide_lines(corner)
            + ".control\nset wr_singlescale\nset wr_vecnames\nsave v(t0)\n"
            f"tran 1p {t_stop:.6e} 0 {STEP:g}\nlinearize v(t0)\nwrdata path.txt v(t0)\n.endc\n")
    folder = corner.dir / "path"
    run_ngspice(folder, corner.deck("EMILC jitter: output path with injected divider noise and supply steps", body))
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
    sigma, alternation, used = noise.edge_jitter(edges, t_tap, PATH_SETTLE, t_noise_end)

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
          "transfer (schematic, ngspice); devices are silent in transient")
    # two chains side by side (at most two ngspice runs at once): the ring's codes, sensitivities,
    # kicks and noise; the output path's noise and transient, then kappa at the ring's codes
    box, codes_found = {}, threading.Event()

    def ring_chain():
        try:
            box["codes"] = secant_codes(corner)
        finally:
            codes_found.set()
        band, fine, freq = box["codes"]
        box["sens"] = sensitivities(corner, band, fine)
        box["isf"] = kicks(corner, band, fine, 1 / freq)
        box["noise"] = stage_noise(corner, band, fine, box["sens"]["nominal"]["f"])

    def path_chain():
        psd = path_noise(corner)
        box["path"] = dict(psd, **path_transient(corner, psd))
        codes_found.wait()
        if "codes" in box:
            box["kappa"] = kappa(corner, *box["codes"])

    run_many([ring_chain, path_chain], lambda job: job())
    estimate(corner, box)


def estimate(corner, box):
    """Combines the simulations' results (box) into the phase-noise parts, prints them and rms_ps,
    and writes jitter.csv."""
    band, fine, freq = box["codes"]
    print(f"* codes: band {band}, fine {fine}, free-running {freq / 1e9:.4f} GHz (6 ns runs)")
    sens, isf, path_parts = box["sens"], box["isf"], box["path"]
    k, k_drift, k_amplitude, k_rms, k_phases = box["kappa"]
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
    s_ref_in = 2 * 10 ** (REF_FLOOR_DBC / 10)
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
    print(f"* kappa {k:.4f} from a {STEP_UI} UI reference step after {LOCK_PERIODS} injected periods: fitted step "
          f"{k_amplitude:+.4f} UI, drift of the locked phase {k_drift * 1e3:+.2f} mUI a period (the ring's bias still "
          f"settling), rms residual {k_rms * 1e3:.3f} mUI; phase before each reference edge "
          + " ".join(f"{p:+.4f}" for p in k_phases))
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
