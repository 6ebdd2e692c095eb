"""Bench lockrange: the injection lock range at N = 16 (3.2 GHz output).

The circuit is the main path's front as the top level holds it (analog/emilc_top.sp): the pulse
generator (en from a bench source, the reference through 50 ohm with 50 ps edges, reft into the
ref/2 TSPC divider with its 10 fF of wire), its 6 fF of wire on pp and pn, the injector and the
ring, biased by the bandgap; the ring's outputs carry the top level's 7 fF of wire and the first
CML divider, whose outputs carry 8 fF (the 5 fF of wire to the second divider and that divider's
input). The other bias outputs go into diode-connected loads. Every run starts the ring the same
way: a 0.5 mA, 100 ps current kick out of one side of stage 1 at time 0.

1. Preset codes, as the logic finds them, on this circuit with injection off (en = 0): binary band
   search at fine code 64, then the fine search to the code nearest 3.2 GHz (lockrange and match
   share the searches of meas/lockmatch.py), one ngspice run in pipe mode, 2.2 ns transients.
2. A free-running run (en = 0) at the presets, as long as a lock run, with the reference running
   at 1/16 of the search's frequency: f_free is the ring's mean frequency over the window that the
   lock runs judge (the ring's bias settles slowly: at slow the free-running frequency rose by
   about 0.3 % over the first 85 ns in development, so it is taken where the lock is judged).
3. Lock runs (en = 1 from time 0): the reference at f_free / 16 for BEFORE periods, RAMP periods
   stepping towards the test frequency f_free (1 +- x / 100) / 16, then HOLD periods at it; the
   ring stays locked when each of the last JUDGED periods holds exactly 16 ring cycles and its
   phase against the reference moves by at most 0.01 UI from one of them to the next
   (lockmatch.judge_lock, the loop's lock criterion). The reference only moves in small steps from
   a locked start: the range is the range over which the ring stays locked.
   Search: first the free-running frequency itself (detuning 0); if the ring does not stay locked
   there, both ranges are 0 and nothing more is run. Else a bisection of 0..HIGH % on each side
   with a count limit of STEPS runs a side, the two sides side by side; resolution HIGH / 2**STEPS
   = 0.1 %. A side's range is the last detuning that stayed locked (so the figure errs low by less
   than the resolution). A ring that locks weakly (a small kappa) needs more reference periods to
   settle than the 2 + RAMP + BEFORE that a run gives it before its judged periods, and is judged
   not locked: such a ring's range is below the specification's anyway (the range is about
   kappa / (2 pi N) for a sinusoidal phase response).

Prints range_pct = the smaller one-sided range, in % of the free-running output frequency, and
as comments both one-sided ranges with their first unlocked detunings, the presets, f_free, and
from the locked runs the pulse width on pp, the charge injected per reference edge (collector
current of the injector's cascode q1c), and kappa estimated from the settled phases of the two
locked runs nearest the free-running frequency (kappa e = 16 x detuning). The figure is from the
schematic (ngspice on the kit's models, estimated wire loads) until the ring and injector are
drawn and extracted. The specification asks for it at the slow corner.

CPU at slow: 1 search run of about 10 short transients and up to 12 runs of 60 ns, about 20 minutes
of ngspice (the bench prints it; 17.8 minutes with 11 runs, `signoff sim signoff/emilc.toml
lockrange --corner slow`, 2026-12-19).
"""

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, FINES, Corner, NgspiceSession, bench_main, code_sources,
                      meas, run_many, run_ngspice)
import lockmatch as lm  # noqa: E402 (meas/ is on the path once benchlib is imported)

N, TARGET = 16, 3.2e9
STEP = 5e-12                        # 62 steps a ring cycle at 3.2 GHz
SEARCH_STOP, SEARCH_SETTLE = 2.2e-9, 0.7e-9
MAX_FINE_STEPS = 8                  # count limit of the fine search (transients)
FIRST = 1e-9                        # first reference edge
BEFORE, RAMP, HOLD, JUDGED = 3, 2, 6, 4
HIGH, STEPS = 3.2, 5                # bisection of 0..3.2 % in 5 runs a side: 0.1 % resolution
SETTLE_UI = 0.01
Q1C = "@q.xinj.xq1c.qnpn13g2[ic]"

