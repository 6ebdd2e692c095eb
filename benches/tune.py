"""Bench tune: the main ring's free-running tuning curves, 8 bands of 128 fine codes.

Each code is one transient of the ring as it sits in the loop (benchlib.RING_CIRCUIT: biased by
the bandgap, its stage-1 nodes loaded by an idle injector, its outputs by the top level's wire
estimate and the first CML divider), at the corner that signoff hands over. The frequency comes
from the rising zero crossings of v(op) - v(on) after the start-up, over at least 4 whole cycles.
A band's codes run from its lowest fine code up in one ngspice session (benchlib.ring_frequencies):
the first transient is full length, each later one as long as the lowest frequency measured so far
needs, and a code that turns out slower runs again at full length. The sessions run on ngspice's
KLU solver (band 0 at tt: 48 s of CPU against 70 s with the sparse solver side by side, the six
frequencies the same within 3e-8; schematic, the bench's own session on the corner's header,
2026-12-20); where an operating point fails with KLU, that band's whole session runs again on the
sparse solver, and the output says so (benchlib.klu_session). In `signoff sim signoff/emilc.toml
tune --corner slow,fast` on KLU (2026-12-20) bands 0 and 4 at slow ran again so (gmin and source
stepping failed at the third transient of each), the other 14 sessions ran on KLU; 7.5 and
6.6 CPU minutes at slow and fast, and the figures the CI rehearsal's to the digits that the README
gives (slow 1.5887 / 4.1828 GHz, 66.818 %; fast 2.1283 / 5.4606 GHz, 62.917 %).

Two modes:
- sampled (the default, what signoff runs in CI): in every band the two ends (0, 127) and the
  carry of the fine DAC's top bit (63, 64); in four bands one more carry (31, 32 or 95, 96). The
  figures come from the band ends, so the bench first checks that each band rises at every
  sampled code (meas.check_monotonic): a curve that falls anywhere between them raises
  MeasureError and the bench exits non-zero with no figure.
- full (EMILC_TUNE_FULL=1, `make tune`): the sampled codes first, then every code 0..127 of
  every band (each band's transients RING_SETTLE plus 5.5 periods of its lowest frequency long, at
  most RING_STOP), the same figures from every code, and a report of the fine steps (meas.fine_steps:
  the largest and smallest step, % of frequency) and of each band's range; it writes
  tune_record.md in the run folder (also when the sweep fails), which `make tune` copies to
  docs/sweeps/tune_<corner>.md.

Prints fmin_ghz, fmax_ghz, overlap_pct_of_fine (meas.tune_figures), band_step_min_pct (the least
step of the band bank at fine 0, meas.band_steps), lsb_max_pct (the largest step between adjacent
codes run, meas.fine_steps: in CI the sampled pairs, which hold the major carries 31/32, 63/64
and 95/96 in some bands) and writes tune.csv in the
run folder.
"""

import os
import time

from benchlib import (BANDS, FINES, RING_SETTLE, RING_STEP, RING_STOP, BenchError, Corner, bench_main, meas,
                      ring_frequencies, run_many)

TOP = FINES - 1
MSB = FINES // 2


# Bands that also run a lower carry of the fine DAC (31 to 32 or 95 to 96, where bit 5 takes over
# from bits 0 to 4): the lowest and the highest band and two in between.
CARRY_BANDS = {0: (31, 32), 3: (95, 96), 4: (31, 32), 7: (95, 96)}


def sampled_codes(band):
    """The fine codes the sampled bench runs in one band: both ends and the top bit's carry (63 to
    64), and in CARRY_BANDS one more carry."""
    return sorted({0, MSB - 1, MSB, TOP, *CARRY_BANDS.get(band, ())})


def full_mode():
    value = os.environ.get("EMILC_TUNE_FULL", "")
    if value not in ("", "0", "1"):
        raise meas.MeasureError(f"EMILC_TUNE_FULL must be 0 or 1, not {value!r}")
    return value == "1"


