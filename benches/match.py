"""Bench match: the main and the replica ring after offset trim, free-running at 0 C and 105 C,
one fixed-seed mismatch sample a run.

The circuit is the two rings as the top level holds them (analog/emilc_top.sp), with the bandgap:
each ring biased from its own bandgap output, its stage-1 nodes loaded by its own injector, idle
(pp low, pn high: the main ring is free-running while it is trimmed and measured), its outputs by
the top level's wire (Cwopm/Cwopr, read from analog/emilc_top.sp) and by its first CML divider,
whose outputs carry the top level's wire to the second divider and about that divider's input
(benchlib.first_divider_load). The other bias outputs go into diode-connected loads. signoff runs the bench once per corner and sample; $SIGNOFF_HEADER holds
the kit's mismatch models and the sample's seed.

All of it is one ngspice run (benchlib.NgspiceSession, pipe mode): the deck is loaded once, so
the mismatch sample is the same in every transient; between transients the code sources are
altered and the temperature set (`option temp`). Each transient is at a 5 ps step (62 steps a
ring cycle at 3.2 GHz); both rings start from the same 0.5 mA, 100 ps current kick, and each
frequency comes from all the rising zero crossings of the ring's op - on from 0.6 ns on (the
kicked ring's period is within 0.003 % of its later value from its third cycle on, which ends
before 0.6 ns at 3.2 GHz), 1.6 ns of it in the band search (at least two whole cycles are
required, which holds down to 1.9 GHz) and 1.2 ns in the fine searches near 3.2 GHz (three or
four whole cycles; two hold down to 2.5 GHz). Checked in development (tt, seed 3): a second ngspice
run of the same header and circuit gave the same frequencies to all printed digits, and so did a
separate run with `.temp 0` or `.temp 105` against `option temp` inside one run; another seed gave
other frequencies.

The session runs on ngspice's KLU solver (benchlib.klu_session): at tt, seed 1, its ten
transients took 2.3 CPU minutes against 3.0 with the default sparse solver, and the twenty
frequencies agreed within 1e-10 (schematic; `signoff sim signoff/emilc.toml match --corner tt
--samples 2` on the sparse solver and the same header and cells on KLU, 2026-12-20). KLU finds no
operating point at some codes where the sparse solver does (in `signoff sim signoff/emilc.toml
match --corner slow --samples 10` and `--corner fast --samples 10`, 2026-12-20: slow seed 2 at its
fifth transient and fast seed 8 at its eighth, gmin and source stepping failed; the other 18 ran
on KLU, 1.4 to 2.5 CPU minutes each); then the whole session runs again from its start on the
sparse solver, in rings/sparse, so that every transient of the figure has the same solver and the
same mismatch sample, and the output says so. The twenty residuals lay within the rehearsal's
ranges (slow 0.057 to 0.275 %, fast 0.055 to 0.194 %, its ends the same to all printed digits).

Trim at the corner's temperature, as the logic does it:
1. binary band search on the replica with both rings at fine code 64 (lockmatch.band_next): the
   highest band whose mid-scale frequency does not exceed 3.2 GHz; the main ring takes the same
   band;
2. a search of each ring's fine code to 3.2 GHz (lockmatch.fine_next: linear interpolation
   between the measured codes nearest the target on either side, extrapolation with the two
   nearest, or with a first guess of 0.2 % of 3.2 GHz a code, when it lies on one side; until
   two adjacent codes bracket it or a measured code lies within half a code's step of it), both
   rings in the same transients; the nearest code of each; offset = main code - replica code.
Then, at 0 C and at 105 C, the codes that the drift tracking would apply: the replica retrimmed
at that temperature (the same fine search, started from its trim code and its slope), the main
at replica code + offset (held inside 0..127; a held code is printed), both in the trim's band (a
replica code at the end of the fine range is printed as such). Each replica code tried is
measured with its main code in the same transient. Where the corner's temperature is 0 C or
105 C (fast, slow), the trim itself is that point.

Why retrimmed and not held: the row is about the frequency the tracking hands to the main ring
once the replica has drifted. In use the replica is counted and retrimmed all the time, and the
main ring gets replica code + offset; with the codes held at their trim values, the figure would
compare two rings that both drifted away from 3.2 GHz, which is not a state the loop ever applies.
The residual therefore holds the drift mismatch of the two rings and the quantisation of the
offset (up to about one fine LSB).

Prints residual_pct = the largest |f_main - f_replica| / f_main at 0 C and 105 C, and as comments
the band search, the trim codes and frequencies, and each temperature's codes and frequencies.
All figures are from the schematic (ngspice on the kit's models, estimated wire loads). Each
search stops at MAX_FINE_STEPS transients; one that has not ended by then says so and goes on
with its nearest code.

Limits of the method: the frequencies are measured 0.7 to 2.2 ns after the start, while the rings'
bias and self-heating are still settling (a single ring's frequency rose by about 0.3 % over the
first 85 ns at slow in the lockrange circuit, docs/failures/lockrange-free-running-drift.md). Both
rings settle nearly alike, and the residual compares them at the same moment: in a 40 ns run of
this circuit at fixed codes (tt, seed 2, development deck, 2026-12-19) the difference of the two
rings moved from -0.042 % (0.7 to 2.2 ns) to -0.078 % (30 to 40 ns), so the residual of settled
rings may differ from the printed one by a few hundredths of a per cent.
"""

