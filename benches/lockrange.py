"""Bench lockrange: the injection lock range at N = 16 (3.2 GHz output).

The circuit is the main path's front as the top level holds it (analog/emilc_top.sp): the pulse
generator (en from a bench source, the reference through 50 ohm with 50 ps edges, reft into the
ref/2 TSPC divider with the top level's wire on clk), the top level's wire on pp and pn, the
injector and the ring, biased by the bandgap; the ring's outputs carry the top level's wire (its
Cwopm/Cwonm, read from analog/emilc_top.sp) and the first CML divider, whose outputs carry the
top level's wire to the second divider and about that divider's input (benchlib
first_divider_load). The other bias outputs go into diode-connected loads. Every run starts the
ring the same way: a 0.5 mA, 100 ps current kick out of one side of stage 1 at time 0.

1. Preset codes, as the logic finds them, on this circuit with injection off (en = 0): binary band
   search at fine code 64, then the fine search to the code nearest 3.2 GHz (lockrange and match
   share the searches of meas/lockmatch.py), one ngspice run in pipe mode, 2.2 ns transients.
2. A free-running run (en = 0) at the presets, FREE_PERIODS = 9 reference periods long, with the
   reference running at 1/16 of the search's frequency: f_free is the ring's mean frequency over
   its last 4 periods (25 to 45 ns). The ring's bias settles slowly after its start (at slow the
   free-running frequency rose by about 0.3 % over the first 85 ns, 0.05 % of it after 50 ns:
   docs/failures/lockrange-free-running-drift.md), so f_free is taken in the middle of the span
   that the lock runs judge (15 to 50 ns after the start); the drift over that span, about 0.1 %
   at slow, is of the order of the resolution.
3. The phase response (en = 1 from time 0): two runs, BEFORE = 2 reference periods at f_free / 16,
   then PRC_PERIODS = 12 at 1.6 % above and below it. Every period k gives the ring's phase phi_k
   against the reference (emilc_meas.ring_phase) and one sample of the realignment by one
   injection, g(phi_k) = phi_k+1 - phi_k + d, where d = f_free T - 16 is the free-running ring's
   drift in that period (lockmatch.response_samples). A lock at drift d sits where g = d on the
   part of g that falls with the phase, so the one-sided ranges end at the largest g (reference
   below f_free) and at the smallest (above): the prediction. Beyond a side's range the phase
   slips through every phase in the run; within it, it settles at g = d, and that side's
   prediction is at least 1.6 %.
4. Lock runs on a 0.1 % grid, one ngspice run each in pipe mode: BEFORE periods at f_free / 16,
   one period whose length puts the ring PERTURB_UI = 0.02 UI off the equilibrium phase that the
   measured response predicts for the test frequency (lockmatch.equilibrium_offset; the response is binned again
   with every lock run's samples, so later runs start from a better one), then up to MAX_HOLD = 7
   periods at the test frequency f_free (1 +- x / 100) / 16. The run pauses after each reference
   period and ends as soon as lockmatch.lock_step decides: not locked as soon as a period after
   the phase-setting one and GRACE = 2 more holds other than 16 ring cycles (the ring slipped; the
   two periods of grace let a ring that a poor phase prediction set off slip once and relock,
   which the judged periods then show); locked once at least
   MIN_HOLD = 4 periods are complete and in the last JUDGED = 4 each holds exactly 16 ring cycles
   and the ring's phase against the reference moves by at most 0.01 UI from one period to the
   next (the loop's lock criterion); not locked when 7 have passed without that. Starting at the
   equilibrium spares the runs the slow crossing of a flat part of g, which took more than 10
   periods in development runs started from the centre phase; starting 0.02 UI off it lets an
   unstable equilibrium show itself (where g falls more steeply than 2 UI per UI, the phase
   alternates about it with a growing swing: at +1.5 % a ring set within 0.002 UI of it looked
   settled for 4 periods, and one set 0.03 UI off alternated by 0.03 UI growing to 0.075 UI,
   development runs at slow, 2026-12-19), and a stable one settle; where g is flat (kappa below about
   0.1), the slow drift of the free-running frequency alone still moves a locked ring's phase by
   more than 0.01 UI a period (16 x 0.006 % a period / kappa at slow, 50 to 85 ns after the
   start), and such a weak lock is judged not locked, as the loop's criterion would judge it.
   Search, on each side, the two sides side by side (lockmatch.grid_next): first the grid point
   nearest the prediction, then outwards by 1, 2, 4 ... steps while locked; after an unlocked first
   point, one step in; then a bisection of the grid between the largest locked and the smallest
   unlocked point; until a locked point has an unlocked neighbour 0.1 % further out, or LIMIT = 6
   runs; the grid ends at 2.4 %. Where the run at 1.6 % held 16 cycles in each of its last 5
   periods without settling, the range ends below 1.6 % whatever the largest g says (a ring whose
   phase alternates from period to period, where g falls more steeply than 2 UI per UI, or creeps),
   and the search starts at 0.8 %. A run whose phase alternates in a two-period orbit that does not
   shrink (lockmatch.period_two) is ended as not locked after MIN_HOLD periods. Detuning 0 counts
   as locked. A side's range is the largest locked point below every unlocked one: resolution
   0.1 %, and the figure errs low by less than that.

Prints range_pct = the smaller one-sided range, in % of the free-running output frequency, beside
it each side apart, at every corner it runs, in the sense of the lock range that the phase-transfer
curve predicts (benches/model.py, benches/jitter.py): range_above_pct, the ring's free-running
frequency above 16 times the reference (the reference below f_free / 16, this bench's "down"
side), and range_below_pct (its "up" side); and as comments both one-sided
ranges with their first unlocked detunings, the presets, f_free, the
phase response's largest advance and retard and its slope at the centre (-kappa), the predicted
ranges, each lock run's decision, and from the injected runs the pulse width on pp and the charge
injected per reference edge (collector current of the injector's cascode q1c, over the last 4
periods of each run). The figure is from the schematic (ngspice on the kit's models, estimated
wire loads) until the ring and injector are drawn and extracted. The specification asks for it
at the slow corner.

CPU at slow: 1 search run of about 10 short transients, the free run (45 ns), the two phase-response
runs (70 ns each) and 2 to 12 lock runs of 35 to 50 ns, about 25 minutes of ngspice (the bench
prints it). Run `signoff sim signoff/emilc.toml lockrange --corner slow` of 2026-12-19 (schematic,
the ring, injector and pulse generator of the working tree that day: presets band 5, fine 86):
range_pct = 1.000, above the free-running frequency 1.0 % (not locked at 1.1 %), below 1.5 % (not
locked at 1.6 %), pulse 144.5 ps on pp, 100.5 fC a reference edge, 25.8 CPU-minutes.

Every run is on ngspice's KLU solver (benchlib.klu_session, run_ngspice_klu). The search and the
free run took 141 CPU-seconds on KLU against 183 on the sparse solver at tt, 166 against 220 at
slow; the phase-response run at +1.6 % at tt 210 against 256 (presets, f_free and the charge agree
within 2e-7, the 14 phases within 6e-5 UI; schematic, the bench's own functions on the corner's
header and cells, both solvers side by side, 2026-12-20); the search and the free run at fast
converged on KLU too. Where KLU finds no operating point, that run (a session: all of it, from its
start) runs again on the sparse solver, and the output says so. `signoff sim signoff/emilc.toml
lockrange --corner slow` on KLU (2026-12-20): all 12 runs on KLU (search, free run, both
phase-response runs, 8 lock runs), range_pct = 1.500 (1.5 % above, 1.6 % below, as in the CI
rehearsal), 24.8 CPU minutes.
"""

