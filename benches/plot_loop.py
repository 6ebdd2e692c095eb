"""Plots the lock transient that bench loop wrote (loop.csv): the ring's phase error against its
settled phase at each reference edge, the response to the reference phase step beside the loop
model's, and the ring's mean frequency in each reference period.
Usage: python3 benches/plot_loop.py LOOP_CSV OUT_PNG [CORNER]"""
import csv
import sys

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benchlib import BenchError, views_beside  # noqa: E402

COLUMNS = ("period", "t_ns", "ring_cycles", "phase_error_ui", "step_error_ui", "model_step_error_ui", "ring_ghz")


def number(row, key):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        sys.exit(f"plot_loop: row {row.get('period')!r} has no number in {key}")


def views_of(src):
    try:
        return views_beside(src)
    except BenchError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")


def main(src, out, corner):
    with open(src) as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            sys.exit(f"plot_loop: {src} lacks the columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        sys.exit(f"plot_loop: {src} holds no rows")
    t = [number(r, "t_ns") for r in rows]
    stepped = [r for r in rows if r["step_error_ui"] != ""]
    if not stepped:
        sys.exit(f"plot_loop: {src} holds no step response")
    fig, (a, s, b) = plt.subplots(3, 1, figsize=(6, 7), dpi=100)
    a.plot(t, [number(r, "phase_error_ui") for r in rows], marker="o", ms=3)
    a.axvline(number(stepped[0], "t_ns"), color="0.6", lw=0.8, ls="--")
    a.axhline(0, color="0.5", lw=0.8)
    a.set_ylabel("phase error (ring UI)")
    a.set_xlabel("time of the reference edge (ns); dashed: the reference phase step")
    views = views_of(src)
    a.set_title(f"Whole transistor loop at N = 16, {corner} corner, bench loop\n({views}, ngspice)", fontsize=9)
    a.grid(True, alpha=0.3)
    k = list(range(len(stepped)))
    s.plot(k, [number(r, "step_error_ui") for r in stepped], marker="o", ms=4, label="transistors")
    s.plot(k, [number(r, "model_step_error_ui") for r in stepped], marker="x", ms=5, ls="--",
           label="loop model (kappa from the block run)")
    s.axhline(0, color="0.5", lw=0.8)
    s.set_xlim(-0.5, min(len(stepped), 12) - 0.5)
    s.set_ylabel("error after the step (ring UI)")
    s.set_xlabel("reference edges after the step")
    s.legend(fontsize=8)
    s.grid(True, alpha=0.3)
    b.plot(t, [number(r, "ring_ghz") for r in rows], marker="o", ms=3)
    b.axhline(3.2, color="0.5", lw=0.8)
    b.set_ylabel("ring frequency (GHz)")
    b.set_xlabel("time of the reference edge (ns)")
    b.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_loop.py LOOP_CSV OUT_PNG [CORNER]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "typical")
