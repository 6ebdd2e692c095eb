"""Bench loop: the whole transistor loop at N = 16 (3.2 GHz), locking from preset codes with a
phase error.

1. Preset codes, as the logic's search finds them: the band nearest 3.2 GHz at fine code 16,
   then a binary search of the fine code, on the free-running ring in its loop loads.
2. The whole loop (analog/emilc_top.sp: both rings, both divider paths, the spine with its
   loaded taps, the TSPC chains, the bandgap), the reference through 50 ohm with 50 ps edges,
   codes held at the presets. One reference edge with injection on starts the rings at T_KICK;
   they then run free until injection is enabled at T_EN. A first run of PROBE_PERIODS injected
   periods gives the free-running phase at the first injected edge and the settled phase; the
   second, whole run delays its periodic reference so that the first injected edge meets a phase
   error of about 0.4 UI, and runs PERIODS injected periods (the last 20 are judged).

Prints locked (meas.lock_figures), power_mw (both supplies, the last 20 reference periods),
ref_spur_dbc (at tap t0, 200 MHz from its carrier), and writes loop.csv: per reference period,
the ring cycles counted, the ring's phase error against its settled phase and its mean frequency.
"""


import numpy as np

from benchlib import BANDS, FINE_MID, FINES, Corner, bench_main, code_sources, meas, ring_frequencies, run_ngspice

N, F_REF, TARGET = 16, 200e6, 3.2e9
T_REF = 1 / F_REF
T_RING = T_REF / N
T_KICK = 0.5e-9             # one reference edge with injection on: starts the rings the same way in every run
T_FIRST = 5.5e-9            # the periodic reference from here on, delayed by the run's delay
T_EN = T_FIRST + 2.5e-9     # injection enabled between two reference edges
PERIODS = 30                # injected reference periods in the whole run
PROBE_PERIODS = 10          # in the first, shorter run, which finds the phases
STEP = 5e-12                # 62 steps a ring cycle at 3.2 GHz
TARGET_START_UI = 0.4


def search_codes(corner):
    """Band search at the middle fine code, then a binary search of the fine code towards TARGET."""
    folder = corner.dir / "search"
    bands = ring_frequencies(corner, folder / "bands", [(b, FINE_MID) for b in range(BANDS)])
    (band, _), _ = meas.nearest_code(bands, TARGET)
    tried = {}
    low, high = 0, FINES - 1
    while low <= high:
        fine = (low + high) // 2
        tried.update(ring_frequencies(corner, folder / f"fine{fine:02d}", [(band, fine)]))
        if tried[(band, fine)] < TARGET:
            low = fine + 1
        else:
            high = fine - 1
    (band, fine), freq = meas.nearest_code(tried, TARGET)
    return band, fine, freq, bands


def reference(delay):
    """The reference pin, through 50 ohm: one kick edge at T_KICK, then 200 MHz from T_FIRST + delay."""
    return (f"vkick refk 0 pulse(0 {{vdd}} {T_KICK:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} 1)\n"
            f"vref refs refk pulse(0 {{vdd}} {T_FIRST + delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})\n"
            "rref refs ref 50\n")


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


def whole_loop(corner, band, fine, delay, periods, name):
    codes = code_sources(band, fine, "cm", "fm") + "\n" + code_sources(band, fine, "cr", "fr")
    t_stop = T_EN + (periods + 1.5) * T_REF
    body = f"""
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
{reference(delay)}{enable()}{codes}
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
.control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {t_stop:.6e}
let ringd = v(xtop.opm) - v(xtop.onm)
let pwr = -i(vh) * {corner.vddh:g} - i(vl) * {corner.vdd:g}
linearize v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr
wrdata loop.txt v(ref) ringd v(t0) v(t7) v(ckm) v(ckr) v(clk) pwr
.endc
"""
    folder = corner.dir / name
    run_ngspice(folder, corner.deck("EMILC loop: the whole transistor loop at N = 16", body), critical=True)
    return meas.read_wrdata(folder / "loop.txt")


def main():
    corner = Corner()
    band, fine, freq, bands = search_codes(corner)
    print(f"* preset codes at {corner.name}: band {band}, fine {fine}, free-running {freq / 1e9:.4f} GHz "
          f"({100 * (freq / TARGET - 1):+.2f} % from 3.2 GHz); band search at fine {FINE_MID}: "
          + " ".join(f"{bands[(b, FINE_MID)] / 1e9:.3f}" for b in range(BANDS)))
    # A first, shorter run gives the free-running ring's phase at the first injected edge and the
    # phase it settles at; the rings start the same way in both runs, so delaying the reference
    # by d moves the phase at the first injected edge by -d/T_RING and leaves the settled phase.
    probe = whole_loop(corner, band, fine, 0.0, PROBE_PERIODS, "probe")
    refs, ring = edges(probe, corner)
    fig = meas.lock_figures(refs, ring, N, last=4, settle_ui=1.0, start_ui=0.0)
    settled = fig["settled_phase_ui"]
    free = float(meas.wrap(fig["phase_error_ui"][0] + settled))
    shift = float(meas.wrap(free - settled - TARGET_START_UI)) % 1.0
    delay = shift * T_RING
    print(f"* probe run: free-running phase {free:+.3f} UI, settled {settled:+.3f} UI; reference delayed "
          f"{delay * 1e12:.1f} ps for a start error of {TARGET_START_UI} UI")
    data = whole_loop(corner, band, fine, delay, PERIODS, "whole")
    refs, ring = edges(data, corner)
    fig = meas.lock_figures(refs, ring, N)
    t = data["time"]
    window = t >= refs[-21]
    power_mw = float(np.mean(data["pwr"][window])) * 1e3
    tap_f = meas.frequency(t[window], data["v(t0)"][window], corner.vdd / 2, cycles=20)
    spur = meas.spur_dbc(t, data["v(t0)"], tap_f, F_REF, after=refs[-21])
    with open(corner.dir / "loop.csv", "w") as out:
        out.write("period,t_ns,ring_cycles,phase_error_ui,ring_ghz\n")
        for i in range(len(refs) - 1):
            inside = ring[(ring >= refs[i]) & (ring < refs[i + 1])]
            f_ring = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else float("nan")
            out.write(f"{i},{refs[i] * 1e9:.4f},{fig['counts'][i]},{fig['phase_error_ui'][i]:.5f},{f_ring / 1e9:.5f}\n")
    print(f"* whole loop at {corner.name} (schematic, ngspice): start error {fig['start_error_ui']:.3f} UI, "
          f"cycles in the last 20 periods {sorted(set(fig['counts'][-20:].tolist()))}, largest phase step "
          f"there {fig['max_step_ui']:.4f} UI, settled phase {fig['settled_phase_ui']:+.3f} UI; tap t0 at "
          f"{tap_f / 1e6:.2f} MHz")
    print(f"locked = {fig['locked']}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    bench_main("loop", main)
