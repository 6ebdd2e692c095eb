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
corner. The logic's figures come from its RTL (Icarus, Verilator, Yosys). The run behind each
figure is named beside it; "CI of 10c342d" is `bash .ci/run` on a clean clone of that commit
(with the loop bench's import order mended in b9fa3c7 and its three corners run by
`signoff sim signoff/emilc.toml loop --corner tt,slow,fast` from the same clone), 2026-12-19.
What is not met or not built is on `signoff/pending`, with its reason; CI prints it.

| figure (source) | specification | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest free-running frequency, all codes (schematic) | at most 2.4 GHz | 1.818 GHz | 1.580 GHz | 2.119 GHz | tune bench, CI of 10c342d |
| highest free-running frequency, all codes (schematic) | at least 3.2 GHz | 4.715 GHz | 4.133 GHz | 5.403 GHz | tune bench, CI of 10c342d |
| least adjacent-band overlap, % of the fine range (schematic) | at least 50 % | 64.7 % | 67.2 % | 63.1 % | tune bench, CI of 10c342d |
| one fine LSB, at the 12 sampled adjacent-code pairs (schematic) | at most 0.3 % | 0.194 to 0.226 % | 0.190 to 0.245 % | 0.184 to 0.214 % | tune bench sampled, `signoff sim ... tune`, 2026-12-19 (`analog/ring.sp`); every code: `make tune`, not yet recorded |
| lock range at N = 16, smaller side (schematic) | at least 1.0 % at slow | | 1.0 to 1.4 % (development runs) | | lockrange bench, `signoff sim ... lockrange --corner slow`; not yet in a whole run |
| replica match after trim, 0 C and 105 C (schematic, 10 seeds) | at most 0.5 % | 0.08, 0.11 % (2 samples) | 0.03 to 0.25 % (6 samples) | 0.03 to 0.33 % (9 samples) | match bench, CI of 10c342d; the other samples were stopped by the bench's hang guard |
| duty at the eight taps, mismatch (schematic) | 47 to 53 % | 49.1 to 50.4 % (7 samples) | 49.7 to 51.0 % (5 samples) | 48.8 to 50.2 % (8 samples) | spine bench, CI of 10c342d; samples 1 at slow and 2 at tt stopped at the operating point |
| tap-to-tap skew, stretch (schematic) | at most 15 ps | 0.0 ps (no mismatch), 3.3 to 5.3 ps (samples) | 0.0 ps, 3.9 to 8.4 ps | 0.0 ps, 2.4 to 4.8 ps | spine bench, CI of 10c342d |
| controller: cold start budget (RTL bench) | at most 100 us | 71.6 us | | | `make rtl-test`, 2026-12-19 |
| logic bench failures (RTL around the model, hand-written parameters) | 0 | 5 (all at fast) | | | logic bench, CI of 10c342d |
| out-of-band case raises cal_fail (RTL around the model) | 1 | 1 | | | logic bench, CI of 10c342d |
| unknown outputs after reset (Icarus) | 0 | 0 | | | logic bench, CI of 10c342d |

Whole transistor loop at N = 16 (schematic, loop bench, `signoff sim signoff/emilc.toml loop
--corner tt,slow,fast` on the clean clone, b9fa3c7, 2026-12-19), and the loop model on the
parameters that the same bench measured on the blocks (model):

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| preset codes (band, fine) and free-running frequency (schematic) | | 4, 79: 3.1991 GHz | 5, 86 | 3, 60 |
| loop locked: start error, cycles in the last 20 periods, largest phase step there (schematic) | 1 | 1: 0.365 UI, 16, 0.0005 UI | 1: 0.323 UI, 16, 0.0013 UI | 1: 0.383 UI, 16, 0.0009 UI |
| power, both supplies, spine and taps included (schematic) | at most 90 mW at tt | 47.3 mW | 38.0 mW | 57.0 mW |
| reference spur at tap t0, stretch (schematic) | at most -35 dBc | -31.6 dBc | -30.8 dBc | -32.7 dBc |
| kappa from the block run (schematic) | | 0.419 | 0.436 | 0.425 |
| model against transistors, response to a 0.1 UI reference phase step | at most 20 % | 5.11 % | 9.96 % | 2.94 % |
| loss-of-lock events, 0 to 105 C in 10 ms with 1 % supply steps (model) | 0 | 0 | 0 | 0 |
| peak phase error through that ramp (model) | at most 0.1 UI | 0.196 UI, not met | 0.188 UI, not met | 0.121 UI, not met |
| cold start, reset release to lock (model) | at most 100 us | 71.6 us | 71.6 us | 71.6 us |
| lock range at N = 16, smaller side (schematic) | at least 1.0 % at slow | | 1.0 % (1.0 above, 1.5 below; 0.1 % grid): met with no margin | |

The lock range is from the CI rehearsal of 10c342d (lockrange bench). The model bench itself gave
the same model figures at tt and slow in that rehearsal (ramp_lost_lock 0, ramp_peak_phase_ui
0.196 and 0.188, coldstart_us 71.6); its fast run had not ended when the session closed.


## The reference input

The reference pin takes a 1.2 V CMOS square wave at 200 MHz with 10-90 % edges of 1.5 ns or
faster, steady from edge to edge: the pulse generator's buffer and the ref/2 divider work with
edges up to 2.0 ns at every corner and cross combination, but the injection delay follows the
edge rate (tt: 543 ps at 40 ps edges, 729 ps at 1 ns), so a reference whose edge rate wanders
moves the output phase (schematic, `scripts/devsim benches/blocks/pulsegen_edge.sp CORNER`,
2026-12-19; the figures and the other corners are in `analog/pulsegen.sp`).

