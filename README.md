# EMILC: injection-locked ring clock multiplier on IHP SG13G2

EMILC multiplies a 200 MHz reference by N = 12 to 16 to 2.4 to 3.2 GHz and drives a 600 to
800 MHz fabric clock spine, for a network-switch chip on IHP's open SG13G2 process. A four-stage
differential HBT CML ring is realigned to each reference edge by an HBT current injector (an
injection-locked ring: no charge pump, no loop filter), so it stays locked while the die heats and
cools; an identical replica ring runs free and is counted, and its drift moves the main ring's
band and fine codes while the main ring stays injected.

```
 ref 200M --> pulsegen --pp/pn--> injector --> ring (main) --> cmldiv2 --> cmldiv2 --> cml2cmos --> spine --> t0..t7
              (en=inj_en)                      xp/xn  c,f codes     ring/2      ring/4   |
 pulsegen reft --> tspc_div2 --> clk (ref/2, logic clock)                                +--> tspc_div2 x3 --> ckm (ring/32)
                                 injector (idle, for equal loading)
                                    |
                        ring (replica, free) --> cmldiv2 --> cmldiv2 --> cml2cmos --> tspc_div2 x3 --> ckr (ring/32)
 bgr --> ib0..ib11 to every biased block      emilc_ctrl (logic, clk) <-- ckm, ckr ; --> codes, inj_en, flags
```

## Results