import os

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, FINES, Corner, bench_main, code_sources, first_divider_load,
                      klu_session, meas, top_wire_load)
import lockmatch as lm  # noqa: E402 (meas/ is on the path once benchlib is imported)

TARGET = 3.2e9
TEMPS = (0.0, 105.0)
BAND_STOP, FINE_STOP, SETTLE, STEP = 2.2e-9, 1.8e-9, 0.6e-9, 5e-12
MIN_CYCLES = 2              # whole cycles after SETTLE, at least
FINE_SLOPE_HINT = 0.002 * TARGET   # Hz a fine code: a first guess (the block list allows at most 0.3 %)
MAX_FINE_STEPS = 8          # count limit of each fine search (transients)

CIRCUIT = """
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* main ring (ib0) with its injector, idle (ib2), and its first divider (ib4)
xinjm vddh 0 ib2 0 vdd xpm xnm injector
cwxpm xpm 0 {{cw_inj_ring}}
cwxnm xnm 0 {{cw_inj_ring}}
xringm vddh 0 ib0 cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 xpm xnm opm onm ring
cwopm opm 0 {cwm}
cwonm onm 0 {cwm}
xdm1 vddh 0 ib4 opm onm d1pm d1nm cmldiv2
cwd1pm d1pm 0 {cwd1}
cwd1nm d1nm 0 {cwd1}
* replica ring (ib1) with its idle injector (ib3) and its first divider (ib6)
xinjr vddh 0 ib3 0 vdd xpr xnr injector
cwxpr xpr 0 {{cw_inj_ring}}
cwxnr xnr 0 {{cw_inj_ring}}
xringr vddh 0 ib1 cr0 cr1 cr2 fr0 fr1 fr2 fr3 fr4 fr5 fr6 xpr xnr opr onr ring
cwopr opr 0 {cwr}
cwonr onr 0 {cwr}
xdr1 vddh 0 ib6 opr onr d1pr d1nr cmldiv2
cwd1pr d1pr 0 {cwd1}
cwd1nr d1nr 0 {cwd1}
* the other bias outputs (second dividers, converters, spares) into diode-connected loads
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
* the same start for both rings: a 0.5 mA, 100 ps current kick out of one side of stage 1
ikm xpm 0 pulse(0 0.5m 10p 10p 10p 100p 1)
ikr xpr 0 pulse(0 0.5m 10p 10p 10p 100p 1)
"""