def measure_sampled(corner, band):
    """The band's sampled codes, in one ngspice session from fine 0 up: fine 0 full length, and
    every code read over the window that fine 0's frequency sizes (benchlib.ring_frequencies)."""
    return ring_frequencies(corner, corner.dir / "tune" / f"band{band}",
                            [(band, fine) for fine in sampled_codes(band)], klu=True)


def measure_full(corner, band, half, f_low):
    """Half of the band's 128 codes (0..63 or 64..127), in one ngspice session, every code read
    over the window that serves the band's lowest frequency f_low (its fine 0, from the sampled
    run): RING_SETTLE and 5.5 periods of f_low, at most RING_STOP (benchlib.ring_window), the same
    window in both halves, so that the carry from 63 to 64 compares like with like."""
    codes = range(half * MSB, (half + 1) * MSB)
    return ring_frequencies(corner, corner.dir / "tune" / f"full_band{band}_{half}",
                            [(band, fine) for fine in codes], low_hz=f_low, klu=True)


def write_csv(path, table):
    with open(path, "w") as out:
        out.write("band,fine,f_ghz\n")
        for (b, f), value in sorted(table.items()):
            out.write(f"{b},{f},{value / 1e9:.6f}\n")


def failure_record(corner, command, error):
    return "\n".join([f"# Tune sweep, {corner.name} corner (schematic): FAILED", "",
                       f"Generated by `{command}` (benches/tune.py, full mode) on "
                       f"{time.strftime('%Y-%m-%d', time.gmtime())}. The sweep gave no figures: {error}", ""])


def record(corner, table, fig, steps, command, agreement):
    """The full sweep's record (markdown), written by the run that made it."""
    curves = meas.fine_curves(table, BANDS, FINES)
    lines = [f"# Tune sweep, {corner.name} corner ({corner.views})", "",
             f"Generated by `{command}` (benches/tune.py, full mode) on "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}: the main ring's free-running frequency at every "
             f"band and fine code ({len(table)} transients at a {RING_STEP * 1e12:g} ps step, each band's "
             f"as long as {RING_SETTLE * 1e9:g} ns plus 5.5 periods of its lowest frequency, at most "
             f"{RING_STOP * 1e9:g} ns; frequency over the rising crossings after {RING_SETTLE * 1e9:g} ns), "
             f"ngspice with the corner's models (temperature {corner.temp:g} C, vdd {corner.vdd:g} V, "
             f"vddh {corner.vddh:g} V), the ring in its loop loads (benchlib.RING_CIRCUIT). Blocks: "
             f"{corner.views}.", "",
             "| figure | value | specification |", "|---|---|---|",
             f"| lowest frequency (fmin_ghz) | {fig['fmin_ghz']:.4f} GHz | at most 2.4 GHz |",
             f"| highest frequency (fmax_ghz) | {fig['fmax_ghz']:.4f} GHz | at least 3.2 GHz |",
             f"| least adjacent-band overlap (overlap_pct_of_fine) | {fig['overlap_pct_of_fine']:.1f} % | at least 50 % |",
             "| monotonic over all 128 codes in every band | yes, every step positive | monotonic |",
             f"| largest fine step (one LSB) | {steps['lsb_max_pct']:.3f} % at band {steps['lsb_max_at'][0]}, "
             f"fine {steps['lsb_max_at'][1]} to {steps['lsb_max_at'][1] + 1} | at most 0.3 % |",
             f"| smallest fine step | {steps['lsb_min_pct']:.3f} % at band {steps['lsb_min_at'][0]}, "
             f"fine {steps['lsb_min_at'][1]} to {steps['lsb_min_at'][1] + 1} | above 0 |",
             f"| sampled codes (the CI bench's) against this sweep | largest difference {agreement:.3f} % | - |", "",
             "| band | f at fine 0 (GHz) | f at fine 64 (GHz) | f at fine 127 (GHz) | fine range, % of f(0) "
             "| largest step (%) | smallest step (%) | overlap with the next band (% of this band's fine range) |",
             "|---|---|---|---|---|---|---|---|"]
    for band in range(BANDS):
        codes, freqs = curves[band]
        band_steps = 100 * (freqs[1:] - freqs[:-1]) / freqs[:-1]
        overlap = f"{fig['overlaps_pct'][band]:.1f}" if band < BANDS - 1 else "-"
        lines.append(f"| {band} | {freqs[0] / 1e9:.4f} | {table[(band, MSB)] / 1e9:.4f} | {freqs[-1] / 1e9:.4f} "
                     f"| {100 * (freqs[-1] / freqs[0] - 1):.1f} | {band_steps.max():.3f} | {band_steps.min():.3f} "
                     f"| {overlap} |")
    lines += ["", "Every code's frequency is in tune.csv of the run folder (not committed).", ""]
    return "\n".join(lines)


