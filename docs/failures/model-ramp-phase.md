# Model: the ramp's peak phase error over 0.1 UI at every corner (out of reach for the logic)

- What failed: the ramp_phase row (peak phase error at most 0.1 ring-output UI through 0 to
  105 C in 10 ms with a 1 % step on each supply). The model bench gave ramp_peak_phase_ui 0.196
  (tt), 0.188 (slow) and 0.121 UI (fast), ramp_lost_lock 0, on the parameters that it measured on
  the schematic (tests/cases/model_params_{tt,slow,fast}.txt, `make model-cases`, 2026-12-19).
  Every figure below is from the model on those committed files, with the ramp scenario as the
  model bench runs it (`build/model/emilc_model --params tests/cases/model_params_CORNER.txt
  --scenario ramp`, both supply directions, the harder reported), 2026-12-19.

## Where the 0.196 UI came from (tracking of 14f65f9)

From `model/ramp_parts.sh` at 6e71353 (records of that commit: model/results/ramp_parts_*.txt of
f39724f), which runs the scenario with one cause at a time left in or taken out (parameter copies
with a coefficient set to 0, under build/):

| run (peak phase error, UI) | tt | slow | fast |
|---|---|---|---|
| full scenario | 0.196 | 0.188 | 0.121 |
| temperature ramp alone (no supply step) | 0.172 | 0.150 | 0.117 |
| vdd step alone (no ramp, no vddh coefficient) | 0.025 | 0.036 | 0.016 |
| vddh step alone (no ramp, no vdd coefficients) | 0.059 | 0.019 | 0.053 |
| no injection-delay drift | 0.163 | 0.088 | 0.120 |
| tracking alone (no step, no delay drift) | 0.163 | 0.087 | 0.120 |
| replica 0.4 % fast (offset not 0) | 0.124 | 0.196 | 0.128 |

At tt the peak came 7.77 ms into the ramp, supplies stepped up: 0.037 UI of injection-delay
drift and 0.159 UI of error that the realignment sees (ramp_peak_delay_ui,
ramp_peak_realigned_ui). The parts:

- The tracking's quantisation and dead band, 0.16 UI, the largest part. The realigned error is
  N eps / kappa for a free-running frequency error eps: one fine LSB (0.206 % at tt, band 4) is
  0.079 UI at kappa 0.419 and N = 16. The tracking stepped the replica only when it was 0.2 % off
  the target, and the fine search leaves it up to one LSB under the target, so the error rose
  0.156 UI before the first step (0.73 ms) and then ran a one-LSB sawtooth wholly above its
  start, between 0.072 and 0.163 UI (a dump of the model's per-injection samples from a scratch
  program; the committed figure is the 0.159 UI above).
- The injection delay's drift: -0.047 ps/K over 105 K is 4.9 ps (0.016 UI) and -649 ps/V on a
  1 % vdd step is 7.8 ps (0.025 UI), the same sign when the supplies step up: 0.041 UI
  (ramp_delay_drift_ui). At slow, -0.213 ps/K and -990 ps/V give 0.108 UI; at fast, +0.063 ps/K
  and -392 ps/V give 0.037 UI with the supplies stepped down.
- The vddh step: the ring's vddh coefficient moves both rings 0.064 % at tt (0.025 UI), 0.052 %
  at slow (0.019 UI, against the delay's drift) and 0.14 % at fast (0.053 UI), at once, before
  any replica window can see it. The vdd step's own frequency change is under 0.001 UI.
- The offset's quantisation adds nothing by itself: the main follows fr + offset from the first
  window, so only the change of fr reaches the phase; with the replica 0.4 % fast the figure moves
  (0.124 at tt) because the codes, and so the sawtooth's place, differ.

## Three attempts on the tracking

Figures of attempts 1 and 2 are from builds of that attempt's logic in a scratch folder (not
committed, same command and parameter files); attempt 3 is the committed logic (298defb). The
cold start also takes the fine search of docs/failures/model-offset-trim-resolution.md.

1. Hold the calibrated frequency. The tracking takes the first sum S of four back-to-back
   2048-cycle replica windows after injection goes on as its reference and steps fr (and fm with
   it) when |S - reference| passes half the replica's own fine step, measured in its fine search,
   plus a margin of 2 counts of 8192 cycles; one window more than two steps off steps at once.
   Result: 0.104 / 0.166 / 0.106 UI (tt / slow / fast), ramp_lost_lock 0, cold start 76.7 us.
   The sawtooth now lies around the start, but the sum's lag and the margin push its top past
   half a step, and at tt the peak fell just after the vddh step (6.07 ms: 0.034 UI of delay
   drift, 0.070 UI realigned).
2. No margin for a step in the same direction as the last one (a step cannot be undone by the
   next in the same direction), the margin kept for a step back; single-window steps past 1.5
   steps. Result: 0.101 / 0.150 / 0.103 UI, ramp_lost_lock 0. The sum's lag (2.5 windows) still
   moved the sawtooth's top past half a step.