class Rings:
    """Both rings in one ngspice session; measure() runs one transient at a pair of codes."""

    def __init__(self, corner, spice):
        self.corner, self.spice, self.count = corner, spice, 0

    def measure(self, band, fine_main, fine_replica, temp, stop=FINE_STOP):
        vdd = self.corner.vdd
        alters = [f"option temp={temp:g}"]
        for ring, fine in (("m", fine_main), ("r", fine_replica)):
            alters += [f"alter vc{ring}{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS)]
            alters += [f"alter vf{ring}{bit} dc = {vdd * ((fine >> bit) & 1):g}" for bit in range(FINE_BITS)]
        name = f"rings_{self.count:03d}.txt"
        self.count += 1
        self.spice.do(*alters, f"tran {STEP:g} {stop:g}", "let dm = v(opm) - v(onm)", "let dr = v(opr) - v(onr)",
                      "linearize dm dr", f"wrdata {name} dm dr", "destroy all")
        data = meas.read_wrdata(self.spice.folder / name)
        return tuple(meas.frequency(data["time"], data[key], 0.0, after=SETTLE, cycles=MIN_CYCLES) for key in ("dm", "dr"))


def fine_search(rings, band, temp, main, replica, start=None, slope=None):
    """Fine searches of both rings in the same transients (main and replica are {code: Hz}, filled
    in). Returns the number of transients and whether both ended."""
    steps = 0
    while steps < MAX_FINE_STEPS:
        next_main = lm.fine_next(main, TARGET, 0, FINES - 1, slope=slope, start=start)
        next_replica = lm.fine_next(replica, TARGET, 0, FINES - 1, slope=slope, start=start)
        if next_main is None and next_replica is None:
            return steps, True
        code_main = lm.fine_best(main, TARGET) if next_main is None else next_main
        code_replica = lm.fine_best(replica, TARGET) if next_replica is None else next_replica
        main[code_main], replica[code_replica] = rings.measure(band, code_main, code_replica, temp)
        steps += 1
    return steps, False


def tracked_search(rings, band, temp, offset, start, slope):
    """The replica's fine search at temp, each code measured with the main ring at replica code +
    offset. Returns {replica code: (f_main, f_replica, main code, held)}, steps, ended."""
    replica, seen = {}, {}
    steps = 0
    while steps < MAX_FINE_STEPS:
        code = lm.fine_next(replica, TARGET, 0, FINES - 1, slope=slope, start=start)
        if code is None:
            return seen, steps, True
        code_main, held = lm.tracked_code(code, offset, 0, FINES - 1)
        f_main, f_replica = rings.measure(band, code_main, code, temp)
        replica[code] = f_replica
        seen[code] = (f_main, f_replica, code_main, held)
        steps += 1
    return seen, steps, False


def trim_and_track(corner, spice):
    """The whole measurement on one session: band search, trim, 0 C and 105 C. Returns (comment
    lines, the largest residual in %); prints nothing itself, so that a session run again from
    its start without KLU (benchlib.klu_session) leaves no line of the first."""
    seed = os.environ.get("SIGNOFF_SEED", "none")
    lines = []
    rings = Rings(corner, spice)
    t0 = corner.temp
    # 1. binary band search on the replica at mid-scale fine code
    tried, tried_main = {}, {}
    while (band := lm.band_next(tried, TARGET, BAND_BITS)) is not None:
        tried_main[band], tried[band] = rings.measure(band, FINE_MID, FINE_MID, t0, BAND_STOP)
    band = lm.band_result(tried, TARGET, BAND_BITS)
    lines.append(f"* match at {corner.name}, seed {seed} ({corner.views}, ngspice, mismatch models): band search of the "
                 f"replica at fine {FINE_MID}, {t0:g} C: "
                 + ", ".join(f"band {b} {tried[b] / 1e9:.4f} GHz" for b in sorted(tried)) + f"; band {band}")
    # 2. fine search of both rings to 3.2 GHz
    main_pts = {FINE_MID: tried_main[band]} if band in tried_main else {}
    replica_pts = {FINE_MID: tried[band]} if band in tried else {}
    steps, ended = fine_search(rings, band, t0, main_pts, replica_pts, slope=FINE_SLOPE_HINT)
    code_main, code_replica = lm.fine_best(main_pts, TARGET), lm.fine_best(replica_pts, TARGET)
    offset = code_main - code_replica
    f_main, f_replica = main_pts[code_main], replica_pts[code_replica]
    lines.append(f"* trim at {t0:g} C: main fine {code_main} ({f_main / 1e9:.5f} GHz), replica fine {code_replica} "
                 f"({f_replica / 1e9:.5f} GHz), offset {offset:+d}; fine search {steps} transients"
                 + ("" if ended else f", stopped at the limit of {MAX_FINE_STEPS} before it ended"))
    if not ended:
        lines.append("* the trim's fine search did not end: the codes are the nearest measured ones")
    # 3. free-running at 0 C and 105 C with the codes the tracking applies
    slope = lm.local_slope(replica_pts, code_replica) if len(replica_pts) >= 2 else None
    pairs = {}
    for temp in TEMPS:
        if temp == t0:
            pairs[temp] = (f_main, f_replica)
            lines.append(f"* {temp:g} C is the trim temperature: replica fine {code_replica}, main fine {code_main}, "
                         f"{f_main / 1e9:.5f} / {f_replica / 1e9:.5f} GHz")
            continue
        seen, steps, ended = tracked_search(rings, band, temp, offset, code_replica, slope)
        replica_at = {code: value[1] for code, value in seen.items()}
        code = lm.fine_best(replica_at, TARGET)
        fm, fr, code_m, held = seen[code]
        pairs[temp] = (fm, fr)
        edge = " (the end of the fine range: the band stays, though the logic would move it)" \
            if code in (0, FINES - 1) else ""
        lines.append(f"* {temp:g} C: replica retrimmed to fine {code}{edge} ({fr / 1e9:.5f} GHz), main at fine {code_m} "
                     f"= replica {offset:+d}{' (held at the end of the code range)' if held else ''} "
                     f"({fm / 1e9:.5f} GHz), {100 * abs(fm - fr) / fm:.4f} %; search {steps} transients"
                     + ("" if ended else f", stopped at the limit of {MAX_FINE_STEPS} before it ended"))
    worst, label, _ = lm.residual(pairs)
    lines.append(f"* {rings.count} transients in one ngspice run ({spice.solver} solver); the largest residual is at {label:g} C")
    return lines, worst


def main():
    corner = Corner()
    deck = corner.deck("EMILC match: main and replica rings, trim, then 0 C and 105 C",
                       CIRCUIT.format(cwm=top_wire_load("Cwopm"), cwr=top_wire_load("Cwopr"), cwd1=first_divider_load())
                       + code_sources(0, FINE_MID, "cm", "fm") + "\n" + code_sources(0, FINE_MID, "cr", "fr"))
    lines, worst = klu_session(corner.dir / "rings", deck, lambda spice: trim_and_track(corner, spice))
    print("\n".join(lines))
    print(f"residual_pct = {worst:.4f}")


if __name__ == "__main__":
    bench_main("match", main)