def report(corner, table, label):
    """Checks and prints the figures of a table; returns (figures, fine steps)."""
    fig = meas.tune_figures(table, BANDS, FINES)        # raises if a band is not monotonic
    steps = meas.fine_steps(table, BANDS, FINES)
    curves = meas.fine_curves(table, BANDS, FINES)
    print(f"* tune at {corner.name}: {len(table)} codes ({label}), {corner.views}, ngspice")
    print("* monotonic at every code run, in every band")
    print("* overlap of bands k and k+1, % of band k's fine range: "
          + " ".join(f"{v:.1f}" for v in fig["overlaps_pct"]))
    print("* band ends (GHz): " + " ".join(f"{b}:{curves[b][1][0] / 1e9:.4f}..{curves[b][1][-1] / 1e9:.4f}"
                                           for b in range(BANDS)))
    print(f"* largest fine step between adjacent codes run {steps['lsb_max_pct']:.3f} % at band "
          f"{steps['lsb_max_at'][0]} fine {steps['lsb_max_at'][1]}; smallest {steps['lsb_min_pct']:.3f} % "
          f"at band {steps['lsb_min_at'][0]} fine {steps['lsb_min_at'][1]} ({steps['pairs']} pairs)")
    bank = meas.band_steps(table, BANDS, FINES)
    print("* band steps at fine 0, % of the lower band: " + " ".join(f"{v:.2f}" for v in bank["steps_pct"])
          + f"; least {bank['least_pct']:.2f} % from band {bank['least_at']}")
    fig["band_step_min_pct"] = bank["least_pct"]
    fig["lsb_max_pct"] = steps["lsb_max_pct"]
    return fig, steps


def main():
    corner = Corner()
    full = full_mode()
    sampled = {}
    for part in run_many(range(BANDS), lambda band: measure_sampled(corner, band)):
        sampled.update(part)
    write_csv(corner.dir / "tune_sampled.csv", sampled)
    label = "sampled codes " + " ".join(f"band{b}:{','.join(map(str, sampled_codes(b)))}" for b in range(BANDS))
    if not full:
        write_csv(corner.dir / "tune.csv", sampled)
        fig, _ = report(corner, sampled, label)
    else:
        command = os.environ.get("EMILC_TUNE_COMMAND", f"make tune (corner {corner.name})")

        def record_failure(error):          # also where a band's run ends the bench at once (run_many)
            if isinstance(error, (meas.MeasureError, BenchError)):
                (corner.dir / "tune_record.md").write_text(failure_record(corner, command, error))
        try:
            meas.tune_figures(sampled, BANDS, FINES)
            jobs = [(band, half, sampled[(band, 0)]) for band in range(BANDS) for half in (0, 1)]
            table = {}
            for part in run_many(jobs, lambda job: measure_full(corner, *job), on_failure=record_failure):
                table.update(part)
            write_csv(corner.dir / "tune.csv", table)
            fig, steps = report(corner, table, "full sweep")
        except (meas.MeasureError, BenchError) as error:
            record_failure(error)
            raise
        agreement = max(100 * abs(table[code] / value - 1) for code, value in sampled.items())
        print(f"* the sampled codes' frequencies agree with the full sweep's to {agreement:.3f} %")
        (corner.dir / "tune_record.md").write_text(record(corner, table, fig, steps, command, agreement))
        print(f"* record written to {corner.dir / 'tune_record.md'}")
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct_of_fine", "band_step_min_pct", "lsb_max_pct"):
        print(f"{name} = {fig[name]:.4f}")


if __name__ == "__main__":
    bench_main("tune", main)