import numpy as np

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, Corner, bench_main, code_sources, first_divider_load,
                      klu_session, meas, run_many, run_ngspice_klu, top_wire_load)
import lockmatch as lm  # noqa: E402 (meas/ is on the path once benchlib is imported)

# The bench's runs follow one another (search, free-running run, phase response, lock runs): the
# pool's "long" class (benchlib.ngspice_slot), ahead of the independent sample runs.
PRIORITY = "long"

N, TARGET = 16, 3.2e9
STEP = 5e-12                        # 62 steps a ring cycle at 3.2 GHz
SEARCH_STOP, SEARCH_SETTLE = 2.2e-9, 0.7e-9
MAX_FINE_STEPS = 8                  # count limit of the fine search (transients)
FINE_SLOPE_HINT = 0.002 * TARGET    # Hz a fine code: a first guess (the block list allows at most 0.3 %)
FIRST = 1e-9                        # first reference edge
BEFORE = 2                          # periods at the free-running frequency at the start of every run
PRC_PCT, PRC_PERIODS = 1.6, 12      # the two phase-response runs: +-1.6 %, 12 periods
BIN = 0.02                          # UI, bins of the phase response
JUDGED, MIN_HOLD, MAX_HOLD, GRACE = 4, 4, 7, 2
FREE_PERIODS = 9                    # the free run; f_free over its last JUDGED periods
RES, HIGH, LIMIT = 0.1, 2.4, 6      # lock runs on a 0.1 % grid up to 2.4 %, at most 6 a side
SETTLE_UI = 0.01
PERTURB_UI = 0.02                   # lock runs start this far from the predicted equilibrium
PAUSE = 0.2e-9                      # a run pauses this long after a reference edge to judge
Q1C = "@q.xinj.xq1c.qnpn13g2[ic]"
SAVED = f"v(ref) v(op) v(on) v(pp) {Q1C}"