Every transistor figure is from the schematic (transistor netlists in `analog/`, ngspice 45 with
the kit's models and estimated wire loads); no layout exists yet. Model figures come from the C++
loop model (`model/`) on parameters that the model bench measures on the schematic at the same
corner. The logic's figures come from its RTL (Icarus, Verilator, Yosys). Unless a row says
otherwise, every figure below is from the CI rehearsal of 2fb326b: `bash .ci/run` on a clean clone
of that commit with an empty HOME, on this 8-core machine, 2026-12-20, which ended SIGNOFF OPEN
(every failed item on `signoff/pending`). The commits after it change docs and the pending
list's reasons, and move the curve run's KLU fallback onto benchlib's (the same test, the same
rerun, one note printed by bench_main; run on a real deck at slow, band 2 fine 67, and by the unit
tests, not in a whole CI). What is not met or not built is on `signoff/pending`, with its
reason; CI prints it.

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| lowest free-running frequency, all codes (schematic, tune bench) | at most 2.4 GHz | 1.827 GHz | 1.589 GHz | 2.128 GHz |
| highest free-running frequency, all codes (schematic, tune bench) | at least 3.2 GHz | 4.767 GHz | 4.183 GHz | 5.461 GHz |
| least adjacent-band overlap, % of the fine range (schematic, tune bench) | at least 50 % | 64.1 % | 66.8 % | 62.9 % |
| one fine LSB, every code of every band at tt and slow (schematic, `make tune`, 2026-12-19, `docs/sweeps/tune_tt.md` and `tune_slow.md`, on the ring's netlist as it is now and the earlier injector: monotonic over all 128 codes of every band); fast not yet swept code by code | at most 0.3 % | 0.191 to 0.244 % | 0.186 to 0.279 % | |
| lock range at N = 16, smaller side (schematic, lockrange bench) | at least 1.0 % at slow | | 1.5 % (1.5 above, 1.6 below, 0.1 % grid) | |
| replica match after trim, 0 C and 105 C, 10 fixed seeds (schematic, match bench) | at most 0.5 % | 0.036 to 0.298 % | 0.057 to 0.275 % | 0.055 to 0.194 % |
| duty at the eight taps, 10 samples and the plain run (schematic, spine bench) | 47 to 53 % | 49.26 to 50.88 % | 49.19 to 51.18 % | 49.04 to 50.37 % |
| tap-to-tap skew, stretch (schematic, spine bench; the row judges the plain run, 0.0 ps) | at most 15 ps | up to 7.4 ps (samples) | up to 10.3 ps | up to 5.3 ps |
| integrated rms jitter, 10 kHz to 100 MHz at a tap, an estimate (schematic, jitter bench) | at most 5 ps | 1.84 ps | 2.41 ps | 1.51 ps |
| logic bench failures (RTL around the model, the three corners' committed parameter files) | 0 | 0 | | |
| out-of-band case raises cal_fail (RTL around the model) | 1 | 1 | | |
| unknown outputs after reset (Icarus) | 0 | 0 | | |

Whole transistor loop at N = 16 (schematic, loop bench), and the loop model on the parameters
that the model bench measured on the blocks (model):

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| preset codes (band, fine), the logic's search (schematic) | | 4, 75: 3.1988 GHz | 5, 81: 3.1987 GHz | 3, 57: 3.1993 GHz |
| loop locked: start error, cycles in the last 20 periods, largest phase step there (schematic) | 1 | 1: 0.366 UI, 16, 0.0005 UI | 1: 0.351 UI, 16, 0.0012 UI | 1: 0.370 UI, 16, 0.0003 UI |
| power, both supplies, spine and taps included (schematic) | at most 90 mW at tt | 55.4 mW | 44.4 mW | 67.0 mW |
| reference spur at tap t0, stretch (schematic) | at most -35 dBc | -31.3 dBc | -30.6 dBc | -31.5 dBc |
| largest VCE of any HBT over the whole run (schematic; the project's bound) | at most 1.45 V | 1.279 V (xcvr.xqfp) | 1.161 V (xdm1.xqsp) | 1.316 V (xcvr.xqfn) |
| largest collector current per emitter (schematic; the project's bound) | at most 3 mA | 1.96 mA | 1.58 mA | 2.27 mA |
| kappa, the curve's slope at the lock point (schematic, model bench) | | 0.608 | 0.663 | 0.668 |
| lock range that the curve predicts, above / below (schematic, model bench) | | 1.96 / 2.25 % | 1.84 / 2.86 % | 2.07 / 1.62 % |
| model against transistors, response to a 0.1 UI reference phase step (loop bench) | at most 20 % | 7.47 % | 10.54 % | 5.10 % |
| model against transistors, response to a +-0.3 % reference frequency step, the worse step (model bench; the project's bound) | at most 20 % | 8.42 % | 19.65 % | 8.11 % |
| loss-of-lock events, 0 to 105 C in 10 ms with 1 % supply steps (model) | 0 | 0 | 0 | 0 |
| peak phase error through that ramp, the larger of the two supply directions (model) | at most 0.1 UI | 0.051 UI | 0.060 UI | 0.069 UI |
| cold start, reset release to lock (model) | at most 100 us | 76.8 us | 76.8 us | 76.8 us |

The ramp's peak phase error is met at every corner with 30 % margin or more: the injection
delay's drift fell from about 34 ps to 11 ps at slow (the pulse path) and the model realigns by
the measured curve. The frequency-step comparison at slow sits 0.35 points under its bound: after
the +0.3 % step the transistors' phase creeps back by about 0.0005 UI a period once settled (the
ring's frequency is still settling; `docs/failures/model-freq-step-fast.md`), which the model does
not have. Three faults are planted, and in the rehearsal each turned its row: the logic fault (a
read-data register left out of reset) gave 8 unknown output bits, the band-decoder fault the least overlap 27.4 % at fast (27.4 to 34.9 % over the three corners), and the
band-switch fault 882 loss-of-lock events at fast (model on the patched copy's schematic runs).

## The realignment: injector, pulse path, phase-transfer curve

- Injector (`analog/injector.sp`): a current-pulse window with a bandgap-referenced 2.0 mA tail,
  chosen against the injection methods that Section 3.2.1 of the thesis "A Clock Multiplier Based
  on an Injection Locked Ring Oscillator" weighs (edge replacement in stage 1 was weighed and not
  built: it changes the ring). A small CML predriver on pp/pn steers an Nx=2 HBT pair whose common
  emitter sits a base-emitter drop under vddh, so that no HBT of the injector sees more than about
  1.1 V of VCE, pulsing or idle (the earlier pair's dump transistor sat at 2.1 V, over the
  npn13G2's BVCEO of 1.6 V). Charge per pulse 208.9 / 206.1 / 200.4 fC at tt / slow / fast, the
  pulse 0.39 / 0.46 / 0.33 of a ring period (schematic, `scripts/devsim
  benches/blocks/injector_charge.sp CORNER`, 2026-12-20). With the reference 2 % under the
  free-running ring at slow (its frequency read where lock is judged) the ring held; 2 % over it,
  its phase alternated from period to period (`injector_pull.sp slow`, 2026-12-20). The side
  above is bounded by the shortest half-cycle of stage 1 that stage 2 passes (about 0.26 UI at
  slow), not by the injector's strength; three attempts and that analysis are in
  `docs/failures/injector-lock-range.md`. The kick stays on xp alone (a kick without a common-mode step needs a
  source above vddh or a standing current in both nodes), and it distorts the injected cycle: the
  spur at a tap stays about where it was in the whole loop (-31.3 dBc at tt against -31.6 with the
  earlier injector; `docs/failures/injector-spur.md`).
- Pulse path (`analog/pulsegen.sp`): the timing edge now passes five CMOS stages (two input
  inverters, one inverter, a transmission gate, the output NOR) and no RC; the width comes from a
  parallel RC path. Reference to pp 174 / 241 / 133 ps at tt / slow / fast (543 / 732 / 411 ps
  before), and its drift over 0 to 105 C with a 1 % vdd step 9.4 / 11.2 / 9.1 ps (at most 12 ps at
  slow; 36.4 ps before on the same deck), pp 99.8 to 143.3 ps wide over the seven combinations
  (schematic, `scripts/devsim benches/blocks/pulsegen_tb.sp` and `pulsegen_coef.sp`, the present
  injector as the load, 2026-12-20; pn at fast is 92.8 ps, 1.2 ps under 30 % of a ring period).
- Safe area: every HBT of the top level over the whole transistor loop, at every corner, is held
  by two rows of the project's own (`hbt_vce`: VCE at most 1.45 V, BVCEO less 0.15 V; `hbt_ic`: at
  most 3 mA per emitter), measured by the loop bench (`vce_max_v`, `ic_max_ma_per_nx`, the device
  named). The CML dividers' clock followers share a collector node 0.3 V under vddh for the same
  reason (`analog/cmldiv2.sp`).
- Phase-transfer curve (`meas/realign.py`, benches/model.py `kappa_run`): the pulse generator,
  injector and ring lock to the reference, then take phase steps of +0.42 and -0.42 UI and a
  small one (and, where those left too few lag-side errors near the lock point, a small one the
  other way), each decay read edge by edge in one ngspice session; each decay gives the pull of
  one injection g(e) against the error. The model realigns by that curve (e becomes e - g(e),
  interpolated), and kappa is its slope at the lock point; its lock range, the largest pull each
  side, is printed beside it. `docs/img/realign_tt.png` shows the curve of a development run at
  tt. The jitter bench takes its kappa from the same module (`realign.decay_slope`) on its own
  0.02 UI step, the slope at its own lock point with no detuning (0.757 / 0.871 / 0.864 at tt /
  slow / fast), since the estimate needs the small-signal transfer there; the model bench's kappa
  is the curve's slope within 0.1 UI of its lock point at the 200 MHz reference (0.608 / 0.663 /
  0.668). The curve takes a small step each way at every corner (+0.1 and -0.08 UI) besides the
  two of 0.42 UI.
- The model against the transistors on a reference frequency step (+-0.3 % while locked, the
  pulse generator, injector and ring at the model bench's code, two sessions beside the curve
  run): `model_freq_error_pct`, bounded at 20 % by the project's row `model_freq`.
- Not built or not met, on `signoff/pending`: the fine DAC whose bits switch together (four
  drivers tried, `docs/failures/ring-fine-step-kick.md`: the third met the code-kick bound at tt,
  but the third and fourth leave the ring deck with no operating point at several codes at slow;
  `make kick` runs the kick bench), the lock range's 2 % aim and the spur's -40 dBc aim.

## The reference input

The reference pin takes a 1.2 V CMOS square wave at 200 MHz with 10-90 % edges of 1.5 ns or
faster, steady from edge to edge. The pulse generator squares the reference with two inverters
before both of its paths, so a slow edge moves both pulse edges alike: from 40 ps to 1.5 ns edges
the pulse shrinks by about 6 ps (slow: 144.0 to 138.2 ps), and the injection delay follows the
edge rate, so a reference whose edge rate wanders moves the output phase (schematic,
`scripts/devsim benches/blocks/pulsegen_edge.sp CORNER` at tt, slow, fast, ss_bcs and ff_wcs,
2026-12-20, with the earlier injector's HBT bases as the load; at fast a 2.0 ns triangle
wave gives a 93.7 ps pulse, just under 30 % of a ring period).

## The controller and the loop model

- The controller `emilc_ctrl` (`rtl/`, SystemVerilog; register map and start-up sequence in
  `docs/registers.md`): start-up sequencer, binary band search with the fine code at mid-scale,
  fine search of the main ring (injection off) and of the replica at once, offset trim (main
  minus replica), injection, lock detection, background tracking that holds the replica at its
  calibrated frequency with the main at the replica's code plus the offset, loss of lock and
  recovery, calibration failure. Yosys (`read_slang`, `synth`, sg13g2_stdcell typical): 3845
  cells, 588 flip-flops, no latch, 61203 um2 of cell area (`make synth`, 2026-12-19, after the
  sequencer's restart actions were written once; a Yosys equivalence proof of the sequencer
  before and after, `equiv_induct`, held for every register). Its Icarus benches and the reset
  test: `make rtl-test`.
- The loop model (`model/`, C++17, `model/README.md`): an event-driven simulator around the
  Verilated controller; each ring a phase accumulator at f(band, fine, T, vdd, vddh) from the
  measured code table and coefficients, realigned at each injected reference edge by the measured
  phase-transfer curve (e becomes e - g(e); with no curve in its parameter file, by kappa: Section
  2.4.2 of the thesis "A Clock Multiplier Based on an Injection Locked Ring Oscillator"); ckm and
  ckr are ring/32 edges into the controller. Its ramp reports the larger peak phase error and the
  larger count of lost locks of the two supply-step directions, each on its own; a tracking step
  of the fine code can carry a measured phase kick (`code_kick_ui`); a `freqstep` scenario steps
  the reference frequency while locked. Speed: about 0.73 million simulated reference
  cycles per CPU second, against about 0.03 for the whole transistor loop in ngspice (model:
  `build/model/emilc_model --scenario ramp` on a placeholder parameter file, 2026-12-19;
  transistors: the loop bench's whole run, about 36 reference periods in some 20 CPU-minutes).

## CI time

CPU minutes of each bench's ngspice runs, as the benches print them (schematic; the CI rehearsal
of 2fb326b on this 8-core machine, 2026-12-20, whose first 9 minutes shared the machine with the
fault runs of the rehearsal of f78a8ef). Each bench makes all its own runs: the specification's
table of blocks and benches says that benches share no results and keep no cache
(`docs/failures/ci-shared-bench-results.md`).

| bench | runs in CI | CPU minutes in all |
|---|---|---|
| tune (sampled codes) | 3 | 17 |
| match (10 samples a corner) | 30 | 49 |
| spine (10 samples and one plain run a corner) | 33 | 30 |
| model (code table, coefficients, the curve run, the two frequency steps, delay; the model) | 3 | 79 |
| loop (search, the curve run at the loop's codes, the whole loop; code table beside it) | 3 | 105 |
| lockrange (slow only) | 1 | 19 |
| jitter | 3 | 21 |
| logic (no ngspice: Verilator build, cases, Icarus) | 1 | 0 |
| faults (the model bench on a patched copy at three corners, the tune bench on another, the logic bench on a third) | 7 | not printed by signoff |

The rehearsal took 54.8 minutes of wall time (3290 s, SIGNOFF OPEN): its spec check
42.7 minutes (2559 s), its fault runs 10.3 minutes (616 s). The rehearsal of
f78a8ef (the same benches, a wider injection pulse) took 60.3 minutes (3620 s; spec check, then
fault runs of 820 s), and the landing CI of f4bb9a9 92.5 minutes (5550 s). What took it from 92
to about 60 minutes: every bench's ring decks run on ngspice's KLU solver, 9 to 32 % less CPU
than the default sparse solver on the same decks, and where KLU finds no operating point (at some
codes and samples at slow and fast) the whole session runs again from its start on the sparse
solver and the bench prints a line that says so (benchlib.klu_session, run_ngspice_klu; the
jitter bench's decks gained under 10 % and stay on the sparse solver). The project's aim of 80
minutes is met; the specification's aim of 30 is not (`docs/failures/ci-time-aim.md`): the loop
bench's chain (some 35 CPU minutes a corner, one run after another) and the fault phase's model
bench, which starts only after the spec check, bound it.

Every bench run starts at once (`signoff run -j 96`) and waits for a slot of one ngspice pool of 8
(benches/benchlib.py): each waiter holds a locked ticket and blocks on the slots of its class, the
loop's chain first (a slot kept for each live chain), then the runs of the benches whose runs
follow one another (the model bench's block measurements, lockrange, jitter), then the
independent runs (the match and spine samples, the tune bench's bands), each class first come,
first served.

## Set-up and the two commands

The project needs the tools of this kind of machine: ngspice 45 with the kit's OSDI models, the
IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++
(the machine's is 12.4; the model is C++17, built without -march=native), Python 3 with NumPy,
and **`signoff`**, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not
a sign-off.

On a fresh machine, each of these does all its own set-up (both install the Python packages the
project imports, through `make setup`):

    make loop        # the main job: the whole transistor loop at typical; prints locked, power_mw,
                     # ref_spur_dbc and model_error_pct, and writes docs/img/lock_tt.png
    bash .ci/run     # the tests: installs, runs `make test` (the unit tests of the measurements,
                     # the RTL benches and reset test, the model's own tests, then `signoff run`
                     # whole on each configuration in signoff/) and prints signoff/pending

Other targets: `make tune` (the full 8 x 128 tuning sweep, recorded in `docs/sweeps/`: at tt so
and slow so far, some 45 minutes of the whole machine a corner; `TUNE_CORNERS=tt make tune` runs one corner;
CI runs sampled codes), `make unit`, `make rtl-test`, `make reset-test`, `make synth`, `make model`,
`make model-test`, `make logic-bench`, `make kick` (the code-kick bench, outside the sign-off for
now, at KICK_CORNERS on a copy of the configuration with its row), `make model-sweep` (a 1 ms temperature sweep in the model,
recorded in `model/results/`), `make model-cases` (the logic bench's parameter files from the
model bench).

## Layout of the project

- `analog/` one block a file, hand-written SPICE subcircuits on kit devices (sg13_lv, sg13_hv,
  npn13G2, rppd, cap_cmim) whose comments give the topology and the reason for each size;
  `analog/emilc_top.sp` wires them and is included by the decks. `docs/interfaces.md` gives the
  levels, bias, loads, the one table of wire estimates and the power budgets that blocks share.
- `benches/*.py` the signed-off benches (command benches that build their ngspice decks around
  the corner's models and netlist that signoff hands them): tune, lockrange, match, model, loop,
  spine, jitter, logic, and kick (the code-kick bench, run by `make kick` on a copy of the
  configuration until the fine DAC it guards is built); `benches/benchlib.py` the code they have in common, among it the
  machine-wide pool of ngspice runs (each bench makes all its own runs: benches share no
  results). `benches/blocks/` development decks of each block, run with
  `scripts/devsim DECK [tt|slow|fast|ss_wcs|ss_bcs|ff_wcs|ff_bcs]`; `benches/behavioural/` the
  behavioural loop that came first (not signed off).
- `rtl/` the controller; `tests/rtl/` its Icarus benches and reset test.
- `model/` the C++ loop model and the logic bench's program, with their own tests.
- `meas/` the measurements (among them `realign.py`, the phase-transfer curve, and `kick.py`,
  the code kick), with their tests in `tests/` and test inputs in `tests/cases/`;
  `tests/faults/` the planted faults (patches applied to a copy by the sign-off).
- `signoff/emilc.toml` the sign-off configuration; it includes the specification's locked limits,
  `signoff/emilc.limits.toml` (the locked limits of the drawn ring and injector are copied beside
  it for the layout that comes later). `signoff/pending` the open items.
- `docs/failures/` a note for each design failure met: what failed, its cause, its fix.

## How the loop is started in the bench

The loop bench finds the preset codes the way the logic does (`rtl/emilc_search.sv`, meas/lockmatch.py
`code_search`): the binary band search at the middle fine code, ending on the nearer of b and b + 1,
then the fine code by interpolation and a check of its neighbour on the target's other side, on the
free-running ring in its loop loads. The phase-transfer curve run at those codes (the pulse
generator, injector and ring locked to the same 200 MHz reference) gives the phase the ring
settles at and the curve that the comparison's model uses. The whole-loop run pauses before its
periodic reference starts, reads the free-running ring's phase, and sets the reference's delay so
that the first injected edge meets a phase error of 0.35 ring UI with the ring early
(`docs/failures/loop-start-side.md`, `loop-start-phase-guess.md`), runs 8 periods, steps the
reference phase by 0.1 UI, runs 6 more, and judges the last 20. The lock figure is 1 only when the
start error is at least 0.25 UI, every one of the last 20 reference periods holds exactly 16 ring
cycles, and the ring's phase against the reference moves by at most 0.01 UI from one of those
periods to the next. `model_error_pct` compares the per-cycle response to the step with the
model's (the curve and kappa from the curve run at the loop's own codes, not fitted to this run).