3. The same-direction threshold lowered by the lag, (L_S / 2)(1 - 5 / n) with n the windows
   between the last two steps, so the sawtooth is centred (at fast it ran -0.04 to +0.04 UI in
   a scratch dump of the samples);
   the window's end and the Verify correction each spread over three clk cycles (a scratch
   OpenSTA run on the Yosys netlist at the slow Liberty corner, no wires, no derate, gave -1.1 ns
   of setup slack for attempt 3 in one cycle and +2.6 ns with the stages; +2.0 ns before this
   work; not a flow run). Result: 0.098 / 0.145 / 0.114 UI, ramp_lost_lock 0, cold start
   76.8 us (records: model/results/ramp_parts_*.txt of this commit, `model/ramp_parts.sh` at
   298defb). The peaks: tt at 6.03 ms, 0.034 UI of delay drift and 0.064 UI realigned; slow at
   9.66 ms, 0.105 and 0.040 UI; fast at 6.00 ms, -0.029 and -0.085 UI. The figure depends on
   where the vddh step falls against the tracking's steps: with the step at 5.6 to 6.4 ms instead
   of 6.0 (same records, runs vddh_at_*) it is 0.079 to 0.089 UI at tt, 0.142 to 0.145 at slow
   and 0.076 to 0.107 at fast, so the scenario's own step time is the worst of these at tt and
   fast. Attempt 3 is kept: it holds the main nearest its calibrated frequency
   and has the lowest peak at tt and slow; at fast, attempt 2's 0.103 is where its lopsided
   sawtooth happened to fall at 6 ms (with the step at 5.6 to 6.4 ms its largest was 0.109,
   attempt 3's 0.114: attempt 2 from a scratch build run the same way, attempt 3 from the
   records).

## Why the row is out of reach for the logic

With whole fine codes, the best that a tracking can do is keep the realigned error within half
an LSB of its start: 0.038 to 0.042 UI at the three corners. The rest comes from the circuits, and the logic
cannot see it: it counts the rings' frequencies and nothing of the output's phase.

- slow: the injection delay's drift alone is 0.108 UI (supplies up, at the ramp's end). Without
  it the same logic gives 0.051 UI (run no_delay_drift).
- fast: at the vddh step the delay has drifted 0.029 UI (supplies down) and the step adds
  0.053 UI at once: with half an LSB, up to 0.12 UI. Without the delay drift: 0.085 UI.
- tt: 0.034 UI of delay drift at the vddh step, 0.025 UI from it, and half an LSB: up to 0.10 UI.

A finer effective step by dithering the fine codes at clk rate (a code held two reference
periods) does not close it either: by the model's realignment equation, e(n+1) = (1 - kappa) e(n)
+ N eps(n), a 50 % dither at tt ripples the output phase by +-0.0195 UI (+-6.1 ps) at 50 MHz,
sidebands of about -24 dBc against the -35 dBc spur row and as large as the 5 ps rms jitter limit
(arithmetic, not a run), and slow's delay drift stays. It was not built.

What would (arithmetic on the parts above): at slow, a reference-to-injection delay that moves
under about 13 ps (0.04 UI) over 0 to 105 C and a 1 % vdd step, a third of the 34 ps of the
pulse generator now; at fast, a ring less sensitive to vddh (5.4 %/V now), or a stronger
injection (every frequency-caused part, the LSB's and vddh's, scales with 1 / kappa), together
with the same delay; at every corner, a finer fine step on the main ring (a quarter of 0.2 %
leaves 0.01 UI of quantisation). These are changes to the pulse generator, the injector and the
ring. The row stays unmet with best figures of 0.098 / 0.145 / 0.114 UI.

## On the drawn ring: 0.1012 UI at tt (files of the CI rehearsal of 50d886f)

The sign-off's model bench runs without item 6 (no kick table, no lock-point drift). On the
rehearsal's tt file (model_params_nokick.txt; extracted injector and ring, schematic otherwise),
`build/model/emilc_model --params FILE --scenario ramp`, 2026-12-21, model view: 0.1012 UI,
on the cooling ramp with the supplies stepped up, 8.79 ms in (12.7 C), band 6, fine 75 -> 81 in
6 tracking steps. Its parts, the same scenario (cool, up) with one cause taken out at a time
(copies of the file with a coefficient set to 0, under build/):

| run (cooling, supplies up) | peak, UI | pulse-path delay's drift there | realigned |
|---|---|---|---|
| full | 0.1012 | 0.0271 | 0.0742 |
| no supply step | 0.0893 | 0.0190 | 0.0703 |
| no delay drift | 0.0742 | 0 | 0.0742 |
| tracking alone (neither) | 0.0703 | 0 | 0.0703 |
| vdd step 0.4 ms earlier / later | 0.0973 / 0.1034 | | |

- The pulse path's delay: +0.0649 ps/K over the 92 K cooled by then is 6.0 ps (0.019 UI), and
  -205 ps/V on the +12 mV vdd step 2.5 ps (0.008 UI), of one sign on this run.
- The tracking: one fine code of band 6 is 0.204 to 0.209 % (the table's 79/80 and 80/85), 0.033
  UI a period of free-running drift at N = 16; with the lock point on the flat part of the curve
  (0.16 to 0.25 of the error removed a period near the lock at tt) the tracking's sawtooth of
  about one code moves the realigned error by 0.070 UI. The supply steps' own frequency change
  adds 0.004.
- With the curve measured as one map with the ring's creep and the wider lag steps
  (docs/failures/model-freq-step-creep.md; the rehearsal's tt file with that curve, the new tt
  curve run): 0.0847 UI, the same run and time (cooling, supplies up, 8.79 ms): 0.0271 of delay
  drift and 0.0576 realigned (tracking alone 0.0521). slow on the map curve of its new curve run
  with the wider lag steps: 0.0692 UI (0.0669 on its rehearsal curve run's map; was 0.0687); fast
  on the map of its new curve run: 0.0405 UI (was 0.0405).
- What would give margin (arithmetic on these parts, not run): the delay's drift is 0.027 UI of
  it; a pulse path whose delay moves under 3 ps over 0 to 105 C and a 1 % vdd step leaves about
  0.065 UI; a finer fine step (half the LSB) roughly halves the realigned part, about 0.03 UI.
  Both are changes to the pulse generator or the DAC; the tracking (rtl/emilc_track) is not
  changed.
