# EMILC: injection-locked ring clock multiplier on IHP SG13G2

EMILC multiplies a 200 MHz reference by N = 12 to 16 to 2.4 to 3.2 GHz and drives a 600 to
800 MHz fabric clock spine with eight taps, for a network-switch chip on IHP's open SG13G2
process. A four-stage differential HBT CML ring is realigned to each reference edge by an HBT
current injector (an injection-locked ring: no charge pump, no loop filter), so it stays locked
while the die heats and cools; an identical replica ring runs free and is counted, and its drift
moves the main ring's band and fine codes while the main ring stays injected. A SystemVerilog
controller calibrates both rings, turns injection on, judges lock and loss of lock, and tracks
the drift. Pins, modes, registers, start-up and power by block: the datasheet (`docs/datasheet.md`).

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

<!-- results table: scripts/results_table.py -->

The CI rehearsal of dba02b6 (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-22, on this
8-core machine with no other simulation beside it: 79.2 minutes, every check of the sign-off in,
the DAC-driver fault too; SIGNOFF OPEN on `signoff/emilc.toml`, 58 of 58 spec items passed, faults
3 of 5 caught and the two listed misses open; SIGNOFF PASS on `signoff/ring.toml` and
`signoff/injector.toml`, whose layout fault LVS caught; the own tests 916 passed, rtl-test 530
checks, 0 failed). The commits after it change documents, and code in form only (the two
stderr writes of `benches/benchlib.py` in one writer, a blank line of a test; the same output, the
unit tests pass). The CI of cc21afd, which holds those commits (`bash .ci/run` on a clean clone
with an empty HOME, 2026-12-22 from 22:56 UTC, no other simulation beside it), ended SIGNOFF
OPEN with the same verdicts in 78.4 minutes, and `scripts/results_table.py` on its folders gives
the table below row for row.

Sign-off run of dba02b6 (`signoff run`, report.json of 2026-12-22 10:03 UTC): emilc SIGNOFF OPEN, emilc_ring SIGNOFF PASS, injector SIGNOFF PASS. Made by scripts/results_table.py; views as that script decides them.

