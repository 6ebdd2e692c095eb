# EMILC loop model (C++17, event-driven, around the Verilated controller)

An event-driven simulator of the EMILC loop, written the way event-driven PLL simulators are:
one class a block, each block's equation in the comment above the line that computes it. It wraps
the controller `emilc_ctrl` (rtl/, Verilated) and closes its loops around two ring oscillators
modelled as phase accumulators. Every figure it prints comes from the model (with the parameters
of the file it is given, which the model bench measures on the schematic at a corner).

## Build and tests

    make model          # build/model/emilc_model, build/model/logic_bench (Verilator + g++)
    make model-test     # the model's own tests (build/model/test_model), no controller needed
    make logic-bench    # the logic bench as signoff runs it, in build/model/logic-bench/
    make sweep          # (or make model-sweep) the 1 ms sweeps 0 -> 105 C and 105 -> 0 C on each
                        # corner's parameters, 1 % vdd and vddh steps down and up, raw outputs in
                        # model/results/sweep_1ms_CORNER_{up,down}.txt (failures included), the
                        # record docs/sweeps/temp_sweep.md (model/sweep_record.py); fails when a
                        # run failed or lost lock, after writing the record
    bash model/ramp_parts.sh [CORNER...]
                        # the 10 ms ramp with one cause at a time left in or taken out, and with
                        # the vddh step moved, recorded in model/results/ramp_parts_CORNER.txt

Everything is built by `model/model.mk`, with g++ at `-O2 -std=c++17` (no `-march=native`) and
Verilator 5 (`verilator --cc --build`, the controller's file list `rtl/emilc_ctrl.f`, flops
started from seeded random values so that the reset is what sets them), under `build/model/` by
default. A bench builds its own copy in its run folder, so that benches share no build:

    make -s -f model/model.mk B=$SIGNOFF_DIR/model-build $SIGNOFF_DIR/model-build/emilc_model

(the logic bench does the same for `logic_bench`). `tests/test_model.py` runs the C++ tests and
the command line's own tests from `make unit`.

## Command-line interface

    build/model/emilc_model --params FILE --scenario NAME [options]

It prints its figures as `name = number` lines, anything else as lines starting with `* `, and the
step responses as `step K E_UI` and `freqstep K E_UI` lines. It exits non-zero (and prints no
figure that was not computed) on any error: a parameter file that is garbled, incomplete or has an
unknown key, an unknown option or scenario, no lock where the scenario needs one. Every scenario
says first how the realignment is modelled: `* realignment: linear in kappa (the file gives no
realign curve)`, or `* realignment: by the file's realign curve of P points, ...` (and a line
with the code kick when the file gives one).

Options of every scenario:

| option | default | meaning |
|---|---|---|
| `--n N` | 16 | the multiplication factor written to the controller's NDIV register (12..16) |
| `--fref-hz F` | the file's `f_ref_hz` | the reference frequency |
| `--replica-mismatch-pct X` | 0 | the replica's frequency is the table's times (1 + X/100) |
| `--replica-drift-per-k X` | 0 | the main-to-replica drift difference: the replica's drift factor is the main's times (1 + X (T - t0)), \|X\| < 1e-3 |
| `--phase0-ui X` | 0.3 | the main ring's phase at t = 0, in ring UI, against the first reference edge |
| `--max-lock-us T` | 400 | the cold start gives up (error) after T us of simulated time without `locked` |
| `--seed S` | 1 | the seed of the values the controller's flops hold before their reset |

Scenarios:

