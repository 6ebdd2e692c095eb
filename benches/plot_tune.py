"""Plots the tuning curves that bench tune wrote (tune.csv): frequency against fine code, a line
per band. Usage: python3 benches/plot_tune.py TUNE_CSV OUT_PNG"""
import csv
import sys

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benchlib import BenchError, views_beside  # noqa: E402


def views_of(src):
    try:
        return views_beside(src)
    except BenchError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")


def main(src, out):
    rows = list(csv.DictReader(open(src)))
    if not rows:
        sys.exit(f"plot_tune: {src} holds no rows")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(r["band"]) for r in rows}):
        pts = sorted((int(r["fine"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == band)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", label=f"band {band}")
    ax.axhspan(2.4, 3.2, color="0.9", zorder=0, label="2.4-3.2 GHz")
    ax.set_xlabel("fine code")
    ax.set_ylabel("free-running frequency (GHz)")
    ax.set_title(f"Main ring tuning curves, typical corner, bench tune\n({views_of(src)}, ngspice)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tune.py TUNE_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
