"""Plots the lock transient that bench loop wrote (loop.csv): the ring's phase error against its
settled phase at each reference edge, and its mean frequency in each reference period.
Usage: python3 benches/plot_loop.py LOOP_CSV OUT_PNG"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(src, out):
    rows = list(csv.DictReader(open(src)))
    if not rows:
        sys.exit(f"plot_loop: {src} holds no rows")
    t = [float(r["t_ns"]) for r in rows]
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a.plot(t, [float(r["phase_error_ui"]) for r in rows], marker="o", ms=3)
    a.axhline(0, color="0.5", lw=0.8)
    a.set_ylabel("phase error (ring UI)")
    a.set_title("Whole transistor loop at N = 16, typical corner (schematic, ngspice, bench loop)", fontsize=9)
    a.grid(True, alpha=0.3)
    b.plot(t, [float(r["ring_ghz"]) for r in rows], marker="o", ms=3)
    b.axhline(3.2, color="0.5", lw=0.8)
    b.set_ylabel("ring frequency (GHz)")
    b.set_xlabel("time of the reference edge (ns)")
    b.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py LOOP_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
