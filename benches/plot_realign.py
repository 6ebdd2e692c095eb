"""Plot of the injector's phase-transfer curve: the pull g(e) of one injection against the phase
error e, from a model bench run's realign.csv.

Usage: python3 benches/plot_realign.py REALIGN_CSV PNG [NOTE]
  REALIGN_CSV  realign.csv from a run of the model bench, e.g. after
               `signoff sim signoff/emilc.toml model --corner tt --out build/model-tt`:
               build/model-tt/spec/model/tt/realign.csv
  PNG          e.g. docs/img/realign_tt.png
  NOTE         the run that made the CSV (commit, corner, date), written under the plot; the CSV's
               own first line (the bench, corner, date and code) is written under it too
Every point is measured on the schematic (meas/realign.py): e on the zero-drift scale (positive
when the ring leads), g = x_k - x_{k+1} plus the free-running drift a period.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import realign  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

LABELS = {"lead": "decay of a +0.42 UI step (ring leads)", "lag": "decay of a -0.42 UI step (ring lags)",
          "small": "decay of a +0.1 UI step"}


def main(source, target, note=""):
    csv_note, branches = realign.read_csv(source)
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=80)
    for name, points in sorted(branches.items()):
        e = [p[0] for p in points]
        g = [p[1] for p in points]
        ax.plot(e, g, "o-", markersize=3.5, linewidth=1.0, label=LABELS.get(name, name))
    ax.plot([-0.45, 0.45], [-0.45, 0.45], ":", color="grey", linewidth=0.8, label="g = e (full realignment)")
    ax.axhline(0, color="black", linewidth=0.5)
    ax.axvline(0, color="black", linewidth=0.5)
    ax.set_xlim(-0.47, 0.47)
    ax.set_xlabel("phase error e at the injection (ring UI, + = ring leads)")
    ax.set_ylabel("pull g(e) of one injection (UI)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="upper left")
    import textwrap
    text = "\n".join(textwrap.fill(x, 120) for x in (note, csv_note) if x)
    fig.text(0.01, 0.01, text, fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.14 if text else 0, 1, 1))
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"plot_realign: {error}")
