# Loop bench at N = 12: not settled before the reference phase step

- What failed: the whole transistor loop at N = 12, tt, 27 C (bench loop with EMILC_LOOP_N=12:
  `EMILC_LOOP_N=12 EMILC_JOBS=4 signoff sim signoff/emilc.toml loop --corner tt --out
  build/loops/n12`, started 2026-12-20 20:40 UTC; schematic ngspice with the drawn ring and
  injector extracted) locked (locked = 1: 12 ring cycles in each of the last 20 periods, largest
  phase step there 0.0002 UI), but the comparison with the model was not made:
  "model_error_pct NOT MEASURED at tt: the whole loop's step response: not locked and settled
  before the step: the phase moved 0.0337 UI from one period to the next (at most 0.02 UI)".
  The phases at the injected edges (UI): +0.139 +0.290 +0.340 +0.374 +0.408 +0.442 +0.471
  +0.488, then the -0.1 UI step: +0.395 +0.426 +0.457 +0.479 +0.491 +0.495 +0.496 ... (settled
  +0.496). The same run at N = 14 settled within 3 periods (+0.039 +0.333 +0.401 +0.417 ...)
  and gave model_error_pct 9.14.
- Cause: at N = 12 (band 2 fine 76, 2.4005 GHz) the realignment is limited in rate on the side
  where the ring leads: the curve run at these codes gave g between 0.019 and 0.035 UI a period
  for errors from +0.03 to +0.19 UI (the `realign` lines of the run's model_params.txt, the model's
  sign: a leading ring reads higher), where it gave g = e and more on the lagging side (-0.42 UI
  pulled by -0.44). The bench's start error is aimed at the ring leading by 0.35 UI (the faster
  side at N = 16, docs/failures/loop-start-side.md), and the step delays the reference, which
  also leaves the ring leading: both decays crawl at about 0.03 UI a period, and 8 periods from
  the start to the step were too few.
- Fix: a bench parameter for the periods before the step, EMILC_LOOP_LOCK_PERIODS (unset, the
  sign-off's 8, so the sign-off's N = 16 run is unchanged), and run n12l of `make loops`: N = 12
  with 14 periods before the step (`EMILC_LOOP_N=12 EMILC_LOOP_LOCK_PERIODS=14 signoff sim
  signoff/emilc.toml loop --corner tt --out build/loops/n12l`, 2026-12-20 21:27 UTC). It settled
  before the step (+0.488 +0.495 +0.496 +0.497 +0.496 ...) and locked (power 54.43 mW, spur
  -42.05 dBc), and then the comparison was made, and missed: model_error_pct 43.42 % (row
  model_agreement, at most 20). The realignment's rate limit on the leading side at 2.4 GHz stays a
  property of the design (a slower return from a phase error at the lowest mode), recorded, not
  changed here.
- The 43 %, its cause: the transistors returned from the -0.1 UI step by -0.1000 -0.0691 -0.0395
  -0.0172 -0.0057 UI, the model by -0.1002 -0.0878 -0.0742 -0.0606 -0.0467 UI. The model's ring at
  band 2 fine 76 runs at the block side's table, which samples the band at fine 0, 42, 85 and 127
  only: its straight line gives 2.4039 GHz where the ring runs free at 2.4005 GHz (+0.14 %), a drift
  of +0.019 UI a period in place of +0.0025, so the model locks further out on the flat part of the
  curve (g about 0.03 UI there) and returns by only g less that drift a period. With the preset
  code's measured frequency added to the run's parameter file (build/loops/n12l.model_params_f0.txt,
  written by `make loops`), the same comparison on the run's loop.csv gives 0.81 % (n14: 9.14 ->
  5.21 %, t0: 11.14 -> 7.51 %, t105: 23.65 -> 19.51 %; docs/sweeps/loops_tt.md).
- What would fix it (not made here, since it changes the sign-off's N = 16 comparison too): the
  loop bench's block side adds the preset code at its measured free-running frequency (the
  search's, or the held codes' own run) to the code table of its parameter file.
