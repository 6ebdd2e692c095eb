"""Bench tune: the main ring's free-running tuning curves over all 8 bands and all 32 fine codes.

Each code is one transient of the ring as it sits in the loop: biased by the bandgap, its stage-1
nodes loaded by an idle injector, its outputs by the first CML divider (itself loaded by the
second), at the corner that signoff hands over. The frequency comes from the rising zero
crossings of v(op) - v(on) after the start-up. Prints fmin_ghz, fmax_ghz, overlap_pct_of_fine
(meas.tune_figures) and writes tune.csv in the run folder.
"""


from benchlib import BANDS, FINES, Corner, bench_main, meas, ring_frequencies, run_many


def measure(corner, band):
    """Every fine code of one band, in one ngspice run."""
    folder = corner.dir / "tune" / f"band{band}"
    return ring_frequencies(corner, folder, [(band, fine) for fine in range(FINES)])


def main():
    corner = Corner()
    table = {}
    for part in run_many(range(BANDS), lambda band: measure(corner, band)):
        table.update(part)
    fig = meas.tune_figures(table)
    with open(corner.dir / "tune.csv", "w") as out:
        out.write("band,fine,f_ghz\n")
        for (b, f), value in sorted(table.items()):
            out.write(f"{b},{f},{value / 1e9:.6f}\n")
    print(f"* tune at {corner.name}: {len(table)} codes, schematic, ngspice")
    print("* overlap of bands k and k+1, % of band k's fine range: "
          + " ".join(f"{v:.1f}" for v in fig["overlaps_pct"]))
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct_of_fine"):
        print(f"{name} = {fig[name]:.4f}")


if __name__ == "__main__":
    bench_main("tune", main)
