"""For the record of a model-bench run that stopped (usage: python3 model/salvage_run.py RUN_DIR
OUT_DIR; RUN_DIR the bench's $SIGNOFF_DIR): the model on that run's files, read afterwards with
the bench's own functions (benches/model.py), never a figure of the bench itself:
the no-kick parameter file (items 1 to 5), the free-ring kick transients (free_kick_reading; the
later window's excess less the control's, settled or not: each marked), the lock-point runs'
lock.txt (lock_point_run's reading), then run_model. Prints every line it uses."""
import glob
import re
import sys
from pathlib import Path
sys.path.insert(0, "benches")
import numpy as np
import model
from benchlib import meas
import loopfit, realign, freekick
run = Path(sys.argv[1]); out = Path(sys.argv[2]); out.mkdir(parents=True, exist_ok=True)
carry = run / "blocks" / "carry"
items = []
for band in sorted(int(d.name[4:]) for d in carry.glob("kick[0-9]")):
    readings = []
    for f in sorted(glob.glob(f"{carry}/kick{band}/step_*.txt")):
        a, b = map(int, re.search(r"step_\d+_(\d+)_(\d+)\.txt", f).groups())
        d = meas.read_wrdata(f)
        readings.append((a, b, model.free_kick_reading(meas.crossings(d["time"], d["ringd"], 0.0), model.FREE_STEP_AT + model.FREE_EDGE / 2)))
    ctrl = readings[0][2]
    for a, b, r in readings[1:]:
        net = [x["excess_ui"] - c["excess_ui"] for x, c in zip(r, ctrl)]
        ok = max(net) - min(net) <= model.FREE_SETTLE_UI
        df = (r[-1]["f_after_hz"] - r[-1]["f_before_hz"]) - (ctrl[-1]["f_after_hz"] - ctrl[-1]["f_before_hz"])
        k = freekick.signed_kick(net[-1], r[-1]["f_before_hz"], r[-1]["f_before_hz"] + df, 1 if b > a else -1)
        items.append({"from": a, "to": b, "signed_kick_ui": k})
        print(f"band {band} {a} -> {b} ({model.bits_changed(a, b)} bits): excess " + " / ".join(f"{v:+.4f}" for v in net)
              + f" UI, step {df / r[-1]['f_before_hz'] * 100:+.3f} %, signed kick {k:+.4f} UI" + ("" if ok else "  NOT SETTLED (windows differ)"))
table, used = model.kick_table(items)
print("kick table:", ", ".join(f"{b} {'up' if d > 0 else 'down'} {v:+.4f}" for (b, d), v in sorted(table.items())))
text = (run / "model_params_nokick.txt").read_text()
freqs = dict(re.findall(r"(\d+) C (\d\.\d+) GHz", re.search(r"coefficients at [^\n]*", text).group(0)))
delays = dict(re.findall(r"(\d+) C (\d+\.\d+) ps", re.search(r"injection delay[^\n]*", text).group(0)))
f_t = {float(t): float(v) * 1e9 for t, v in freqs.items()}
d_t = {float(t): float(v) * 1e-12 for t, v in delays.items()}
phase = {}
for t in model.LOCK_POINT_TEMPS:
    f = carry / f"lock{int(t)}" / "lock.txt"
    if not f.is_file():
        print(f"lock point at {t:g} C: no lock.txt"); phase = None; break
    data = meas.read_wrdata(f)
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (run / "header.spice").read_text()).group(1))
    refs = meas.crossings(data["time"], data["v(ref)"], vdd / 2)
    ring = meas.crossings(data["time"], data["ringd"], 0.0)
    ph = loopfit.cycle_phases(refs[1:], ring, 1 / f_t[t])
    flat = realign.unwrapped(ph, ph.size - 1)
    tail = flat[-(model.LOCK_RUN + 1):]
    print(f"lock point {t:g} C: phases " + " ".join(f"{x:+.4f}" for x in ph) + "; last moves " + " ".join(f"{m:.4f}" for m in np.abs(np.diff(tail))))
    phase[t] = float(meas.wrap(np.mean(tail)))
per_k = None
if phase:
    per_k, delta = model.lock_point_shift(phase, d_t, f_t)
    print(f"lock_phase_per_k {per_k:+.4e} UI/K (delta {delta})")
path = out / "model_params_salvage.txt"
path.write_text(text + "\n".join(model.extra_lines(table, per_k)) + "\n")
figs = model.run_model(out, path)
for k in model.MODEL_FIGURES:
    print(f"{k} = {figs[k]:g}")