CIRCUIT = """
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
ven en 0 {en}
xpg vdd 0 ref en pp pn reft pulsegen
cwpp pp 0 6f
cwpn pn 0 6f
xinj vddh 0 ib2 pp pn xp xn injector
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
cwop op 0 7f
cwon on 0 7f
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cwd1p d1p 0 8f
cwd1n d1n 0 8f
* reft clocks the ref/2 divider of the logic clock, as in the top level
xtref vdd 0 reft clk clkb tspc_div2
cwclk clk 0 10f
* the other bias outputs into diode-connected loads
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
"""


def circuit(en):
    return CIRCUIT.format(en=en)


def pwl_source(points):
    words = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = ["vref refs 0 pwl("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\nrref refs ref 50\n"


# ---- 1. preset codes --------------------------------------------------------------------------

def search_codes(corner):
    """Binary band search at fine 64, then the fine search, with injection off, in one session."""
    body = circuit("0") + code_sources(0, FINE_MID) + "\nvref refs 0 0\nrref refs ref 50\n"
    deck = corner.deck("EMILC lockrange: preset search, injection off", body)
    count = [0]

    def measure(spice, band, fine):
        alters = [f"alter vc{bit} dc = {corner.vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
        alters += [f"alter vf{bit} dc = {corner.vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
        name = f"ring_{count[0]:03d}.txt"
        count[0] += 1
        spice.do(*alters, f"tran {STEP:g} {SEARCH_STOP:g}", "let ringd = v(op) - v(on)", "linearize ringd",
                 f"wrdata {name} ringd", "destroy all")
        data = meas.read_wrdata(spice.folder / name)
        return meas.frequency(data["time"], data["ringd"], 0.0, after=SEARCH_SETTLE, cycles=2)

    with NgspiceSession(corner.dir / "search", deck) as spice:
        bands = {}
        while (band := lm.band_next(bands, TARGET, BAND_BITS)) is not None:
            bands[band] = measure(spice, band, FINE_MID)
        band = lm.band_result(bands, TARGET, BAND_BITS)
        fines = {FINE_MID: bands[band]} if band in bands else {}
        ended = False
        for _ in range(MAX_FINE_STEPS):
            fine = lm.fine_next(fines, TARGET, 0, FINES - 1)
            if fine is None:
                ended = True
                break
            fines[fine] = measure(spice, band, fine)
        fine = lm.fine_best(fines, TARGET)
    return band, fine, fines[fine], bands, ended, count[0]


# ---- 2. and 3. free-running and lock runs ------------------------------------------------------

def periods_for(f_centre, x):
    """Reference periods of a run around the output frequency f_centre at detuning x (% of it; 0:
    the free run), with one more period at the end so that the last judged period is closed by an
    edge."""
    centre = N / f_centre
    test = N / (f_centre * (1 + x / 100))
    return lm.stepped_periods(centre, test, BEFORE, RAMP, HOLD + 1)


def run(corner, band, fine, f_centre, x, name, en):
    """One run at the presets, injected (en) or free-running; returns its figures."""
    periods = periods_for(f_centre, x)
    points = lm.clock_pwl(FIRST, periods, corner.vdd)
    last_edge = FIRST + sum(periods[:-1])
    stop = last_edge + 0.2e-9
    saves = "v(ref) ringd v(pp)" + (f" {Q1C}" if en else "")
    body = (circuit("{vdd}" if en else "0") + code_sources(band, fine) + "\n" + pwl_source(points)
            + f""".control
set wr_singlescale
set wr_vecnames
save v(ref) v(op) v(on) v(pp) {Q1C if en else ''}
tran {STEP:g} {stop:.6e}
let ringd = v(op) - v(on)
linearize {saves}
wrdata run.txt {saves}
.endc
""")
    folder = corner.dir / name
    title = f"EMILC lockrange: {'injected' if en else 'free-running'}, detuning {x:+.4f} %"
    run_ngspice(folder, corner.deck(title, body))
    data = meas.read_wrdata(folder / "run.txt")
    t = data["time"]
    refs = meas.crossings(t, data["v(ref)"], corner.vdd / 2)
    ring = meas.crossings(t, data["ringd"], 0.0)
    if refs.size != len(periods):
        raise meas.MeasureError(f"{folder}: {refs.size} reference edges where the source has {len(periods)}")
    window = refs[-JUDGED - 1]
    if not en:
        inside = t <= refs[-1]
        return {"f_free": meas.frequency(t[inside], data["ringd"][inside], 0.0, after=window, cycles=3 * N)}
    fig = lm.judge_lock(refs, ring, N, JUDGED, SETTLE_UI)
    judged = refs[-JUDGED - 1:]
    fig["width"] = lm.mean_pulse_width(t, data["v(pp)"], corner.vdd / 2, after=window)
    fig["charge"] = lm.charge_per_period(t, data[Q1C], judged)
    return fig


def main():
    corner = Corner()
    band, fine, f_search, bands, ended, count = search_codes(corner)
    print(f"* lockrange at {corner.name} (schematic, ngspice): band search at fine {FINE_MID}, injection off: "
          + ", ".join(f"band {b} {bands[b] / 1e9:.4f} GHz" for b in sorted(bands))
          + f"; presets band {band}, fine {fine}, {f_search / 1e9:.5f} GHz in a 2.2 ns transient"
          + ("" if ended else f" (the fine search stopped at its limit of {MAX_FINE_STEPS})")
          + f"; {count} transients")
    free = run(corner, band, fine, f_search, 0.0, "free", en=False)
    f_free = free["f_free"]
    print(f"* free-running at the presets over the judged window: {f_free / 1e9:.5f} GHz "
          f"({100 * (f_free / TARGET - 1):+.2f} % from 3.2 GHz); reference at f_free / {N} = {f_free / N / 1e6:.4f} MHz")
    figures = {}

    def one(item):
        side, x = item
        signed = x if side == "up" else -x
        return run(corner, band, fine, f_free, signed, f"{side}_{x:.4f}", en=True)

    def show(side, x, fig):
        sign = "" if x == 0 else ("+" if side == "up" else "-")
        print(f"* {sign}{x:.2f} %: {'locked' if fig['locked'] else 'not locked'}; cycles in the judged periods "
              f"{fig['counts']}, largest phase step {fig['max_step_ui']:.4f} UI, last phase {fig['phase_ui'][-1]:+.3f} UI")

    # the free-running frequency itself first: if the ring does not stay locked there, both
    # one-sided ranges are 0 and the bisection is not run
    figures[("centre", 0.0)] = centre = one(("up", 0.0))
    show("centre", 0.0, centre)
    if centre["locked"]:
        results = {"up": {}, "down": {}}
        while True:
            todo = [(side, x) for side in ("up", "down")
                    if (x := lm.bisect_next(results[side], HIGH, STEPS)) is not None]
            if not todo:
                break
            for (side, x), fig in zip(todo, run_many(todo, one)):
                results[side][x] = fig["locked"]
                figures[(side, x)] = fig
                show(side, x, fig)
        fig = lm.range_figures(results["up"], results["down"], HIGH, STEPS)
        print(f"* one-sided ranges: above the free-running frequency {fig['up_pct']:.2f} % (not locked at "
              f"{fig['up_unlocked_pct']:.2f} %), below {fig['down_pct']:.2f} % (not locked at "
              f"{fig['down_unlocked_pct']:.2f} %); bisection of 0..{HIGH:g} % in {STEPS} runs a side, resolution "
              f"{fig['resolution_pct']:.2f} %")
    else:
        fig = {"range_pct": 0.0}
        print("* the ring did not stay locked at its own free-running frequency: both one-sided ranges are 0 "
              "and no bisection was run")
    widths = [value["width"] for value in figures.values()]
    charges = [value["charge"] for value in figures.values()]
    print(f"* injected runs: pulse width on pp {min(widths) * 1e12:.1f} to {max(widths) * 1e12:.1f} ps, charge "
          f"injected per reference edge {min(charges) * 1e15:.1f} to {max(charges) * 1e15:.1f} fC")
    locked = [key for key, value in figures.items() if value["locked"]]
    up = [x for side, x in locked if side == "up"]
    down = [x for side, x in locked if side == "down"]
    if up and down:
        a, b = ("up", min(up)), ("down", min(down))
        kappa = lm.kappa_estimate(a[1], figures[a]["phase_ui"][-1], -b[1], figures[b]["phase_ui"][-1], N)
        print(f"* kappa from the settled phases at +{a[1]:.2f} % and -{b[1]:.2f} %: {kappa:.2f}")
    print(f"range_pct = {fig['range_pct']:.3f}")


if __name__ == "__main__":
    bench_main("lockrange", main)
