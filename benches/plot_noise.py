"""Plot of the jitter bench's phase-noise estimate by source, at a spine tap.

Usage: python3 benches/plot_noise.py JITTER_CSV PNG [NOTE]
  JITTER_CSV  jitter.csv from a run of the jitter bench, e.g. after
              `signoff sim signoff/emilc.toml jitter --corner tt --out build/jitter`:
              build/jitter/spec/jitter/tt/jitter.csv
  PNG         e.g. docs/img/phase_noise_tt.png
  NOTE        the run that made the CSV (commit, corner, date), written under the plot
The curves are the bench's estimate (schematic sensitivities and device noise, assumed reference
and supply noise), SSB phase noise in dBc/Hz referred to the tap's carrier (ring / 4).
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = [("ring_free_dbc", "ring, free-running"), ("ring_locked_dbc", "ring, injection-locked"),
           ("reference_dbc", "reference (assumed floor) x N^2, low-passed"),
           ("output_path_dbc", "output path (dividers, supplies)"), ("total_dbc", "total (locked)")]


def main(source, target, note=""):
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{source}: no rows")
    missing = [name for name, _ in COLUMNS + [("offset_hz", "")] if name not in rows[0]]
    if missing:
        raise SystemExit(f"{source}: no column {', '.join(missing)}")
    f = [float(row["offset_hz"]) for row in rows]
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for name, label in COLUMNS:
        ax.semilogx(f, [float(row[name]) for row in rows], label=label,
                    linewidth=2.2 if name == "total_dbc" else 1.2, linestyle="--" if name == "ring_free_dbc" else "-")
    ax.set_xlabel("offset from the tap's carrier (Hz)")
    ax.set_ylabel("L(f) at a spine tap (dBc/Hz)")
    ax.set_title("EMILC phase noise by source: an estimate (schematic)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    if note:
        fig.text(0.01, 0.01, note, fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04 if note else 0, 1, 1))
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