| Row (figure) | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| **emilc** | | | | | | |
| `range_low` (tune.fmin_ghz) | at most 2.4 GHz | 1.9579 | 1.6193 | 2.3595 | extracted injector and ring, schematic otherwise | met |
| `range_high` (tune.fmax_ghz) | at least 3.2 GHz | 4.2284 | 3.6917 | 4.8253 | extracted injector and ring, schematic otherwise | met |
| `band_overlap` (tune.overlap_pct_of_fine) | at least 50 % | 59.3608 | 59.0664 | 65.5341 | extracted injector and ring, schematic otherwise | met |
| `lock_range` (lockrange.range_pct) | at least 1 % | - | 1.5 | - | extracted injector and ring, schematic otherwise | met |
| `replica_match` (match.residual_pct) | at most 0.5 %, 10 mismatch samples | 0.266 (greatest of 10 samples) | 0.1726 (greatest of 10 samples) | 0.2369 (greatest of 10 samples) | extracted injector and ring, schematic otherwise | met |
| `ramp_lock` (model.ramp_lost_lock) | at most 0 | 0.0 | 0.0 | 0.0 | model (parameters measured on extracted injector and ring, schematic otherwise) | met |
| `ramp_phase` (model.ramp_peak_phase_ui) | at most 0.1 UI | 0.0366568 | 0.0430181 | 0.038155 | model (parameters measured on extracted injector and ring, schematic otherwise) | met |
| `cold_start` (model.coldstart_us) | at most 100 us | 87.0187 | 87.0187 | 87.0187 | model (parameters measured on extracted injector and ring, schematic otherwise) | met |
| `jitter` (jitter.rms_ps) | at most 5 ps | 1.6648 | 2.1068 | 1.4093 | extracted injector and ring, schematic otherwise | met |
| `duty_low` (spine.duty_min_pct) | at least 47 %, 10 mismatch samples | 49.2599 (least of 10 samples) | 49.1929 (least of 10 samples) | 49.039 (least of 10 samples) | schematic | met |
| `duty_high` (spine.duty_max_pct) | at most 53 %, 10 mismatch samples | 50.8822 (greatest of 10 samples) | 51.1821 (greatest of 10 samples) | 50.3707 (greatest of 10 samples) | schematic | met |
| `power` (loop.power_mw) | at most 90 mW | 54.769 | - | - | extracted injector and ring, schematic otherwise | met |
| `ref_spur` (loop.ref_spur_dbc) | at most -35 dBc (stretch: gates nothing) | -48.89 | -64.23 | -51.83 | extracted injector and ring, schematic otherwise | stretch: met on the schematic |
| `tap_skew` (spine.skew_ps) | at most 15 ps (stretch: gates nothing) | 0.0 | 0.0 | 0.0 | schematic | stretch: met on the schematic |
| `lock_typical` (loop.locked) | at least 1 | 1.0 | - | - | extracted injector and ring, schematic otherwise | met |
| `lock_corners` (loop.locked) | at least 1 | 1.0 | 1.0 | 1.0 | extracted injector and ring, schematic otherwise | met |
| `model_agreement` (loop.model_error_pct) | at most 20 % | 0.73 | 1.09 | 1.47 | model against extracted injector and ring, schematic otherwise | met |
| `logic_bench` (logic.failures) | at most 0 | one run: 0.0 | - | - | model (RTL around the C++ loop model) | met |
| `logic_calfail` (logic.calfail_raised) | at least 1 | one run: 1.0 | - | - | model (RTL around the C++ loop model) | met |
| `logic_reset` (logic.reset_unknown_outputs) | at most 0 | one run: 0.0 | - | - | model (RTL around the C++ loop model) | met |
| `flow_setup_slow` (flow.setup_slack_slow_ns) | at least 0 ns | one run: 0.3934 | - | - | routed layout | met |
| `flow_hold_slow` (flow.hold_slack_slow_ns) | at least 0 ns | one run: 0.1615 | - | - | routed layout | met |
| `flow_setup_fast` (flow.setup_slack_fast_ns) | at least 0 ns | one run: 0.7024 | - | - | routed layout | met |
| `flow_hold_fast` (flow.hold_slack_fast_ns) | at least 0 ns | one run: 0.0414 | - | - | routed layout | met |
| `flow_route` (flow.route_violations) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_antenna` (flow.antenna_violations) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_derate` (flow.derate_pct) | at least 5 % | one run: 5.0 | - | - | routed layout | met |
| `hbt_vce` (loop.vce_max_v) | at most 1.45 V | 1.279 | 1.1924 | 1.3328 | extracted injector and ring, schematic otherwise | met |
| `hbt_ic` (loop.ic_max_ma_per_nx) | at most 3 mA | 1.3745 | 1.3864 | 1.5008 | extracted injector and ring, schematic otherwise | met |
| `model_freq` (loop.model_freq_error_pct) | at most 20 % | 7.51 | 2.64 | 2.34 | extracted injector and ring, schematic otherwise | met |
| `code_kick` (model.code_kick_ui) | at most 0.02 UI | 0.00753 | 0.0 | 0.01416 | extracted injector and ring, schematic otherwise | met |
| `drift_lost_lock` (model.drift_lost_lock) | at most 0 | 0.0 | 0.0 | 0.0 | model (parameters measured on extracted injector and ring, schematic otherwise) | met |
| `drift_peak_phase_ui` (model.drift_peak_phase_ui) | at most 0.1 UI (stretch: gates nothing) | 0.170356 | 0.164317 | 0.104479 | model (parameters measured on extracted injector and ring, schematic otherwise) | stretch: missed on the schematic |
| `band_step` (tune.band_step_min_pct) | at least 5 % | 6.0098 | 5.2658 | 5.7343 | extracted injector and ring, schematic otherwise | met |
| `fine_lsb` (tune.lsb_max_pct) | at most 0.3 % | 0.2482 | 0.2754 | 0.2396 | extracted injector and ring, schematic otherwise | met |
| `dac_match` (dacmm.carry_step_m3s_pct) | at most 0.3 % | 0.2967 | - | - | extracted injector and ring, schematic otherwise | met |
| `dac_monotonic` (dacmm.nonmonotonic_samples) | at most 0 | 0.0 | - | - | extracted injector and ring, schematic otherwise | met |
| `flow_sync_setup_slow` (flow.setup_slack_sync_slow_ns) | at least 0 ns | one run: 0.3934 | - | - | routed layout | met |
| `flow_gray_setup_slow` (flow.setup_slack_gray_slow_ns) | at least 0 ns | one run: 5.1048 | - | - | routed layout | met |
| `flow_logic_setup_slow` (flow.setup_slack_logic_slow_ns) | at least 0 ns | one run: 1.3459 | - | - | routed layout | met |
| `flow_logic_hold_slow` (flow.hold_slack_logic_slow_ns) | at least 0 ns | one run: 0.2402 | - | - | routed layout | met |
| `flow_sync_hold_slow` (flow.hold_slack_sync_slow_ns) | at least 0 ns | one run: 0.1615 | - | - | routed layout | met |
| `flow_reset_recovery_slow` (flow.recovery_slack_slow_ns) | at least 0 ns | one run: 4.2492 | - | - | routed layout | met |
| `flow_reset_removal_slow` (flow.removal_slack_slow_ns) | at least 0 ns | one run: 0.4843 | - | - | routed layout | met |
| `flow_sync_setup_fast` (flow.setup_slack_sync_fast_ns) | at least 0 ns | one run: 0.7024 | - | - | routed layout | met |
| `flow_gray_setup_fast` (flow.setup_slack_gray_fast_ns) | at least 0 ns | one run: 5.4409 | - | - | routed layout | met |
| `flow_logic_setup_fast` (flow.setup_slack_logic_fast_ns) | at least 0 ns | one run: 4.9502 | - | - | routed layout | met |
| `flow_logic_hold_fast` (flow.hold_slack_logic_fast_ns) | at least 0 ns | one run: 0.056 | - | - | routed layout | met |
| `flow_sync_hold_fast` (flow.hold_slack_sync_fast_ns) | at least 0 ns | one run: 0.0414 | - | - | routed layout | met |
| `flow_reset_recovery_fast` (flow.recovery_slack_fast_ns) | at least 0 ns | one run: 5.3741 | - | - | routed layout | met |
| `flow_reset_removal_fast` (flow.removal_slack_fast_ns) | at least 0 ns | one run: 0.1599 | - | - | routed layout | met |
| `flow_unconstrained` (flow.unconstrained_endpoints) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_timing_checks` (flow.timing_check_warnings) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_slew` (flow.slew_violations) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_cap` (flow.cap_violations) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_fanout` (flow.fanout_violations) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_reset_flops` (flow.non_reset_flops) | at most 0 | one run: 0.0 | - | - | routed layout | met |
| `flow_derate_data` (flow.derate_data_pct) | at least 5 % | one run: 5.0 | - | - | routed layout | met |
| `flow_derate_clock` (flow.derate_clock_pct) | at least 5 % | one run: 5.0 | - | - | routed layout | met |
| `flow_ring_period` (flow.ring_period_ns) | at most 10 ns | one run: 6.3 | - | - | routed layout | met |
| `ring_fmax_greatest` (tune.fmax_ghz) | at most 4.837 GHz (stretch: gates nothing) | 4.2284 | 3.6917 | 4.8253 | extracted injector and ring, schematic otherwise | stretch: met on the schematic |
| `tap_spur` (loop.ref_spur_dbc) | at most -40 dBc | -48.89 | -64.23 | -51.83 | extracted injector and ring, schematic otherwise | met |
| goal `ring_clock_period_margin_ns` | at least 0 | 0.0159162 (over the corners) |  |  | formula of rows: 32 / (1.05 * spec.ring_fmax_greatest) - spec.flow_ring_period | met |
| **emilc_ring** | | | | | | |
| `ring_reach_extracted` (ringx.fmax_ghz) | at least 3.2 GHz | 4.2406 | 3.6834 | 4.8833 | extracted ring, schematic otherwise | met |
| DRC of `ring` | no violation | no violation |  |  | layout | met |
| LVS of `ring` | matches the schematic | 342 devices and 17 ports match |  |  | layout | met |
| **injector** | | | | | | |
| `inj_charge_extracted` (injx.charge_fc) | at least 100 fC | 181.0903 | 164.9801 | 166.2255 | extracted injector, schematic otherwise | met |
| DRC of `injector` | no violation | no violation |  |  | layout | met |
| LVS of `injector` | matches the schematic | 16 devices and 7 ports match |  |  | layout | met |

The spur rows (ref_spur, tap_spur) are of one start state of the CML dividers at each corner,
which is chance at power-up: in the state in which the injected cycle reaches the taps, row
tap_spur fails at fast (-38.8 dBc at t0 at N = 16; development decks of the whole top level on
the circuits of dba02b6, 2026-12-22, extracted ring and injector:
`docs/failures/spur-divider-start-state.md`, and the datasheet's section 14, "The spur aim").

Faults (each a slip planted in a copy of the project; the sign-off must see it turn its row), in
that rehearsal: the logic fault (a read-data register left out of reset) gave 8 unknown output
bits (row logic_reset); the band-decoder slip (band 6 runs as band 7) turned band_step (least step
0.0027 / 0.0005 / 0.0022 % at tt / slow / fast) but not band_overlap (58.84 / 59.07 / 58.06 %,
a listed miss); the band switches drawn at l = 1 um gave no figure at tt and fast (the lock point
at 0 C, resp. 105 C, still moving by 0.0033 to 0.0062 UI a period after its 12 edges, against
the 0.004 UI of a settled lock, so the model bench ended without figures: a crash is no catch)
and no lost lock at slow, a listed miss; the DAC-driver slip (bit 6's line drivers at one unit in
place of eight, schematic and layout script alike) turned code_kick at every corner (code_kick_ui
0.0966 / 0.1792 / 0.0473 UI at tt / slow / fast against 0.0075 / 0 / 0.0142 without it; ramp_phase
does not move: no corner's ramp crosses 63/64); the layout fault of the injector (a Via1 row left
out) was caught by LVS.


The table above is made by `python3 scripts/results_table.py` from one sign-off run's folders
(`build/signoff/emilc`, `build/signoff/emilc_ring`, `build/signoff/injector`: each `report.json`
and the `spec/values.csv` beside it), and the line above it names that run. It holds every row of
`signoff/emilc.toml` (the specification's locked limits included), of the drawn ring's and
injector's configurations (`signoff/ring.toml`, `signoff/injector.toml`) and the goal that relates
two rows, each with its limit, its figure at tt / slow / fast (the worst sample where a row takes
mismatch samples) and its view. The view comes from the row's bench: the blocks that signoff
handed that bench at that corner (its `cells.spice`: "extracted ring and injector, schematic
otherwise", or "schematic"); the model bench's figures are the C++ loop model's on parameters that
the same bench measured on those blocks ("model"), two figures compare the model with the
transistors ("model against ..."), the logic bench is the RTL around the model, and the flow
bench the routed controller (OpenSTA on OpenROAD's layout and extraction). What is not met or not
built is on `signoff/pending`, each row with its reason; the CI prints it.

The main ring and the injector are drawn (`layout/`, KLayout's Python module with the kit's
PCells, where the specification asks for Magic's device generators: Magic's npn13G2 generator
gives GDS that the kit's DRC deck refuses; `signoff/pending`); every bench simulates their
extractions (Magic, capacitance only). The other blocks are
schematics (`analog/`, ngspice 45 with the kit's models and estimated wire loads). No silicon
exists, and the top level is not drawn.

Pictures (`docs/img/`): `tune_tt.png` (the tuning curves at tt, sampled codes), `lock_tt.png` (the
whole transistor loop at tt) and `spur_pattern_tt.png` (the spur split at tt) are of the CI
rehearsal of dba02b6 (extracted ring and injector; made from its run folders by
`benches/plot_tune.py`, `benches/plot_loop.py` and `scripts/plot_spur_pattern.py`);
`realign_tt.png` (a phase-transfer curve) and `phase_noise_tt.png` are of earlier runs, each named
in the datasheet's caption; `ring_layout.png` and `injector_layout.png` come from `make layout`, of
the present layout scripts.

## Set-up and the two commands

The project needs the tools of this kind of machine: ngspice 45 with the kit's OSDI models, the
IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++
(the model is C++17, built without -march=native), Python 3, KLayout's Python module in
`$PYTHON_EXE` (the layout scripts), Magic and Netgen (the extraction and LVS that signoff runs),
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the controller's flow), and **`signoff`**,
the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

On a fresh clone each of these does all its own set-up: the Python packages that the project
imports (`make setup`: numpy, pytest, matplotlib), then the drawn blocks' GDS and extractions
(`make layout`, about a minute) before any bench:

    make loop        # the main job: the whole transistor loop at typical; prints locked, power_mw,
                     # ref_spur_dbc and model_error_pct, and writes docs/img/lock_tt.png
    bash .ci/run     # the tests: installs, runs `make test` (the unit tests of the measurements,
                     # the RTL benches and reset test, the model's own tests, beside `signoff run`
                     # whole on each configuration in signoff/) and prints signoff/pending

`make loop` runs one bench at one corner (the loop bench took 130 ngspice CPU minutes over its
three corners in the CI run of 590ff5f, 2026-12-22); `bash .ci/run` takes the whole 8-core machine for the time in "CI time" below.
Every make target that runs a bench makes `setup` and `layout` first (`tests/test_make_needs.py`
checks that on a copy of the tree without `build/`).

## What signoff judges

`signoff` reads a configuration (`signoff/NAME.toml`, which includes the specification's locked
limits `signoff/NAME.limits.toml`), runs its benches at every corner (tt; slow: ss MOS, wcs
passives and HBT, 1.14 V / 2.375 V, 105 C; fast: ff, bcs, 1.26 V / 2.625 V, 0 C) and judges each
row of the specification and of the project's own bounds (`[[spec]]` rows of
`signoff/emilc.toml`), the goals (a formula of rows), DRC, LVS and extraction of the drawn
blocks, and the planted faults (`[[fault]]`: each slip, patched into a copy of the project, must
turn its row). It writes `build/signoff/NAME/report.json` and the tables under `spec/`.
`signoff sim signoff/emilc.toml BENCH --corner tt` runs one bench while designing, exactly as the
sign-off does. A check that can't run fails; nothing in the project wraps or repeats signoff's
checks.

Other make targets: `make unit` (the unit tests), `make layout`, `make tune` (every code of every
band, `docs/sweeps/`; some 45 minutes of the whole machine a corner, `TUNE_CORNERS=tt` for one),
`make loops` (the whole loop at N = 12, 14 and at 0 / 105 C), `make mismatch` (30 fixed-seed
samples of the match and spine benches at tt), `make sweep` (the model's 1 ms temperature
sweeps), `make model-cases` (the logic bench's parameter files from the model bench), `make
model-carries` (the model bench at MODEL_CORNERS, carries included, as the sign-off runs it), `make flow` (the
controller through the stock OpenROAD flow), `make synth`, `make rtl-test`, `make reset-test`,
`make model`, `make model-test`, `make logic-bench`. Each records what it ran in `docs/sweeps/`
or its run folder, with its command; `scripts/watch` shows each run's progress on the terminal.

## Layout of the project

- `analog/` one block a file, SPICE subcircuits on kit devices (sg13_lv, sg13_hv, npn13G2, rppd,
  cap_cmim) whose comments give the topology and each size's reason; `analog/emilc_top.sp` wires
  them. `docs/interfaces.md` gives the levels, bias, loads, wire estimates and power budgets.
- `benches/*.py` the signed-off benches (command benches that build their ngspice decks around
  the corner's models and netlist that signoff hands them): tune, lockrange, match, model, loop,
  spine, jitter, logic, dacmm, ringx, injx; `benches/benchlib.py` what they share, among it
  the machine-wide pool of ngspice runs. Benches share no results and keep no cache.
  `benches/blocks/` development decks (`scripts/devsim DECK CORNER`).
- `layout/` the drawn blocks' scripts (`ring.py`, `injector.py`) and `merge_parallel.py`, which
  merges an extraction's parallel MOS fingers into one instance each (exact for the kit's PSP).
- `rtl/` the controller; `tests/rtl/` its Icarus benches and reset test.
- `model/` the C++ loop model and the logic bench's program, with their own tests.
- `meas/` the measurements, with their tests in `tests/` and test inputs in `tests/cases/`;
  `tests/faults/` the planted faults.
- `flow/` the controller's OpenROAD configuration, constraints (`constraint.sdc`) and reports.
- `signoff/` the configurations, the locked limits and `pending`; `scripts/results_table.py` the
  table of results above.
- `docs/failures/` a note for each design failure met: what failed, its cause, its fix.

## How the loop is started in the bench

The loop bench finds the preset codes the way the logic does (`rtl/emilc_search.sv`,
`meas/lockmatch.py` code_search): the binary band search at the middle fine code, ending on the
nearer of b and b + 1, then the fine code by interpolation and a check of its neighbour on the
target's other side, on the free-running ring in its loop loads. The phase-transfer curve run at
those codes (pulse generator, injector and ring locked to the same 200 MHz reference) gives the
phase the ring settles at and the curve that the comparison's model uses. The whole-loop run
pauses before its periodic reference starts, reads the free-running ring's phase, and sets the
reference's delay so that the first injected edge meets a phase error of 0.35 ring UI with the
ring early (`docs/failures/loop-start-side.md`), runs 8 periods, steps the reference phase by 0.1
UI, runs 6 more, and judges the last 20. The lock figure is 1 only when the start error is at
least 0.25 UI, every one of the last 20 reference periods holds exactly 16 ring cycles, and the
ring's phase against the reference moves by at most 0.01 UI from one of those periods to the
next. `model_error_pct` compares the per-cycle response to the step with the model's (the curve
and kappa from the curve run at the loop's own codes, not fitted to this run). Where the whole top
level's operating point is found on neither solver with the replica at the main's codes, the
bench runs again with the replica at the controller's reset codes (band 4 fine 64) and prints a
line that says so (`docs/failures/loop-whole-op-replica-codes.md`).

## The model

The loop model (`model/`, C++17, `model/README.md`) is an event-driven simulator around the
Verilated controller: each ring a phase accumulator at f(band, fine, T, vdd, vddh) from the code
table and coefficients that the model bench measures on the transistors at the same corner,
realigned at each injected reference edge by the measured phase-transfer curve (e becomes
e - g(e); with no curve, by kappa: Section 2.4.2 of the thesis "A Clock Multiplier Based on an
Injection Locked Ring Oscillator"); ckm and ckr are ring/32 edges into the controller. It runs
the specification's ramp (0 to 105 C in 10 ms, 1 % supply steps down and up, heating and cooling),
the cold start, a reference frequency step while locked (`freqstep`, compared with the transistors
by row `model_freq`) and the replica drifting 0.5 % either way against the main (rows
`drift_lost_lock`, `drift_peak_phase_ui`). A tracking step of the fine code carries the kick table by carry size and direction that the
model bench measures on the injected ring (the same runs give row `code_kick`), the code table's
carry steps and the lock point's drift with temperature (the model bench's item 6, always in the
sign-off's run). Speed: about 0.73 million
simulated reference cycles per CPU second against about 0.03 for the whole transistor loop in
ngspice (`build/model/emilc_model --scenario ramp` on a placeholder parameter file, 2026-12-19;
the loop bench's whole run, some 36 reference periods in 20 CPU minutes).

## The design in brief

- **Ring** (`analog/ring.sp`, `layout/ring.py`): four differential HBT CML stages, each a pair
  and a cross-coupled latch on rppd loads; eight bands from a bank of seven switched cap_cmim
  units on each output, and a 7-bit current-steering fine DAC that moves current between the main
  and latch tails, its lines switched in a local 1.2 V domain (`vdl`); every tail cascoded so that
  the start's step no longer reaches the tails' gate. Drawn as four equal tiles
  around a centre, the DAC a common-centroid array with a vss shield between every two fine lines
  (`docs/failures/ring-fine-line-coupling.md`, `ring-start-bias-kick.md`).
- **Injector** (`analog/injector.sp`, `layout/injector.py`): a current-pulse window with a
  bandgap-referenced 2.0 mA tail; no HBT above about 1.1 V of VCE, pulsing or idle (schematic,
  `scripts/devsim benches/blocks/injector_charge.sp`, 2026-12-20); contacted
  substrate ties on every HBT and the mirror row in common centroid
  (`docs/failures/injector-lock-range.md`, `layout-injector-ties-mirror-row.md`).
- **Pulse path** (`analog/pulsegen.sp`): the timing edge through five CMOS stages and no RC; the
  width from a parallel RC path. The reference pin takes a 1.2 V CMOS square wave at 200 MHz with
  10-90 % edges of 1.5 ns or faster.
- **Output path**: two CML dividers, a CML-to-CMOS converter, the repeater spine; TSPC dividers
  make clk (ref/2) and ckm, ckr (ring/32).
- **Controller** (`rtl/`, `docs/registers.md`): band and fine searches of both rings, offset trim,
  injection, lock and loss-of-lock on the main ring's running count, background tracking of the
  replica, recovery and calibration failure; registers on three pages. Through the stock OpenROAD
  flow (`flow/run.py`): ckm and ckr timed at 6.3 ns, the tune bench's fastest ring at fast
  (4.8258 GHz, extracted, `signoff sim ... tune --corner fast` on 8eb280a) with a 5 % margin whose
  basis `flow/constraint.sdc` states; the goal `ring_clock_period_margin_ns` fails the sign-off if
  the constraint is looser than the run's own fastest ring allows.
- **Safe area**: every HBT of the top level over the whole transistor loop is held by the
  project's rows `hbt_vce` (at most 1.45 V, BVCEO less 0.15 V) and `hbt_ic` (at most 3 mA per
  emitter).

## CI time

`bash .ci/run` on a clean clone with an empty HOME, alone on this 8-core machine. The project
aims at 95 minutes and never over 105; the specification aims at 30 (`signoff/pending`,
ci-time; `docs/failures/ci-time-aim.md`).

<!-- CI time: the run named above the results table -->

The CI rehearsal of dba02b6 (2026-12-22; above), with no other simulation beside it: 79.2 minutes
(4752 s: the spec check 2601 s, the fault runs 2135 s), with every check in. The fault phase ends
on its longest chain, the DAC-driver fault's model bench at slow (35.5 minutes from its patch).
The rehearsal of 2362894 (84.8 minutes, without the DAC-driver fault) shared its first 40 and
last 10 minutes with development runs, the likely cause of its spec check's 3580 s against
2601 s here on the same benches.
The CI of cc21afd (the same benches; 2026-12-22, a clean clone, empty HOME, alone): 78.4 minutes
(4704 s: the spec check 2720 s, the fault runs 1967 s, the log's lines).

Under load, the rehearsal of 9f611a3 (the same benches; 2026-12-22, a clean clone, empty HOME)
ran with two single-thread ngspice jobs beside it the whole time (a free-running ring deck of 30
ns, run again and again outside the pool: 100 runs each): 99.8 minutes (5987 s: the spec check
3382 s, the fault runs 2589 s, the DAC-driver fault's model bench at slow the longest chain at
43.1 minutes), SIGNOFF OPEN with the same 58 of 58 items, the same fault verdicts and the same
figures in every row of the table above; only slower.

| bench | runs | ngspice CPU minutes | its longest chain (minutes) |
|---|---|---|---|
| loop | 45 | 91.5 | 27.6 (slow) |
| model | 83 | 94.9 | 36.0 (slow) |
| match | 31 | 38.1 | 43.1 (fast_sample_9) |
| jitter | 18 | 14.8 | 18.7 (fast) |
| spine | 68 | 22.5 | 41.3 (fast_sample_7) |
| lockrange | 11 | 14.5 | 27.1 (slow) |
| tune | 24 | 14.9 | 41.0 (tt) |
| dacmm | 4 | 2.1 | 14.9 (tt) |
| flow (OpenROAD on two pool slots; its CPU) | 1 flow run | 20.3 | 12.8 (tt) |
| logic (Verilator, Icarus; no ngspice) | no ngspice | 0.6 | 1.2 (tt) |
| ringx, injx (the drawn blocks' configurations) | 9 | 5.4 | 9.8 (injx tt) |
| the spec check in all (wall) | 293 | 298.8 | 43.3 (emilc) |
| the fault phase (wall; its longest fault run) | 205 | 237.1 | 35.6 (emilc); longest fault run 35.5 (emilc ring_dac_bit6_driver) |
| the whole run (wall) | 498 | 535.9 | 79.2 (bash .ci/run, its own line) |

- runs: ngspice runs and sessions ended (benchlib's progress lines in each run folder's command.log), CPU their CPU summed; a chain: one bench at one corner point, from signoff's command.log.cmd (its start) to its command.log's last line; the spec check: the runs of every folder's spec check, its wall the longest folder's (report.json); a fault run: from its patch to its run's end (the project's copy before the patch is not recorded)
- the spec check's and the whole run's CPU are ngspice's alone; the flow's and the logic's own CPU (20.9 minutes in all) stand in their rows
- build/signoff/emilc/faults/ring_band_switch_length/run/spec/model/fast/command.log: 1 ngspice runs started and did not end (their CPU is not counted)
- build/signoff/emilc/faults/ring_band_switch_length/run/spec/model/tt/command.log: 2 ngspice runs started and did not end (their CPU is not counted)

The table is printed by `python3 scripts/ci_cost.py --runs build/signoff --ci-log CI_LOG` from
the run's folders and its console output (`bash .ci/run 2>&1 | tee CI_LOG`): runs and CPU from
benchlib's progress lines, a chain from signoff's `command.log.cmd` to its `command.log`, the
phases from `report.json`, the whole run from the CI's own wall-time line.

Every bench run starts at once (`signoff run -j 96`) and waits for slots of one ngspice pool of 8
(`benches/benchlib.py`), holding a locked ticket and blocking on locks, never polling. Waiters are
served in order: the loop benches' critical chains, then the benches whose runs follow one another
(the model bench's block measurements, lockrange, jitter, dacmm, the flow), then the independent
runs (match and spine samples, tune's bands), each class first come, first served. Each waiter
takes the highest free slots that its own EMILC_JOBS allows, and one that may use none of them
stalls nobody. The flow takes its two slots in one step and holds none while it waits; a waiter
that needs several keeps the free ones until it has them all. A run of a lower class leaves free as
many slots as there are live chains with no run in a slot right now (at most 3); no slot index is
set aside (`docs/failures/pool-idle-slots.md`). An error that escapes a bench's side job ends the
bench at once, its ngspice runs stopped and no figure printed, so that a fault run that fails
early does not wait for the chain beside it. No time-out counts a run's wait for a slot: each
ngspice run has a hang guard of its own time in its slot, the flow one of its time in its slots
(`flow/run.py`), and each bench's `minutes` is the CI's own 120.

### What each bench runs, and what for

Each bench makes every run its own rows read and no other (benches share no results and keep no
cache). ngspice CPU seconds of single runs below are from development runs at tt (`signoff sim
signoff/emilc.toml BENCH --corner tt`, 2026-12-22, extracted ring and injector, schematic
otherwise); the bench totals of the CI run are in the table above.
- **loop** (rows locked, power, ref_spur, tap_spur, model_agreement, model_freq, hbt_vce,
  hbt_ic): the preset search on the free ring (39 s), the injection delay (4 s), the code table
  at fine 0 and 127 of each band, the least that the model's parameter file takes (the model's
  step and freqstep scenarios read only the preset code, which the search measured; 129 s), the
  curve run at the preset codes on the critical chain (495 s: the lock phase that the start is
  aimed at, the curve and creep of both comparisons), the two +-0.3 % frequency steps beside it
  in the "long" class (192 + 188 s: row model_freq), and the whole top level's run on the chain
  (1170 s). 37.3 CPU minutes and 29 minutes of wall time at tt, all of it the chain (on 51984a4).
- **model** (rows ramp_lock, ramp_phase, cold_start, drift_lost_lock, code_kick): the code table
  at fine 0, 42, 85 and 127 of every band and the code nearest 3.2 GHz (3.8 CPU minutes at tt),
  its temperature and supply coefficients (0.5), the injection delay at 0, 27 and 105 C (0.7),
  the phase-transfer curve at that code (7.1); then item 6: the C++ ramp once without kicks (the
  carries it crosses), the carries' free-running frequencies (0.6), the injected carry runs, one
  carry of each size crossed and 63 -> 64 -> 65 -> 64 -> 63 in each band in use, each code held
  until settled (8.5: row code_kick and the kick table), the lock point at 0 and 105 C (4.6:
  lock_phase_per_k) and the free ring's 63 <-> 64 for the comparison of the two readings (0.9);
  then the model's ramps and cold start. No frequency steps: a fault run of this bench reruns only
  what its own rows read. 33.0 / 60.3 / 41.4 CPU minutes at tt / slow / fast with the frequency
  steps still in (5.2 / 6.7 / 6.2 of them; 6b784ac to 3477c49).
- **jitter** (row jitter): the ring session for the codes and sensitivities (64 s), charge kicks
  for the ISF (91 s), stage and bias noise (13 s), path noise and the path transient (6 + 47 s),
  and the curve run only to its kappa (+0.1 and -0.08 UI steps, 13 edges, 138 s; 325 s with the
  outer steps it ran before, which no row read: `docs/failures/jitter-kappa-window-edge.md`).
  6.0 CPU minutes at tt (on 0abf6d4).
- **tune** (range_low, range_high, band_overlap, band_step, fine_lsb): one session a band at the
  sampled codes (ends, 63/64, and one lower carry in four bands).
- **match** (replica_match): one session a mismatch sample with both rings, band and fine
  searches and the offset trim at 0 and 105 C; 10 samples a corner.
- **spine** (duty_low, duty_high, tap_skew): one output-path run a sample, 10 samples and a plain
  run a corner.
- **lockrange** (lock_range, slow only): the preset search, a free run and the two phase-response
  runs.
- **dacmm** (dac_match, dac_monotonic, tt only): the tails' operating point, then 100 DC mismatch
  samples of the DAC beside the ring's LSB session (2.5 CPU minutes, 75 s of wall time at tt on
  25c09db).
- **flow** (the flow rows and the ring clocks' period): the stock OpenROAD flow on two threads,
  then OpenSTA at the slow and fast libraries (28 CPU minutes, 957 s, on e4efde3).

## History

- **Before the blocks were drawn**: every block a schematic; the CI rehearsal of 2fb326b took
  54.8 minutes. `make tune` swept every code of every band on the schematic at tt and slow
  (2026-12-19, `docs/sweeps/tune_tt.md`, `tune_slow.md`: monotonic, one LSB 0.186 to 0.279 %).
- **f4af145, 3e4ef7a** (2026-12-20): the ring and injector drawn by KLayout scripts and
  simulated extracted in every bench; the controller through the stock OpenROAD flow. An
  extracted ring ran 0.84 to 0.87 of its schematic (bench ringx, `signoff sim --schematic`,
  2026-12-20), so 3.2 GHz moved into higher bands. The CI rehearsal of 3e4ef7a: 87.9 minutes,
  SIGNOFF OPEN; tune fmin 1.733 / 1.524 / 1.983 GHz and fmax 3.957 / 3.541 / 4.451 GHz at tt /
  slow / fast (extracted), lock range 1.2 % at slow, the spur at a tap -31.7 / -30.1 / -31.0 dBc
  (extracted, over the stretch row's -35). `make loops` and `make mismatch` recorded at tt on the
  drawn blocks (`docs/sweeps/loops_tt.md`, `mismatch_tt.md`, 2026-12-20).
- **The fine DAC in a local 1.2 V domain** (4ca2f60 to b9f7ec5, 2026-12-21): the level
  shifters gone, lv drivers on a local rail, shielded lines sized to their drawn load; the code
  kick on the drawn ring went from 0.0479 / 0.0862 / 0.0294 UI (CI rehearsal of 50d886f) to
  0.0004 / 0.0011 / 0.0012 UI at tt / slow / fast (`make kick` on b9f7ec5, extracted ring and
  injector); the DAC's mismatch bench dacmm added (rows `dac_match`, `dac_monotonic`).
- **946e6a0** (2026-12-21): the curve run read as one map with the ring's creep (row
  `model_freq` met: 8.17 / 7.18 / 3.19 %, model against extracted ring and injector); the CI
  rehearsal took 99.0 minutes, SIGNOFF OPEN.
- **The cascoded ring** (8eb280a, a1a2420, 2026-12-21): every tail cascoded after the free
  ring's frequency moved by up to 0.17 % over its first 400 ns; the spur split by mechanism
  (`meas/spur_split.py`) and the project's row `tap_spur` (at most -40 dBc); the jitter bench's
  kappa from its own curve; the injector's ties and mirror row. The CI rehearsal of a1a2420 (a
  clean clone, empty HOME; extracted ring and injector, schematic otherwise): 114.7 minutes,
  SIGNOFF OPEN; tune fmin 1.9579 / 1.6193 / 2.3595 GHz and fmax 4.2284 / 3.6917 / 4.8253 GHz,
  lock range 1.5 % at slow, spur -48.89 / -64.23 dBc at tt / slow, model_agreement 0.73 / 1.09 %;
  the loop bench at fast found no operating point there and now falls back to the replica at its
  reset codes (-51.83 dBc, locked, model_agreement 1.47 %: `signoff sim ... loop --corner fast`
  on d16c154).
- **590ff5f** (2026-12-22): the CI took 6137 s (102 minutes) with some two cores of other work
  beside it, SIGNOFF OPEN, 56 of 56 items of the spec check passed.
- **After 590ff5f**: the ring clocks ckm and ckr timed at 6.3 ns in place of 7.0 ns (taken from
  the uncascoded ring's 4.451 GHz at fast, under-constraining the cascoded ring's 6.63 ns), with
  the flow bench's printed period bounded by the tune bench's fastest ring (goal
  `ring_clock_period_margin_ns`); every make target that runs a bench makes the layouts and their
  extractions first (a new user's `make loop` on a fresh clone of 590ff5f had stopped within
  seconds, "there is no file build/extracted/ring.merged.spice"); the results table made from the
  run's report by `scripts/results_table.py`.
- **2362894** (2026-12-22): the kick measured once, on the injected ring inside the model bench
  (row `code_kick`: 0.0075 / 0 / 0.0142 UI at tt / slow / fast, and the model's kick table from the
  same runs; the separate kick bench gone); item 6 (kicks, carry steps, the lock point's drift) in
  the sign-off's run; row model_freq from the loop bench, the model bench running no frequency
  steps; the loop's code table at the band ends; the jitter bench's curve only to its kappa; the
  pool taking several slots at once and counting free slots, and benches ending at their first
  failed run. The CI rehearsal: 84.8 minutes (99 to 115 before), SIGNOFF OPEN. The DAC-driver slip
  then became a `[[fault]]` on row code_kick.
- **dba02b6** (2026-12-22): a failed bench's error text written whole, in one write under the
  progress lines' lock (a run's progress line from another thread had cut it, and the landing
  CI of 7fc73fe failed its fail-fast test on that: `docs/failures/bench-error-line-split.md`).
  The CI rehearsal: 79.2 minutes with every check in, the DAC-driver fault caught at every
  corner, SIGNOFF OPEN.
