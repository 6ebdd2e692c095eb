"""Runs the behavioural loop deck and prints the same lock figures as the transistor loop.

Usage: python3 benches/behavioural/run_behavioural.py   (from the project root)
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "meas"))
import emilc_meas as m  # noqa: E402

run = ROOT / "build" / "dev" / "loop_behavioural.tt"
subprocess.run([str(ROOT / "scripts" / "devsim"), str(ROOT / "benches" / "behavioural" / "loop_behavioural.sp"), "tt"],
               check=True, stdout=subprocess.DEVNULL)
data = m.read_wrdata(run / "loop_behavioural.txt")
t = data["time"]
ref = m.crossings(t, data["v(ref)"], 0.6)
ring = m.crossings(t, data["ringd"], 0.0)
ref = ref[ref > 3.5e-9]          # the edges from the first injected one on
fig = m.lock_figures(ref, ring, 16)
print(f"locked = {fig['locked']}")
print(f"start_error_ui = {fig['start_error_ui']:.3f}")
print(f"max_step_ui = {fig['max_step_ui']:.4f}")
print("phase_error_ui = " + " ".join(f"{e:+.3f}" for e in fig["phase_error_ui"][:12]))
print("counts = " + " ".join(str(c) for c in fig["counts"]))
