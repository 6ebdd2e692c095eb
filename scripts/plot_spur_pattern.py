"""The reference spur's pattern along the main output path, as a PNG: the time error of every
rising edge within a reference period (the split of meas/spur_split.py: against the ideal grid
after the mean period is removed, averaged over the loop bench's judged periods) against the
edge's place in the period (ring cycles after the reference edge at the pin), one trace per point
(ring stage 4, first divider, second divider, converter, tap t0), with each point's f_ref
sideband in the legend, and the ring's detuning sawtooth dashed.

    python3 scripts/plot_spur_pattern.py RUN_FOLDER OUT.png "RUN LABEL" [N]

RUN_FOLDER is a loop bench's corner folder (e.g. build/loop_tt/spec/loop/tt); RUN LABEL names the
run in the picture (command, date, commit, view). Reads the run's saved loop.txt; runs no
simulation.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import spur_split as ss  # noqa: E402

F_REF = 200e6


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    folder, out, label = argv[0], Path(argv[1]), argv[2]
    n = int(argv[3]) if len(argv) == 4 else 16
    data, vdd, _ = ss.run_data(folder)
    split = ss.loop_split(data, ss.judged_refs(data, vdd), n, vdd, F_REF)
    t_ring = 1 / (n * F_REF)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    styles = {"ring": "o-", "div1": "s-", "div2": "^-", "conv": "v-", "tap": "D-"}
    for name in split["names"]:
        p = split["points"][name]
        pat = p["rise"]
        ax.plot(pat["place"] / t_ring, pat["errors"] * 1e12, styles.get(name, "o-"), ms=4, lw=1,
                label=f"{name} ({p['sideband_dbc']:.1f} dBc)")
    ring = split["points"][split["names"][0]][split["ring_edge"]]
    ax.plot(ring["place"][:n] / t_ring, split["ring"]["detune"] * 1e12, "k--", lw=0.8,
            label=f"ring detuning alone ({split['ring_dbc']['detune']:.1f} dBc at the ring)")
    ax.axhline(0, color="0.7", lw=0.5)
    ax.set_xlabel("edge place in the reference period (ring cycles after the reference edge)")
    ax.set_ylabel("edge time error (ps)")
    big = ss.largest(split)
    ax.set_title(f"Edge errors within a reference period; tap split: " + ", ".join(
        f"{k} {split['tap_dbc'][k]:.1f}" for k in ("detune", "inject", "relax", "path")) + f" dBc (largest {big})",
        fontsize=7.5)
    fig.text(0.01, 0.01, label, fontsize=6.5, color="0.3")
    ax.legend(fontsize=6.5, loc="best")
    ax.tick_params(labelsize=7)
    ax.xaxis.label.set_size(8)
    ax.yaxis.label.set_size(8)
    fig.tight_layout(rect=(0, 0.02 + 0.03 * label.count("\n") + 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out} {out.stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])