- `check`: reads and checks the parameter file only; prints `params_ok = 1`, `code_lines`, the
  table's `fmin_hz`, `fmax_hz`, `kappa`, the file's `lock_range_pct_n16` (absent when the
  file gives none), `realign_points` (the curve's points, 0 without a curve), `code_kick_ui`
  (0 when absent), `kick_entries` (the kick table's lines, 0 without one) and `lock_phase_per_k`
  (0 when absent).
- `coldstart`: rst_n low from t = 0 and released at 201.3 ns (between reference edges), at the
  file's t0_c, vdd0_v, vddh0_v; the controller starts by itself after reset with N = 16. For
  another N, NDIV is written 4 clk cycles after the release, read back, and CTRL.start written
  (with track_en). Prints `coldstart_us` (reset release to the rising edge of `locked`), the
  codes at lock (`band_main`, `fine_main`, `band_replica`, `fine_replica`), the `offset`
  register (signed), and `f_main_free_hz` (the table's frequency of the main ring's codes).
- `ramp`: the cold start at 0 C (vdd0_v, vddh0_v), then, once `locked` has risen and
  `--settle-us` (20) more have passed, the temperature ramps linearly from `--t-start-c` (0) to
  `--t-end-c` (105) in `--ramp-ms` (10) ms; vdd steps by `--step-pct` (1) % at `--vdd-step-ms`
  (3) ms into the ramp and vddh at `--vddh-step-ms` (6) ms, each step with a 1 ns edge.
  `--temp-dir heat|cool|both` (both): `heat` runs the ramp from `--t-start-c` to `--t-end-c` as
  given (heating with the defaults), `cool` the other way (the cold start at `--t-end-c`, then
  the ramp to `--t-start-c`), `both` each of them. `--supply-dir down|up|both` (both): both runs
  each temperature direction twice, both steps down, then both up, so that the choice of
  direction is made by the model, not assumed. Each run's figures are printed with a suffix:
  `_heat_down`, `_heat_up`, `_cool_down`, `_cool_up` when both temperature directions run, `_down`
  / `_up` when one does (and none when one run alone is asked for): `ramp_lost_lock`, `ramp_peak_phase_ui`,
  `ramp_lol_events`, `ramp_flag_events`, `ramp_slip_events`, `ramp_tracking_steps` (changes of
  the main ring's codes during the ramp), `ramp_code_kicks` (the code kicks among them),
  `ramp_band_start`, `ramp_fine_start`, `ramp_band_end`, `ramp_fine_end`, `ramp_fine_min`,
  `ramp_fine_max`, `ramp_peak_error_ui` (the largest part of the phase error that the
  realignment sees: the phase error less the injection delay's drift), the peak's own split:
  `ramp_peak_t_ms` (its time from the ramp's start), `ramp_peak_signed_ui` (the phase error
  there, signed), `ramp_peak_delay_ui` (the injection delay's drift there, -N (d - d0) / T_ref)
  and `ramp_peak_realigned_ui` (the error that the realignment sees, less its first value; the
  two add up to the signed peak), `ramp_delay_drift_ui` (the delay's largest drift over the
  ramp) and `coldstart_us`. Then all runs combined, unsuffixed (the ramp figures, below):
  `ramp_lost_lock` and `ramp_peak_phase_ui`, each the largest of the runs taken on its own, with
  the supply direction (`ramp_lost_lock_dir`, `ramp_peak_dir`: -1 down, +1 up) and the
  temperature direction (`ramp_lost_lock_temp_dir`, `ramp_peak_temp_dir`: +1 heat, -1 cool) of
  the run that gave each, 0 where a run of the other direction gives the same value, and a `* `
  line naming them with every run's peak and count; the peak's split (`ramp_peak_t_ms`,
  `ramp_peak_signed_ui`, `ramp_peak_delay_ui`, `ramp_peak_realigned_ui`) and the codes
  (`ramp_band_start`, `ramp_fine_start`, `ramp_band_end`, `ramp_fine_end`) from the run that gave
  the peak (the first in the order heat down, heat up, cool down, cool up on a tie);
  `ramp_lol_events`, `ramp_flag_events`, `ramp_slip_events` from the run that gave
  `ramp_lost_lock` (the peak's run when every count ties); `ramp_tracking_steps`,
  `ramp_code_kicks`, `ramp_fine_max`, `ramp_peak_error_ui`, `ramp_delay_drift_ui`,
  `coldstart_us` the largest of the runs, `ramp_fine_min` the smallest; then one line
  `* fine_step BAND FROM TO COUNT` for each change of the main ring's fine code (band held) that
  the runs made, with its count over all runs (the model bench finds the carries that the ramp
  crosses from them); and the speed.
- `step`: the loop locked at N, then a reference phase step. The main ring is held at the codes
  `--band B --fine F` (or, without them, at the codes that the controller finds in a cold start
  of a first run) through the controller's manual mode, with injection on, at t0_c, vdd0_v,
  vddh0_v, as the transistor loop is held at its preset codes; the manual mode is set 4 clk
  cycles after the reset release. After `--settle-periods` (400) reference periods the phase
  must have settled to within 1e-4 UI a period over the last 20 (else it is an error: no lock);
  then every reference edge from the next one on is delayed by `--step-ui X` ring UI
  (X / (N f_ref) seconds; 0 < |X| < 0.5). Prints one line `step K E_UI` for K = 0 ..
  `--periods` (20), then `step_band`, `step_fine`, `step_e0_ui` and `step_kappa_fit` (a
  least-squares fit of kappa to the printed response, for the comparison's record).
- `trimhold`: what the tracking holds at another temperature after a trim: a cold start (the
  trim) at `--trim-c` (27 C) with the file's supplies, then, after `--settle-us` (20), the
  temperature ramps linearly to `--temp-c` (required) in `--ramp-ms` (10) with tracking on and
  stays there for `--hold-us` (200); the main ring's codes then are held (manual mode) and the
  loop settled as in `step` (`--settle-periods`, 400). Prints `trimhold_band_trim`,
  `trimhold_fine_trim` (the trim's codes), `trimhold_band`, `trimhold_fine` (the codes held at
  the end), `trimhold_locked`, `trimhold_tracking_steps`, `trimhold_flag_events`, and the static
  phase held at those codes, `trimhold_static_ui` and `trimhold_static_error_ui` (the error that
  the realignment sees). `make loops` takes the codes of its 0 C and 105 C transistor runs from it.
  The `step` scenario prints the same two static figures as `step_static_ui` and
  `step_static_error_ui`.
- `freqstep`: the loop held and settled as in `step` (`--band B --fine F` or the cold start's
  codes, manual mode, injection on, `--settle-periods` (400), the same lock check); then at the
  next reference edge, the step's edge, the reference frequency steps by `--fref-step-pct X`
  (required; -2 < X < 2, X != 0) to f_ref (1 + X/100) and stays: the period from the step's
  edge on is the new one, so the step's edge keeps its time and the next edge is the first at the
  new timing. Prints one line `freqstep K E_UI` for K = 0 .. `--periods` (20, at least 4), then
  `freqstep_settled_ui` (the mean of the last 4 E_K), `freqstep_band`, `freqstep_fine`,
  `freqstep_e_before_ui` (the error at the step's edge: the old frequency's settled error) and
  `freqstep_slips` (cycle slips of E_K, counted as in the ramp). E_K is defined below.
  `--creep-ui A --creep-periods TAU` (optional, |A| < 0.1, TAU > 0, both or neither): the main
  ring's start-up settling from the step's edge on (Ring start-up settling, below), as the
  transistor ring of the model bench's frequency steps still settles 50 to 120 ns after its
  start; the bench takes A and TAU from its curve run (meas/realign.py map_fit, creep_left).

Speed: every scenario prints `ref_cycles_per_cpu_s` (simulated reference cycles per second of
CPU time of the process, start-up and cold starts included) and `cpu_s`. The 10 ms ramp, one
direction, simulated 2.02 million reference cycles in 2.75 s of CPU, 0.73 million a second
(`--params tests/cases/model_params_tt.txt --scenario ramp --supply-dir down`, 2026-12-19). The
same command on 2026-12-20, on a machine loaded with about 9 runnable processes on 8 cores, three
runs each, alternating: 0.26, 0.30, 0.31 million a second before the realign curve, the code kick
and freqstep were added, 0.31, 0.31, 0.30 million after (the curve and the kick cost nothing on a
file without them; the load, not the model, halves the figure against the 19th's); the
whole transistor loop deck takes about 6 s of CPU per simulated ns (5 ns a reference cycle), about
0.03 reference cycles a second, some 2e7 times slower. The ramp's default of four runs (heating and
cooling, each with both supply steps) simulated 8.09 million reference cycles in 19.0 s of CPU,
0.43 million a second (`--params tests/cases/model_params_tt.txt --scenario ramp`, 2026-12-21,
the machine loaded by the sign-off benches of other work).

## The logic bench

`model/src/logic_bench.cpp` closes the Verilated controller around the model on each parameter
file it is given; benches/logic.py builds it, runs it on tests/cases/model_params_{tt,slow,fast}.txt
and runs the logic's Icarus reset test. Its cases (each on every file, the replica 0.4 % fast):
cold start at N = 12..16 (locked under 100 us, no cal_fail, the band holds the target, each fine
code within one of its best, CM/FM/CR/FR/OFFSET/NDIV/STATUS read back, the trimmed main within
0.5 % of the replica, no slip for 20 us), the 10 ms ramp (no lol, no drop of locked or inj_en, no
slip, tracking steps taken and counted by TRK_CNT), 1 % steps of vdd and vddh down then up, a
reference jump of 4 % (outside the modelled lock range, checked) and back (lol each time, locked
again within 150 us, LOL_CNT = 2), register read-back of every read-write register with two
patterns, read-only registers unchanged by writes, manual mode driving codes and injection and
its exit locking again, cold starts at N = 12 and 16 at 12 reference frequencies from 0.97 to
1.025 times the file's (each fine code its ring's nearest or the one under it, OFFSET within one
code of the nearest codes' difference), two targets outside every band (above: the larger of 300 MHz and
1.1 fmax / 16 as reference; below: 0.9 fmin / 16), which must raise cal_fail, and three cases of
the lock detection and tracking: `false_lock_offset` (N = 16, injection held off the main ring and
the reference moved so that the free-running main sits 0.15 % above and then below the target:
locked must never rise, and cal_fail comes after the 32 lock windows, since the calibration never
reaches lock), `lol_beat` (N = 16, tracking off after lock, the reference moved just outside the
modelled lock range: lol must rise within ceil(2 / (T e)) + 2 windows, then the sequence locks
again) and `replica_stops_after_lock` (the replica's clock stopped 100 us after lock: for 300 us
the main stays locked with no lol, fm and fr move by at most one code, and FLAGS bit 0, tracking
refused a window, is set). No other case may raise cal_fail.
It prints each failed check as `* FAIL corner/case: what`, then `failures`, `calfail_raised`,
`checks`, `cases`. A failing check stays in as a listed miss (docs/failures/model-*.md).

## Definitions

- Phase against the reference: theta = phi_main - N rho, in ring UI, where phi_main is the main
  ring's phase accumulator (ring cycles) and rho the reference's phase (reference cycles, rho = n
  at the n-th rising edge, linear between edges). It is sampled at each injected reference edge
  at the instant of injection, just before the realignment (the worst point of the period).
- Phase error: theta minus its value at the first injected edge of the measured interval (the
  ramp's start, or the last edge before the step), so a static offset is not an error.
  `ramp_peak_phase_ui` is the largest |phase error| over the ramp.
- Step response: E_UI at K is the phase error at the K-th reference edge after the step (K = 0 is
  the first delayed edge). A delayed reference makes the ring lead it: E_0 = +X, and with a
  linear realignment E_K = X (1 - kappa)^K.
- The ramp's temperature directions: the locked rows ramp_phase and ramp_lock take the model
  bench's `ramp` with its defaults, so both directions, heating 0 to 105 C and cooling 105 to
  0 C, each with both supply directions: the larger peak and the larger lost-lock count of the
  four runs. (Until this definition the ramp heated only. On the parameter files of 61ce66c,
  model view, `build/model/emilc_model --params tests/cases/model_params_CORNER.txt --scenario
  ramp`, 2026-12-21: heating 0.046 / 0.060 / 0.048 UI, cooling 0.054 / 0.064 / 0.052 UI at tt /
  slow / fast, no lost lock.)
- `ramp_lost_lock`: the loss-of-lock events during the ramp: each rise of (lol = 1 or locked = 0
  or inj_en = 0) plus each cycle slip of the phase (the phase error moves 0.5 UI or more away from
  the whole number of cycles it was at).
- The ramp figures of the runs: `ramp_peak_phase_ui` = the largest peak of the runs and
  `ramp_lost_lock` = the largest count, each taken on its own, so the peak may come from one run
  and the count from another; `ramp_peak_dir`, `ramp_peak_temp_dir`, `ramp_lost_lock_dir` and
  `ramp_lost_lock_temp_dir` say which (0: a run of the other direction gives the same). (Until this definition the model reported the harder direction's
  figures, the one with more lost locks giving the peak too: docs/failures/model-ramp-direction.md.)
- Frequency-step response: with e_n the error that the realignment sees at the injection of
  reference edge n (the ring against its nearest edge, before the realignment) and n_s the step's
  edge, E_K = e(n_s + 1 + K) - e(n_s), K = 0, 1, .., each continued from E_(K-1) across whole
  cycles (E_(-1) = 0). It is taken from e and not from theta: theta's reference phase at the
  injection, rho = n + d / T, measures the fixed injection delay in the new period after the step
  and would add a constant N d (1/T_new - 1/T_old). Held, a period adds f T_new - N UI: e_(n+1) =
  e_n - g(e_n) + f T_new - N. With the linear realignment, delta = f (T_new - T_old) (negative
  for a faster reference: the ring lags):
  E_K = delta (1 - (1 - kappa)^(K+1)) / kappa, settled delta / kappa; with a curve E settles where
  g(e) = f T_new - N.

## Model equations (each in the source above the line that computes it)

- Ring oscillator (`RingOscillator`): dphi/dt = f(t),
  f = f_table(band, fine) (1 + tc1 dT + tc2 dT^2) (1 + kvdd (vdd - vdd0)) (1 + kvddh (vddh - vddh0))
  (1 + m) (1 + r dT), dT = T - t0, f_table linear in fine between the sampled codes, m the
  replica's mismatch and r its drift difference `--replica-drift-per-k` (both 0 for the main
  ring). The code table is measured at 0, 42, 85 and 127 of every band, at the codes nearest
  3.2 GHz, and (model bench) at both sides of every carry that the ramp's tracking crosses and
  at 63, 64 and 65 of the band in use: the DAC's own steps at those carries are in the table, and
  between measured codes it is a straight line. Integrated by Simpson's rule between events (exact for the piecewise-
  linear profiles up to their cubic terms).
- Ring start-up settling (`RingSettling`, the freqstep scenario only): from t_s (the step's edge)
  on, the main ring runs at (1 + s(t)) times the frequency above, s(t) = A / (f T_ref) (1 -
  exp(-(t - t_s) / (TAU T_ref))): its gain a period rises by A (1 - exp(-j / TAU)) UI, j periods
  on. The ring's bias and the HBTs' self-heating still settle for some 100 ns after its start
  (docs/failures/realign-lock-creep.md, model-freq-step-creep.md); the ramp, cold start, step and
  trimhold scenarios judge nothing within microseconds of a start and leave it off.
- Injector (`Injector`): on each rising reference edge with inj_en = 1 (as sampled at that edge),
  after inj_delay = inj_delay_s + inj_delay_per_v (vdd - vdd0) + inj_delay_per_k (T - t0), the
  main ring's phase error against its nearest edge, e = phi - round(phi), becomes e - g(e - delta),
  delta = `lock_phase_per_k` (T - t0) (0 when the file gives none): the lock point's drift with
  temperature, beside the delay's drift below. The model bench measures it as the locked phase
  at the curve's code at 0 C and at 105 C, each with the reference at the ring's free-running
  frequency there over N (no drift, so no pull), less the pulse path's delay d f in ring UI.
  - By the curve: when the file gives `realign E G` lines (a measured phase-transfer curve), g
    is linear between its points and through (0, 0), and held at its outermost value beyond the
    outermost points: g(e) = g(E_1) for e <= E_1, g(E_P) for e >= E_P (the pull does not grow
    past the measured range). The curve's own saturation is the lock-range bound: the largest
    frequency error that a period's pull can cancel is the curve's largest |g| on that side.
    `lock_range_pct` is not applied on top of a curve (it stays in the file for the record).
  - Linear in kappa: without a curve, g(e) = kappa clamp(e, -e_b, e_b) (the thesis "A Clock
    Multiplier Based on an Injection Locked Ring Oscillator", Section 2.4.2, the realignment
    theta_out = -kappa theta_e of its equation 39), e_b from the lock range below. The model
    prints `* realignment: linear in kappa (the file gives no realign curve)`.
  A free-running ring gains (f T_ref - N) UI a period; held, the steady error is where g(e)
  equals it: that divided by kappa on the linear path.
- Code kick: at each change of the main ring's fine code during tracking (the controller's
  `ready` high before and after the change, injection on), the main ring's phase takes an extra
  step phi += K s, s = sign(f_new - f_old) (a faster code makes the ring lead; the code's own
  direction where the two frequencies are equal). With a kick table (`kick` lines), K is the
  table's signed kick for the step's carry size b = popcount(fine_old xor fine_new) (the bits
  that change: 7 from 63 to 64) and direction (fine up or down): K > 0 moves the ring further
  the way the step moves it (an overshoot), K < 0 first the wrong way, as measured (the model
  bench, item 6: on the injected ring, the first phase after a step less the ideal step's own
  part, (f_new - f_old) times the time from the step to that edge, since no injection has acted
  on the new code yet). A size with no
  entry in that direction takes the nearest measured size above it (the kick grows with the
  highest bit that changes); a step larger than every measured size of its direction is an error
  (the scenario fails: "no kick measured for a fine step of B bits"). Without a table, K =
  `code_kick_ui` >= 0, the overshoot's worst case, in the step's own direction (and no kick where
  the frequencies are equal). Not applied in the cold start's search, in manual mode, or at a loss
  of lock (`ready` falls). No table and no `code_kick_ui` is no kick.
- Lock range (the linear path only): the same thesis, Section 2.4.1 and Section 3.3, say that the
  ring loses lock when its free-running frequency error exceeds the one-sided lock range. The
  model bounds the pull:
  the injection moves the phase by at most kappa e_b a period, e_b = min(0.5, 16 (L/100) / kappa)
  with L = `lock_range_pct` measured at N = 16. The largest frequency error that a period's pull
  can cancel is then kappa e_b UI a period, which is L % at N = 16 (the same injected charge a
  period, so 16 L / N % at another N). Without `lock_range_pct` e_b = 0.5: the linear
  realignment alone, whose own range is kappa / 2 UI a period.
- Dividers (`Divider32`): ckm and ckr are ring/32 square waves, a toggle each time the ring's
  phase passes a further 16 cycles (a backward realignment never untoggles).
- Reference and logic clock (`Reference`): rising edges every 1/f_ref, phase steps and frequency
  jumps at given times; clk = ref/2 toggles at every rising reference edge (it rises at every
  second), after the injector has sampled inj_en.
- Profiles (`Profile`): T(t), vdd(t), vddh(t) piecewise linear.
- Event queue (`Loop`): the next of {reference edge, injection, ckm toggle, ckr toggle, profile
  breakpoint, scenario action}; the Verilated controller is evaluated whenever one of its inputs
  changes. Ties go in that order.

## Parameter file (written by benches/model.py, read here)

Plain text, one item a line, `#` starts a comment, fields split by blanks, SI units. Keys:
`corner NAME`, `source NAME`, `f_ref_hz`, `t0_c`, `vdd0_v`, `vddh0_v`, `code BAND FINE F_HZ`
(bands 0..7, fine 0..127, fine 0 and 127 of every band present, f interpolated linearly in fine
between samples), `tc1_per_k`, `tc2_per_k2` (optional, 0), `kvdd_per_v`, `kvddh_per_v`, `kappa`
(0 < kappa < 2: the realignment's slope at the lock point, for the record and the linear path;
above 1 the injection over-pulls and the error alternates in sign as it shrinks),
`realign E_UI G_UI` (optional, repeated: the measured phase-transfer curve, e becomes e - g(e);
E strictly increasing from line to line, at least two points on each side of 0, |E| < 0.5, G of
the sign of E (0 only at E = 0), |G| <= 2 |E| + 0.02: an over-pull leaves no larger error than
it found), `inj_delay_s`, `inj_delay_per_v`,
`inj_delay_per_k`, `lock_range_pct` (optional, > 0; the linear path's bound, not applied with a
curve), `code_kick_ui` (optional, >= 0, default 0), `kick BITS DIR KICK_UI` (optional, repeated:
BITS 1..7, DIR `up` or `down`, |KICK_UI| < 0.5, each BITS and DIR once; not beside
`code_kick_ui`), `lock_phase_per_k` (optional, UI/K, default 0). Every key except `code`,
`realign` and `kick` appears at most once. `source` is one word: the views that the bench
simulated, read from the blocks' netlist beside the file as benchlib.views_beside reads it
(`schematic`, or for example `extracted_injector_and_ring,schematic_otherwise`). meas/loopfit.py
writes and reads every key but `kick` and `lock_phase_per_k`, which benches/model.py appends
(extra_lines) and leaves out before loopfit reads a file back (without_extra). meas/loopfit.py's format_params writes the curve from params["realign"] =
[(e_ui, g_ui), ...] (sorted by e) and `code_kick_ui` from params["code_kick_ui"]; its
read_params reads both back into the same keys and refuses what the model refuses. Unknown keys,
a missing required key, a repeated code, a field that is not a number, a missing or extra field,
a non-positive frequency or delay, a realign curve outside the rules above, a negative code kick,
are errors.