## The controller and the loop model

- The controller `emilc_ctrl` (`rtl/`, SystemVerilog; register map and start-up sequence in
  `docs/registers.md`): start-up sequencer, binary band search with the fine code at mid-scale,
  fine search of the main ring (injection off) and of the replica at once, offset trim (main
  minus replica), injection, lock detection, background tracking that holds the replica at its
  calibrated frequency with the main at the replica's code plus the offset, loss of lock and
  recovery, calibration failure. Yosys (`read_slang`, `synth`, sg13g2_stdcell typical): 3899
  cells, 588 flip-flops, no latch, 61294 um2 of cell area (`make synth`, 2026-12-19). Its Icarus benches and the reset test: `make rtl-test`.
- The loop model (`model/`, C++17, `model/README.md`): an event-driven simulator around the
  Verilated controller; each ring a phase accumulator at f(band, fine, T, vdd, vddh) from the
  measured code table and coefficients, realigned by kappa at each injected reference edge
  (Section 2.4.2 of the thesis "A Clock Multiplier Based on an Injection Locked Ring Oscillator");
  ckm and ckr are ring/32 edges into the controller. Speed: about 0.73 million simulated reference
  cycles per CPU second, against about 0.03 for the whole transistor loop in ngspice (model:
  `build/model/emilc_model --scenario ramp` on a placeholder parameter file, 2026-12-19;
  transistors: the loop bench's whole run, about 36 reference periods in some 20 CPU-minutes).

## CI time

CPU minutes of each bench's ngspice runs, as the benches print them (schematic; the CI rehearsal
of 10c342d on this 8-core machine, 2026-12-19, and the loop's three corners from the same clone;
the rehearsal shared the machine with development runs, so its wall time is not the CI's):

| bench | runs in CI | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| tune (sampled codes) | 3 | 7.7 | 23 |
| match (10 samples a corner) | 30 | 3.4 | about 100 |
| spine (10 samples and one plain run a corner) | 33 | 1.1 | about 36 |
| model | 3 | 14.6 | about 45 |
| loop (the model bench's block runs, then the whole loop) | 3 | 42.8 (tt) | about 130 |
| lockrange (slow only) | 1 | about 25 (development runs) | about 25 |
| logic (no ngspice: Verilator build, cases, Icarus) | 1 | 0.7 | 1 |

That is about 360 CPU-minutes, some 45 minutes of the 8 cores if they were always busy; the
loop's chain (search, probe, whole run: about 25 minutes a corner) is the critical path, so every
bench run starts at once (`signoff run -j 96`) and the ngspice pool keeps a slot for each live
loop chain. The whole CI's wall time on a machine of its own is not measured yet: the aim is 45
minutes and the limit 120; the rehearsal suggests about 50 to 65 minutes, over the aim.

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

Other targets: `make tune` (the full 8 x 128 tuning sweep, recorded in `docs/sweeps/`; CI runs
sampled codes), `make unit`, `make rtl-test`, `make reset-test`, `make synth`, `make model`,
`make model-test`, `make logic-bench`, `make model-sweep` (a 1 ms temperature sweep in the model,
recorded in `model/results/`), `make model-cases` (the logic bench's parameter files from the
model bench).

## Layout of the project

- `analog/` one block a file, hand-written SPICE subcircuits on kit devices (sg13_lv, sg13_hv,
  npn13G2, rppd, cap_cmim) whose comments give the topology and the reason for each size;
  `analog/emilc_top.sp` wires them and is included by the decks. `docs/interfaces.md` gives the
  levels, bias, loads, the one table of wire estimates and the power budgets that blocks share.
- `benches/*.py` the signed-off benches (command benches that build their ngspice decks around
  the corner's models and netlist that signoff hands them): tune, lockrange, match, model, loop,
  spine, logic; `benches/benchlib.py` what they share, among it the machine-wide pool of ngspice
  runs. `benches/blocks/` development decks of each block, run with
  `scripts/devsim DECK [tt|slow|fast|ss_wcs|ss_bcs|ff_wcs|ff_bcs]`; `benches/behavioural/` the
  behavioural loop that came first (not signed off).
- `rtl/` the controller; `tests/rtl/` its Icarus benches and reset test.
- `model/` the C++ loop model and the logic bench's program, with their own tests.
- `meas/` the measurements, with their tests in `tests/` and test inputs in `tests/cases/`;
  `tests/faults/` the planted faults (patches applied to a copy by the sign-off).
- `signoff/emilc.toml` the sign-off configuration; it includes the specification's locked limits,
  `signoff/emilc.limits.toml` (the locked limits of the drawn ring and injector are copied beside
  it for the layout that comes later). `signoff/pending` the open items.
- `docs/failures/` a note for each design failure met: what failed, its cause, its fix.

## How the loop is started in the bench

The loop bench finds the preset codes the way the logic will: the band nearest 3.2 GHz at the
middle fine code, then a binary search of the fine code, on the free-running ring in its loop
loads. A short run of the main ring with its injector gives the free-running phase against the
reference and the phase the loop settles at; the whole-loop run then delays its reference so that
the first injected edge meets a phase error of 0.4 ring UI with the ring early (the realignment
pulls a late ring in far more slowly: `docs/failures/loop-start-side.md`), runs 8 periods, steps
the reference phase by 0.1 UI, runs 6 more, and judges the last 20. The lock figure is 1 only when
the start error is at least 0.25 UI, every one of the last 20 reference periods holds exactly 16
ring cycles, and the ring's phase against the reference moves by at most 0.01 UI from one of
those periods to the next. `model_error_pct` compares the per-cycle response to the step with the
model's (kappa from the model bench's block run, not fitted to this run).