CIRCUIT = """
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
ven en 0 {en}
xpg vdd 0 ref en pp pn reft pulsegen
cwpp pp 0 {cwpp}
cwpn pn 0 {cwpn}
xinj vddh 0 ib2 pp pn xp xn injector
cwxp xp 0 {{cw_inj_ring}}
cwxn xn 0 {{cw_inj_ring}}
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
cwop op 0 {cwop}
cwon on 0 {cwon}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cwd1p d1p 0 {cwd1}
cwd1n d1n 0 {cwd1}
* reft clocks the ref/2 divider of the logic clock, as in the top level
xtref vdd 0 reft clk clkb tspc_div2
cwclk clk 0 {cwclk}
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
    """The circuit with en, and the top level's own estimates of the wire on pp/pn, on the ring's
    outputs and on clk (benchlib.top_wire_load), and the first divider's outputs loaded as the
    top level loads them (benchlib.first_divider_load)."""
    return CIRCUIT.format(en=en, cwpp=top_wire_load("Cwpp"), cwpn=top_wire_load("Cwpn"),
                          cwop=top_wire_load("Cwopm"), cwon=top_wire_load("Cwonm"), cwd1=first_divider_load(),
                          cwclk=top_wire_load("Cwclk"))


def pwl_source(points):
    words = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = ["vref refs 0 pwl("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\nrref refs ref 50\n"


# ---- 1. preset codes --------------------------------------------------------------------------

def search_codes(corner):
    """Binary band search at fine 64, then the fine search, with injection off, in one session
    (lockmatch.code_search)."""
    body = circuit("0") + code_sources(0, FINE_MID) + "\nvref refs 0 0\nrref refs ref 50\n"
    deck = corner.deck("EMILC lockrange: preset search, injection off", body)

    def search(spice):
        count = [0]

        def measure(band, fine):
            alters = [f"alter vc{bit} dc = {corner.vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
            alters += [f"alter vf{bit} dc = {corner.vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
            name = f"ring_{count[0]:03d}.txt"
            count[0] += 1
            spice.do(*alters, f"tran {STEP:g} {SEARCH_STOP:g}", "let ringd = v(op) - v(on)", "linearize ringd",
                     f"wrdata {name} ringd", "destroy all")
            data = meas.read_wrdata(spice.folder / name)
            return meas.frequency(data["time"], data["ringd"], 0.0, after=SEARCH_SETTLE, cycles=2)
        band, fine, bands, fines, ended = lm.code_search(measure, TARGET, BAND_BITS, FINE_BITS, slope=FINE_SLOPE_HINT,
                                                         max_fine=MAX_FINE_STEPS)
        return band, fine, fines[fine], bands, ended, count[0]

    # on KLU; where an operating point fails, the whole search again on the sparse solver
    return klu_session(corner.dir / "search", deck, search, priority=PRIORITY)


# ---- 2. and 3. free-running and lock runs ------------------------------------------------------

def free_run(corner, band, fine, f_centre):
    """The ring at the presets with injection off, FREE_PERIODS reference periods at f_centre / N
    (the reference runs, en = 0 holds pp low); its mean frequency over the last JUDGED periods."""
    periods = [N / f_centre] * (FREE_PERIODS + 1)
    edges = FIRST + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    body = (circuit("0") + code_sources(band, fine) + "\n" + pwl_source(lm.clock_pwl(FIRST, periods, corner.vdd))
            + f""".control
