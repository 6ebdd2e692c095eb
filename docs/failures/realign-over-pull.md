# Phase-transfer curve: a large lead is pulled past the lock point

- What failed: the curve session at tt (benches/model.py kappa_run by a development driver on
  signoff's tt header, band 4 fine 79, 2026-12-20, schematic) stopped in meas/realign.py with
  "the pull +0.5724 UI at +0.4221 UI is more than the error and 0.02 UI": after the +0.42 UI
  step the ring read -0.1503 UI one period later (it lagged), then decayed on the lagging side.
- Cause: measured, not a fault of the run: at a lead of 0.42 UI the injection moves the ring by
  0.57 UI, 0.15 UI past its lock point (the next errors decay as the lagging side's do, and the
  phases show no cycle slip). The loop model's interface holds |g(e)| <= |e| + 0.02, so this
  part of the curve cannot be given to it as measured.
- Fix: meas/realign.py clamps such a point to |e| + 0.02 and lists it ("clamped"; a pull beyond
  the error by 0.5 UI is a cycle slip and still raises); the small errors of the leading side come
  from the +0.1 UI step's decay. The predicted lock range above (2.64 % at tt) rests on the
  clamped point; the lagging side (1.17 %) is measured as it stands.
