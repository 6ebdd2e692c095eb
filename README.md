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
 ref --> tspc_div2 --> clk (ref/2, logic clock)                                          +--> tspc_div2 x3 --> ckm (ring/32)
                                 injector (idle, for equal loading)
                                    |
                        ring (replica, free) --> cmldiv2 --> cmldiv2 --> cml2cmos --> tspc_div2 x3 --> ckr (ring/32)
 bgr --> ib0..ib11 to every biased block      emilc_ctrl (logic, clk) <-- ckm, ckr ; --> codes, inj_en, flags
```

## Results

Every figure is from the schematic (transistor netlists in `analog/`, ngspice 45 with the kit's
models and estimated wire loads); no layout exists yet, and the model, the logic and its flow are
not built yet. The run that made each figure is named beside it.

| figure | specification | typical (tt, 27 C) | run |
|---|---|---|---|
| lowest free-running frequency, all codes | at most 2.4 GHz | 1.673 GHz | `signoff sim signoff/emilc.toml tune --corner tt`, 2026-12-18 |
| highest free-running frequency, all codes | at least 3.2 GHz | 4.212 GHz | `signoff sim signoff/emilc.toml tune --corner tt`, 2026-12-18 |
| least adjacent-band overlap, % of the fine range | at least 50 % | 61.7 % | `signoff sim signoff/emilc.toml tune --corner tt`, 2026-12-18 |
| whole transistor loop locked at N = 16 | 1 | 1 (start error 0.402 UI, 16 cycles in each of the last 20 periods, largest phase step 0.0004 UI) | `signoff sim signoff/emilc.toml loop --corner tt`, 2026-12-18 |
| power, both supplies, spine and taps included | at most 90 mW | 50.7 mW | `signoff sim signoff/emilc.toml loop --corner tt`, 2026-12-18 |
| reference spur at tap t0 (stretch) | at most -35 dBc | -33.8 dBc, not met (a stretch row: printed, gates nothing) | `signoff sim signoff/emilc.toml loop --corner tt`, 2026-12-18 |

At the other two corners (schematic; `signoff run signoff/emilc.toml` inside `bash .ci/run` on a
clean clone, 2026-12-19, the same figures as `signoff sim signoff/emilc.toml tune loop --corner
slow,fast` of 2026-12-18 where both ran):

| figure | slow | fast |
|---|---|---|
| lowest / highest free-running frequency | 1.369 / 3.591 GHz | 2.024 / 4.948 GHz |
| least adjacent-band overlap | 66.9 % | 60.4 % |
| preset codes for 3.2 GHz (band, fine) | 7, 18 (3.194 GHz) | 4, 15 (3.204 GHz) |
| loop locked at N = 16 (start error) | 1 (0.422 UI) | 1 (0.405 UI) |
| power | 41.6 mW | 60.7 mW |
| reference spur at t0 (stretch) | -26.4 dBc | -29.0 dBc |

What is not met or not built yet is listed, with its reason, in `signoff/pending`; CI prints it.

Plots (typical corner, schematic): the tuning curves, `docs/img/tune_tt.png`, and the lock
transient, phase error per reference cycle and ring frequency, `docs/img/lock_tt.png`.

![tuning curves](docs/img/tune_tt.png)
![lock transient](docs/img/lock_tt.png)

## Set-up and the two commands

The project needs the tools of this kind of machine: ngspice 45 with the kit's OSDI models, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, and **`signoff`**, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off.

On a fresh machine, each of these does all its own set-up (both install the Python packages the
project imports, through `make setup`):

    make loop        # the main job: the whole transistor loop at typical; prints locked, power_mw
                     # and ref_spur_dbc, and writes docs/img/lock_tt.png
    bash .ci/run     # the tests: installs, runs `make test` (the unit tests of the measurements,
                     # then `signoff run signoff/emilc.toml` whole) and prints signoff/pending

`make tune` makes the tuning curves and their plot; `make unit` runs the unit tests alone.

## Layout of the project

- `analog/` one block a file, hand-written SPICE subcircuits on kit devices (sg13_lv, sg13_hv,
  npn13G2, rppd, cap_cmim) whose comments give the topology and the reason for each size;
  `analog/emilc_top.sp` wires them and is included by the decks. `docs/interfaces.md` gives the
  levels, bias, loads and power budgets that the blocks share.
- `benches/tune.py`, `benches/loop.py` the signed-off benches (command benches that build their
  ngspice decks around the corner's models and netlist that signoff hands them);
  `benches/benchlib.py` what they share. `benches/blocks/` development decks of each block, run
  with `scripts/devsim DECK [tt|slow|fast]`; `benches/behavioural/` the behavioural loop that
  came first (not signed off).
- `meas/emilc_meas.py` the measurements (edges, frequency, duty, tuning figures, lock, spur),
  with their tests in `tests/test_meas.py` and test inputs in `tests/cases/`.
- `signoff/emilc.toml` the sign-off configuration; it includes the specification's locked limits,
  `signoff/emilc.limits.toml`. `signoff/pending` the open items.
- `docs/failures/` a note for each design failure met: what failed, its cause, its fix.

## How the loop is started in the bench

The loop bench finds the preset codes the way the logic will: the band nearest 3.2 GHz at fine
code 16, then a binary search of the fine code, on the free-running ring in its loop loads. A
short run of the main ring with its injector gives the free-running phase against the reference
and the phase the loop settles at; the whole-loop run then delays its reference so that the first
injected edge meets a phase error of about 0.4 ring UI. The lock figure is 1 only when that start
error is at least 0.25 UI, every one of the last 20 reference periods holds exactly 16 ring
cycles, and the ring's phase against the reference moves by at most 0.01 UI from one of those
periods to the next.