set wr_singlescale
set wr_vecnames
save v(op) v(on)
tran {STEP:g} {edges[-1]:.6e}
let ringd = v(op) - v(on)
wrdata run.txt ringd
.endc
""")
    folder = corner.dir / "free"
    run_ngspice_klu(folder, corner.deck("EMILC lockrange: free-running at the presets", body), priority=PRIORITY)
    data = meas.read_wrdata(folder / "run.txt")
    return meas.frequency(data["time"], data["ringd"], 0.0, after=edges[-JUDGED - 1], cycles=3 * N)


def injected_run(corner, band, fine, periods, name, decide=None):
    """The ring at the presets, injected from time 0, the reference with the given periods (its
    last period only closes the one before). With decide (slip_from, hold_start) the run pauses
    after each reference period from slip_from on and ends as soon as lockmatch.lock_step
    decides; without, it runs to its end. Returns the run's figures: refs, ring, phases, drifts
    (of each period, from the measured reference edges), decision, the judged periods' figures,
    the pulse width and the injected charge over the last JUDGED periods."""
    edges = FIRST + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    body = (circuit("{vdd}") + code_sources(band, fine) + "\n"
            + pwl_source(lm.clock_pwl(FIRST, periods, corner.vdd)))
    folder = corner.dir / name
    deck = corner.deck(f"EMILC lockrange: injected run {name}", body)

    def session(spice):
        k = (decide[0] + 1) if decide else len(edges) - 1
        spice.do(f"save {SAVED}", f"stop when time > {edges[k] + PAUSE:.6e}",
                 f"tran {STEP:g} {edges[-1] + PAUSE:.6e}", f"wrdata run.txt {SAVED}", pause=True)
        while True:
            data = meas.read_wrdata(spice.folder / "run.txt")
            t = data["time"]
            refs = meas.crossings(t, data["v(ref)"], corner.vdd / 2)
            ring = meas.crossings(t, data["v(op)"] - data["v(on)"], 0.0)
            if refs.size != k + 1:
                raise meas.MeasureError(f"{spice.folder}: {refs.size} reference edges by {t[-1]:.4g} s where the "
                                        f"source has {k + 1}")
            if not decide:
                return data, refs, ring, None, lm.judge_lock(refs, ring, N, JUDGED, SETTLE_UI), k
            decision, fig, complete = lm.lock_step(refs, ring, N, decide[0], decide[1], JUDGED, SETTLE_UI,
                                                    MIN_HOLD, MAX_HOLD)
            if decision != "more":
                return data, refs, ring, decision, fig, complete
            k += 1
            if k >= len(edges):
                raise meas.MeasureError(f"{spice.folder}: the run ended undecided")
            spice.do("delete all", f"stop when time > {edges[k] + PAUSE:.6e}", "resume",
                     f"wrdata run.txt {SAVED}", pause=True)

    # on KLU; where an operating point fails, the whole run again on the sparse solver
    data, refs, ring, decision, fig, complete = klu_session(folder, deck, session, priority=PRIORITY)
    t = data["time"]
    counts, phases = meas.ring_phase(refs, ring, N)
    judged = refs[-JUDGED - 1:]
    return dict(fig, refs=refs, phases=phases, counts_all=counts, decision=decision, periods=complete,
                width=lm.mean_pulse_width(t, data["v(pp)"], corner.vdd / 2, after=judged[0]),
                charge=lm.charge_per_period(t, data[Q1C], judged))


def samples_of(run, f_free, skip=2):
    """Phase-response samples of a run, from its third period on (the ring's start is left out)."""
    drifts = [lm.drift_ui(f_free, b - a, N) for a, b in zip(run["refs"][:-1], run["refs"][1:])]
    return lm.response_samples(run["phases"][skip:], drifts[skip:])


def main():
    corner = Corner()
    band, fine, f_search, bands, ended, count = search_codes(corner)
    print(f"* lockrange at {corner.name} ({corner.views}, ngspice): band search at fine {FINE_MID}, injection off: "
          + ", ".join(f"band {b} {bands[b] / 1e9:.4f} GHz" for b in sorted(bands))
          + f"; presets band {band}, fine {fine}, {f_search / 1e9:.5f} GHz in a 2.2 ns transient"
          + ("" if ended else f" (the fine search stopped at its limit of {MAX_FINE_STEPS})")
          + f"; {count} transients")
    f_free = free_run(corner, band, fine, f_search)
    print(f"* free-running at the presets, {FREE_PERIODS - JUDGED} to {FREE_PERIODS} reference periods after the start: "
          f"{f_free / 1e9:.5f} GHz "
          f"({100 * (f_free / TARGET - 1):+.2f} % from 3.2 GHz); reference at f_free / {N} = {f_free / N / 1e6:.4f} MHz")
    centre_period = N / f_free
    # 2. the phase response: the reference 1.6 % above and below, beyond the lock of a ring that
    # locks weakly, so that its phase passes through every phase; each period is one sample of g
    prc = dict(zip(("up", "down"), run_many(
        [1, -1], lambda sign: injected_run(corner, band, fine, [centre_period] * BEFORE
                                           + [lm.period_for(f_free, sign * PRC_PCT, N)] * (PRC_PERIODS + 1),
                                           "prc_up" if sign > 0 else "prc_down"))))
    samples = samples_of(prc["up"], f_free) + samples_of(prc["down"], f_free)
    phi_b = float(prc["up"]["phases"][BEFORE])
    g_b = float(np.mean([g for run in prc.values() for phase, g in samples_of(run, f_free, BEFORE)[:1]]))
    binned = lm.binned_response(samples, phi_b, BIN)
    g_min, u_min, g_max, u_max = lm.response_extremes(binned)
    try:
        kappa = f"{-lm.response_slope(binned, 0.1):.2f}"
    except meas.MeasureError:
        kappa = "not known (fewer than two bins within 0.1 UI of the centre)"
    predicted = {"up": max(lm.detuning_for_drift(min(g_min, 0.0), N), 0.0),
                 "down": max(-lm.detuning_for_drift(max(g_max, 0.0), N), 0.0)}
    # a run at +-1.6 % that settled says the range is at least that; one that held 16 cycles in
    # each of its last 5 periods without settling (a phase that alternates or creeps) says it
    # ends below, whatever the largest g says, and the search starts half way
    for side, run in prc.items():
        if run["locked"]:
            predicted[side] = max(predicted[side], PRC_PCT)
        elif np.all(run["counts_all"][-5:] == N):
            predicted[side] = min(predicted[side], PRC_PCT / 2)
    print(f"* phase response per reference edge ({len(samples)} samples of runs at +-{PRC_PCT:g} %, in UI of the ring; "
          f"centre phase {phi_b:+.3f} UI after {BEFORE} periods at f_free): largest advance {g_max:+.4f} UI at "
          f"{u_max:+.3f} UI from the centre, largest retard {g_min:+.4f} UI at {u_min:+.3f} UI; kappa at the centre "
          f"{kappa}; predicted one-sided ranges {predicted['up']:.2f} % above and {predicted['down']:.2f} % below")
    for side, run in prc.items():
        print(f"* the phase-response run at {'+' if side == 'up' else '-'}{PRC_PCT:g} %: cycles in its last {JUDGED} "
              f"periods {run['counts']}, {'locked' if run['locked'] else 'not locked'} there")

    # 3. lock runs on the grid, started at the predicted ranges, each from the centre with one
    # period that sets the ring at its predicted equilibrium phase
    def one(item):
        side, x = item
        binned = state["binned"]
        signed = x if side == "up" else -x
        period = lm.period_for(f_free, signed, N)
        drift = lm.drift_ui(f_free, period, N)
        u = lm.equilibrium_offset(binned, drift)
        target = phi_b + (u if u is not None else (u_min if side == "up" else u_max)) + PERTURB_UI
        step = float(meas.wrap(phi_b + g_b - target))
        periods = [centre_period] * BEFORE + [(N + step) / f_free] + [period] * (MAX_HOLD + 1)
        run = injected_run(corner, band, fine, periods, f"{side}_{x:.2f}", decide=(BEFORE + 1 + GRACE, BEFORE + 1))
        run["start_ui"] = target
        return run

    results = {"up": {}, "down": {}}
    figures = {}
    state = {"binned": binned}
    while True:
        todo = [(side, x) for side in ("up", "down")
                if (x := lm.grid_next(results[side], predicted[side], RES, HIGH, LIMIT)) is not None]
        if not todo:
            break
        for (side, x), fig in zip(todo, run_many(todo, one)):
            results[side][x] = fig["decision"] == "locked"
            figures[(side, x)] = fig
            samples += samples_of(fig, f_free, BEFORE + 1)
            print(f"* {'+' if side == 'up' else '-'}{x:.1f} %: {fig['decision']} after {fig['periods']} periods "
                  f"(started at {fig['start_ui']:+.3f} UI); cycles in the last {JUDGED} {fig['counts']}, largest "
                  f"phase step there {fig['max_step_ui']:.4f} UI, last phase {fig['phase_ui'][-1]:+.3f} UI")
        state["binned"] = lm.binned_response(samples, phi_b, BIN)
    (up, up_off), (down, down_off) = lm.grid_edge(results["up"], RES), lm.grid_edge(results["down"], RES)
    fig = {"range_pct": min(up, down)}

    def beyond(x):
        return f"not locked at {x:.1f} %" if x is not None else f"locked up to the grid's end, {HIGH:g} %"

    print(f"* one-sided ranges (lock runs on a {RES:g} % grid, at most {LIMIT} a side): above the free-running "
          f"frequency {up:.1f} % ({beyond(up_off)}), below {down:.1f} % ({beyond(down_off)}); resolution {RES:g} %")
    runs = list(prc.values()) + list(figures.values())
    widths, charges = [run["width"] for run in runs], [run["charge"] for run in runs]
    print(f"* injected runs: pulse width on pp {min(widths) * 1e12:.1f} to {max(widths) * 1e12:.1f} ps, charge "
          f"injected per reference edge {min(charges) * 1e15:.1f} to {max(charges) * 1e15:.1f} fC")
    print(f"range_pct = {fig['range_pct']:.3f}")
    # each side apart, beside it, in the sense of the curve's predicted lock range (benches/model.py,
    # benches/jitter.py, realign.lock_range_pct): above = the ring's free-running frequency above
    # 16 times the reference, the reference below f_free / 16 (this bench's "down" side)
    print(f"* each side in the curve's sense (the ring's free-running frequency above / below 16 times the "
          f"reference, as the model and jitter benches print the lock range their curve predicts): above {down:.1f} %, "
          f"below {up:.1f} % (lock runs, {corner.name}, {corner.views})")
    print(f"range_above_pct = {down:.3f}")
    print(f"range_below_pct = {up:.3f}")


if __name__ == "__main__":
    bench_main("lockrange", main)
