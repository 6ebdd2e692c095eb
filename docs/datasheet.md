# EMILC datasheet: injection-locked ring clock multiplier on IHP SG13G2

EMILC takes a 200 MHz reference and multiplies it by N = 12 to 16 to a 2.4 to 3.2 GHz ring
clock, divides that by 4 to a 600 to 800 MHz fabric clock and drives it onto a repeater spine
with eight taps, for a network-switch chip on IHP's open SG13G2 process. It holds no charge pump
and no loop filter: a four-stage differential HBT CML ring is realigned to every reference edge
by an HBT current injector (an injection-locked ring). A second, identical ring (the replica)
runs free beside it and is counted all the time; its drift over temperature and supply moves the
main ring's codes, so that the main ring stays inside its lock range while the die heats and
cools. A SystemVerilog controller calibrates both rings, turns injection on, judges lock and
loss of lock, and tracks the drift.

**State of this IP.** The IP is not signed off. The figures of section 8 are those of one CI
run, [CI 2362894] (section 1), made into a table by `scripts/results_table.py` as in the README;
every item that run did not meet is on `signoff/pending` and in section 14 (only SIGNOFF PASS is
a sign-off). Every transistor figure on this page comes from ngspice simulations, of schematics
or of extracted layouts as each figure says. No silicon exists, and the top level is not drawn.

Contents: [1 Figures, sources and runs](#1-figures-sources-and-runs) ·
[2 Pins and supplies](#2-pins-and-supplies) · [3 Operating conditions](#3-operating-conditions)
· [4 Modes](#4-modes) · [5 Every N and temperature on transistors](#5-every-n-and-temperature-on-transistors)
· [6 Register map](#6-register-map) · [7 Start-up sequence and its time](#7-start-up-sequence-and-its-time)
· [8 Figures of the specification](#8-figures-of-the-specification) ·
[9 Further figures](#9-further-figures) · [10 Power](#10-power) · [11 Area](#11-area) ·
[12 Plots](#12-plots) · [13 The recorded sweeps](#13-the-recorded-sweeps-temperature-model-and-mismatch-transistors)
· [14 What is not met or not simulated](#14-what-is-not-met-or-not-simulated)

```
 ref 200M --> pulsegen --pp/pn--> injector --> ring (main) --> cmldiv2 --> cmldiv2 --> cml2cmos --> spine --> t0..t7
              (en=inj_en)                      xp/xn  c,f codes     ring/2      ring/4   |
 pulsegen reft --> tspc_div2 --> clk (ref/2, logic clock)                                +--> tspc_div2 x3 --> ckm (ring/32)
                                 injector (idle, for equal loading)
                                    |
                        ring (replica, free) --> cmldiv2 --> cmldiv2 --> cml2cmos --> tspc_div2 x3 --> ckr (ring/32)
 bgr --> ib0..ib11 to every biased block      emilc_ctrl (logic, clk) <-- ckm, ckr ; --> codes, inj_en, flags
```

## 1 Figures, sources and runs

**Sources.** Every figure on this page names its source:

- **extracted**: a transistor bench (ngspice 45 with the kit's models) that holds the drawn ring
  and injector as their extracted netlists (Magic, capacitance only, parallel fingers merged by
  `layout/merge_parallel.py`); the other blocks in the same bench are schematics (README, "The
  design in brief").
- **schematic**: a transistor bench that holds neither drawn block: hand-written netlists in
  `analog/` on kit devices, with junction areas and the estimated wire loads of
  [docs/interfaces.md](interfaces.md).
- **model**: the C++ loop model (`model/`) around the Verilated controller, on the parameters
  (code table, temperature and supply coefficients, phase-transfer curve, injection delay) that
  the model bench measured on the transistors at the same corner, the ring and injector extracted.
- **RTL**: the controller's SystemVerilog in Icarus, Verilator or Yosys.

**What each transistor bench holds** (`signoff/emilc.toml`, `signoff/ring.toml`,
`signoff/injector.toml`):

| bench | blocks | source of its figures |
|---|---|---|
| tune | ring, idle injector, first divider (as load), bandgap | extracted |
| lockrange | bandgap, ring, injector, pulse generator, divider, TSPC dividers | extracted |
| match | bandgap, both rings, their idle injectors and first dividers; fixed-seed mismatch | extracted |
| spine | bandgap, both CML dividers, converter, spine with tap loads, TSPC chain; fixed-seed mismatch | schematic |
| jitter | every analog block (.noise, charge-kick impulse sensitivity, realignment transfer) | extracted, an estimate |
| loop | the whole top level `analog/emilc_top.sp`, every analog block | extracted |
| model | the block measurements of the loop's blocks, then the loop model | model (parameters extracted) |
| logic | the RTL closed around the loop model; the Icarus reset test | RTL |
| ringx | the drawn ring alone in its loop loads | extracted |
| injx | the drawn injector alone, one pulse of the pulse generator's schematic | extracted |

**Runs.** The tables name their runs by these tags:

- **[CI 2362894]**: the CI rehearsal of 2362894: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, 2026-12-22, on the project's 8-core machine (its first 40 and its last 10
  minutes beside development runs of the model bench), 84.8 minutes (5090 s: the spec check
  3580 s, 58 of 58 items passed; the fault runs 1493 s, the two listed misses open): SIGNOFF OPEN
  on `signoff/emilc.toml`, SIGNOFF PASS on `signoff/ring.toml` and `signoff/injector.toml`. The
  README's table of results and section 8 are this run's. The commits after it add the
  DAC-driver fault as a `[[fault]]` (on patched copies it turned row code_kick at every corner:
  0.0966 / 0.1792 / 0.0473 UI), two fixes of the run-folder scripts and documents.
- **[CI 590ff5f]**: `bash .ci/run` on a clean clone of 590ff5f with an empty HOME, 2026-12-22,
  with about two cores of other work beside it: 6137 s, the spec check 4323 s with 56 of 56 items
  passed, the fault runs 1803 s, SIGNOFF OPEN.
- **[flow e4efde3]**: `signoff sim signoff/emilc.toml flow --out build/dev/flow` on e4efde3,
  2026-12-22 (the stock OpenROAD flow on ihp-sg13g2, then OpenSTA on the routed layout with the
  flow's OpenRCX extraction, one session per corner with that corner's Liberty alone and the 5 %
  early and late derate), with ckm and ckr timed at 6.3 ns (read back: ckm 6.3, ckr 6.3, clk 10
  ns). Worst setup slack 0.3934 / 0.7024 ns and hold 0.1615 / 0.0414 ns at slow / fast, the
  synchroniser pairs the worst group at both, as at 7.0 ns on 0ad20d1; 957 s wall, 28.2 CPU
  minutes on two pool slots. (The SDC's comments were edited during the run; its commands were
  e4efde3's.)
- **[ring 590ff5f]**: `signoff run signoff/ring.toml -j 8` on 590ff5f, 2026-12-22 (DRC, LVS,
  extraction, bench ringx on the extracted ring): SIGNOFF PASS.
- **[injector ca6e9a5]**: `signoff run signoff/injector.toml -j 8` on ca6e9a5 (the injector's
  files as in 590ff5f), 2026-12-22: SIGNOFF PASS; inj_charge_extracted 181.09 / 164.98 / 166.23 fC
  at tt / slow / fast (extracted), the layout fault injector_dummy_base_via caught by LVS.
- **[CI a1a2420]**: the CI rehearsal of a1a2420: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, 2026-12-21, the ring with its tails cascoded (the README, "History", gives
  some of its figures: ref_spur -48.89 / -64.23 dBc at tt / slow, lock range 1.5 % at slow, tune,
  dacmm, model, jitter and flow figures). Sections 9 to 13 still give figures of [CI 946e6a0]
  and earlier, on the ring before its tails were cascoded, where a table names that run. In it the
  jitter bench at slow and the loop bench at fast gave no figure (both benches were repaired
  after it: docs/failures/ngspice-stderr-inside-a-value.md, loop-whole-op-replica-codes.md).
- **[CI 946e6a0]**: the CI rehearsal of 946e6a0: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, alone on the project's 8-core machine, 2026-12-21, 99.0 minutes; the drawn ring
  with the retrimmed fine DAC, the curve run read as one map. Its models configuration ended
  SIGNOFF FAIL on two pending rows that it met (ramp_phase, model_freq), since taken off, and
  SIGNOFF OPEN otherwise; SIGNOFF PASS on `signoff/ring.toml` and `signoff/injector.toml`. The
  commits after it change the pending list, documents, tests, the loop bench's parameter file's
  `source` word and the jitter bench's L to S_phi step (the same value).
- **[CI 3e4ef7a]**: the CI rehearsal of 3e4ef7a: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, on the project's 8-core machine, 2026-12-20, with the flow bench in the
  sign-off. It ended SIGNOFF OPEN on `signoff/emilc.toml` and SIGNOFF PASS on `signoff/ring.toml`
  and `signoff/injector.toml`. Every bench printed the same figures as in [CI f4af145] but two:
  the loop bench's model comparison (its model file now holds the preset code at its measured
  frequency) and the flow, which is new. The commits after 3e4ef7a change documents alone.
- **[CI f4af145]**: the CI rehearsal of f4af145: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, on the project's 8-core machine, 2026-12-20. It ended SIGNOFF OPEN on
  `signoff/emilc.toml` (every failed item on `signoff/pending`) and SIGNOFF PASS on
  `signoff/ring.toml` and `signoff/injector.toml` (README, "Results"). The plots of section 12 and the
  model's parameter files in `tests/cases/` come from its runs.
- **[ringx 99248ac]**: `signoff sim signoff/ring.toml ringx --corner C` at tt, slow and fast with
  the bench ringx of 99248ac, which loads stage 1 with the injector-to-ring wire as the top level
  does, 2026-12-20 (extracted).
- **[make tune 12-19]**: `make tune`, every code of every band, on the schematic before the ring
  was drawn, 2026-12-19 ([docs/sweeps/tune_tt.md](sweeps/tune_tt.md),
  [docs/sweeps/tune_slow.md](sweeps/tune_slow.md)).
- **[make synth]**, **[make rtl-test]**, **[make reset-test]**, **[make logic-bench]**: those
  targets, 2026-12-20 ([docs/registers.md](registers.md), "Implementation figures").
- **[flow 7b41871]**: `signoff sim signoff/emilc.toml flow` (flow/run.py: the stock OpenROAD
  flow on ihp-sg13g2, then OpenSTA on the routed layout with the flow's OpenRCX extraction, one
  session per corner with that corner's Liberty alone and the 5 % early and late derate), at
  7b41871, 2026-12-20; `make flow` at two threads and a run at four threads gave the same
  figures.
- **[make loops 12-20]**: `make loops`, the whole transistor loop at tt at N = 12 and 14 and at
  N = 16 at 0 C and 105 C, 2026-12-20 ([docs/sweeps/loops_tt.md](sweeps/loops_tt.md), extracted).
- **[devsim DECK]**: `scripts/devsim benches/blocks/DECK CORNER`, a block's development deck on its
  schematic, with the date that the block's header gives.

## 2 Pins and supplies

The IP is two parts: the analog top level `emilc_top` (`analog/emilc_top.sp`) and the controller
`emilc_ctrl` (`rtl/emilc_ctrl.sv`), which drives the analog part's codes and `inj_en` and counts
its `ckm` and `ckr`. The pins that the IP's user wires are marked "user"; the others join the two
parts.

### Supplies

| pin | dir | domain | level | what it feeds |
|---|---|---|---|---|
| `vddh` | supply in | vddh | 2.5 V +-5 % (2.375 to 2.625 V) | HBT rings, injectors, CML dividers, the CML side of the converters (about 0.11 mA each), the bandgap and bias |
| `vdd` | supply in | vdd | 1.2 V +-5 % (1.14 to 1.26 V) | pulse generator, converters' CMOS side, spine, TSPC dividers, the controller |
| `vss` | ground | both | 0 V | every block |

### Analog top level `emilc_top` (ports in its order)

| pin | dir | domain | level | function | wired by |
|---|---|---|---|---|---|
| `ref` | in | vdd | 1.2 V CMOS square wave, 200 MHz, 10-90 % edges of 1.5 ns or faster, steady from edge to edge | the reference; the pulse generator squares it with two inverters before both of its paths, so a wandering edge rate moves the output phase (README, "The design in brief", pulse path); the benches feed it through 50 ohm with 50 ps edges | user |
| `inj_en` | in | vdd | 0 / vdd | injection on (the pulse generator's `en`; `en` = 0 holds `pp` low) | controller |
| `cm0..cm2`, `fm0..fm6` | in | vdd | 0 / vdd | the main ring's band code (c0 the LSB; 0 lowest, 7 highest) and fine code (f0 the LSB; 0 lowest, 127 highest) | controller `cm`, `fm` |
| `cr0..cr2`, `fr0..fr6` | in | vdd | 0 / vdd | the replica ring's band and fine codes | controller `cr`, `fr` |
| `t0..t7` | out | vdd | rail-to-rail CMOS, ring/4 = 600 to 800 MHz, duty 50 +-3 % under mismatch | the eight spine taps; each drives the estimated wire and receiver load inside the spine block (a 2/4 um inverter into 20 fF, on an assumed floorplan of eight entry points 150 um apart; [docs/interfaces.md](interfaces.md), "Spine floorplan"); no other load on a tap is characterised | user (the fabric) |
| `ckm` | out | vdd | CMOS, ring/32 = 75 to 100 MHz | the main ring's count clock (16 fF of wire to the logic) | controller `ckm` |
| `ckr` | out | vdd | CMOS, replica ring/32 | the replica ring's count clock | controller `ckr` |
| `clk` | out | vdd | CMOS, ref/2 = 100 MHz | the logic's clock, from the pulse generator's buffered reference | controller `clk` |
| `vbg` | out | vddh | about 1.2 V | the bandgap's voltage, brought out of the top level; the documents give it no load | none |
| `vddh`, `vdd`, `vss` | supply | | see above | | user |

Inside the top level the bandgap sources 50 uA from `vddh` out of each of `ib0..ib11` (ib0 main
ring, ib1 replica ring, ib2 main injector, ib3 the replica's idle injector, ib4/ib5 the main
dividers, ib6/ib7 the replica's, ib8/ib9 the converters, ib10/ib11 spare into diode-connected
dummies); the current follows the rppd corner (45.0 uA at slow, 55.7 uA at fast; schematic,
[devsim bgr_tb.sp], [docs/interfaces.md](interfaces.md), "Bias"). Inside, the rings and
injectors exchange CML levels (each side between about `vddh - 0.05 V` and `vddh - 0.40 V`), and
the pulse generator drives `pp/pn` at 0 / vdd.

### Controller `emilc_ctrl`

Every output is a flop in the `clk` domain; every pin is a 1.2 V CMOS level (the standard cells
of sg13g2_stdcell on `vdd`).

| pin | dir | width | function | wired by |
|---|---|---|---|---|
| `clk` | in | 1 | ref/2 = 100 MHz, the only clock of the sequencer and the registers | top level `clk` |
| `rst_n` | in | 1 | asynchronous reset, active low; resets every flop at once, also with a stopped clock; each clock domain leaves reset two of its own edges after `rst_n` rises | user |
| `ckm`, `ckr` | in | 1 | main and replica ring/32, free and asynchronous to `clk` (each clocks only its own 13-bit Gray-code counter, which reaches `clk` through a two-flop synchroniser) | top level |
| `reg_we` | in | 1 | write `reg_wdata` into the register at `reg_addr` at this `clk` edge | user |
| `reg_addr` | in | 4 | `reg_addr[3:0]`, register address (write and read) on the page set in CTRL[7:6]: page 0 (at reset) the map of section 6, page 1 the sequence's settings, page 2 the read-back; CTRL at 0x0 on every page | user |
| `reg_wdata` | in | 8 | write data | user |
| `reg_rdata` | out | 8 | read data, registered: the data of an address appears one `clk` edge after the address | user |
| `cm`, `cr` | out | 3 | band code of the main and the replica ring | top level |
| `fm`, `fr` | out | 7 | fine code of the main and the replica ring | top level |
| `inj_en` | out | 1 | injection on | top level |
| `locked` | out | 1 | the main ring is locked (lock detection passed, no loss since) | user |
| `lol` | out | 1 | loss of lock: set when a locked ring loses lock, cleared at the next lock, by CTRL.start or by manual mode | user |
| `cal_fail` | out | 1 | calibration failed; injection off; held until CTRL.start | user |
| `ready` | out | 1 | calibration done and injection on | user |

**Pages and CTRL.start.** A CTRL write with bit 0 clear writes the mode bits [3:1] and the page
[7:6]; a write with bit 0 set is a start and nothing else (the mode bits and the page stay). The
page is 0 at reset, so software that never sets it sees section 6's map alone; the settings and
the read-back on pages 1 and 2 are in [docs/registers.md](registers.md), "Register map".

In reset every output holds its reset value: `reg_rdata` 0, `cm` = `cr` = 4, `fm` = `fr` = 64,
`inj_en`, `locked`, `lol`, `cal_fail` and `ready` 0 (the Icarus reset test checks each of them:
[make reset-test], 0 unknown and 0 wrong outputs; RTL).

## 3 Operating conditions

The three signed corners (`signoff/emilc.limits.toml`); every figure of section 8 is judged at
those its row names.

| corner | MOS | resistors, capacitors, HBT | vdd | vddh | temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 2.500 V | 27 C |
| slow | ss | wcs | 1.14 V | 2.375 V | 105 C |
| fast | ff | bcs | 1.26 V | 2.625 V | 0 C |

The pulse generator's width is also run at the cross combinations ss MOS with bcs passives and
ff MOS with wcs passives in its development deck (schematic), since the width is a difference of
a MOS delay and an RC. The replica match is measured at 0 C and 105 C at each corner's process and
supplies; the model's ramp runs from 0 to 105 C.

## 4 Modes

**Multiplication factor.** N = 12 to 16, written into NDIV (0x1) and latched at each start; the
controller starts by itself after reset with N = 16. An N outside 12 to 16 raises `cal_fail` at
that start.

| N | ring | spine taps (ring/4) | `ckm`, `ckr` (ring/32) |
|---|---|---|---|
| 12 | 2.4 GHz | 600 MHz | 75 MHz |
| 13 | 2.6 GHz | 650 MHz | 81.25 MHz |
| 14 | 2.8 GHz | 700 MHz | 87.5 MHz |
| 15 | 3.0 GHz | 750 MHz | 93.75 MHz |
| 16 | 3.2 GHz | 800 MHz | 100 MHz |

Fractional injection for non-integer ratios is not in this IP.

**Automatic mode** (CTRL.manual = 0): calibration, injection, lock detection and drift tracking
run by themselves (section 7). **Manual mode** (CTRL.manual = 1): the codes come from MAN_CM,
MAN_FM, MAN_CR, MAN_FR and `inj_en` from CTRL[2]; no calibration, no tracking, no lock
detection (for bring-up).

**What is simulated at which N.**

| what | N | source, run |
|---|---|---|
| the whole transistor loop (lock, power, spur, model agreement, safe area) | 16 only | extracted, [CI f4af145] |
| lock range | 16 | extracted, [CI f4af145] |
| replica match | the codes for 3.2 GHz (16) | extracted, [CI f4af145] |
| jitter estimate | 16 (800 MHz tap) | extracted, [CI f4af145] |
| duty and skew at the taps | ring inputs of 3.2 and 2.4 GHz (16 and 12) | schematic, [CI f4af145] |
| tuning range, band overlap, fine step | every N: the free-running ring over its bands and codes | extracted (sampled codes), [CI f4af145] |
| ramp, cold start (model) | 16 | model, [CI f4af145] |
| cold start of the controller around the model | 12 to 16 | RTL, [make logic-bench] |

The sign-off runs the whole transistor loop at N = 16; `make loops` runs it at N = 12 and 14 and at
0 C and 105 C (section 5). N = 13 and 15 are not simulated on transistors.

## 5 Every N and temperature on transistors

The whole transistor loop (every analog block, the drawn ring and injector extracted) at tt,
outside the sign-off's N = 16 at the corner's own temperature: N = 12 and N = 14 from the bench's
own preset search, and N = 16 at 0 C and 105 C on the codes that the loop model's tracking holds
there after a trim at 27 C (the model on the committed tt parameter file: band 6 fine 66 trimmed,
fine 72 held at 0 C, fine 53 at 105 C). All five runs locked. [make loops 12-20], from
[docs/sweeps/loops_tt.md](sweeps/loops_tt.md); static phase in ring UI against the reference,
as the loop bench reads it.

| N | temperature | codes | free-running | locked | power | spur at t0 | static phase, transistors / model | model_error_pct | source, run |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 27 C | 2, 76 | 2.4005 GHz | yes | 54.43 mW | -42.07 dBc | +0.496 / +0.385 UI | not measured: the phase still moved 0.034 UI a period at the step | extracted / model, [make loops 12-20] |
| 12 (14 periods before the step) | 27 C | 2, 76 | 2.4005 GHz | yes | 54.43 mW | -42.05 dBc | +0.496 / +0.385 UI | **43.42 %** (0.81 % with the code's own frequency in the model's table) | extracted / model, [make loops 12-20] |
| 14 | 27 C | 4, 74 | 2.7989 GHz | yes | 54.95 mW | -35.32 dBc | +0.401 / +0.454 UI | 9.14 % | extracted / model, [make loops 12-20] |
| 16 | 0 C | 6, 72 | 3.1941 GHz | yes | 56.24 mW | **-32.12 dBc** | +0.466 / -0.454 UI | 11.14 % | extracted / model, [make loops 12-20] |
| 16 | 105 C | 6, 53 | 3.1915 GHz | yes | 53.45 mW | -36.92 dBc | -0.469 / -0.408 UI | **23.65 %** (19.51 % with the code's own frequency) | extracted / model, [make loops 12-20] |

The absolute static phases of model and transistors differ by an offset: the model puts the
ring's edge at the injection instant when nothing is detuned, the transistors' pulse lands away
from it; the record compares the part that the detuning adds as well. Two runs miss the model
agreement row's 20 %: the loop bench's model file sampled each band at four fine codes only, and
its straight line ran 0.14 to 0.20 % above the ring at the codes between; with the preset code's
measured frequency added, the comparison gives the figures in brackets. The loop bench now adds
that code to its file (after these runs; `make loops` has not run since). The spur at 0 C misses
the stretch row's -35 dBc; its cause there is not established
([docs/failures/loop-temperature-rows.md](failures/loop-temperature-rows.md)).

## 6 Register map

4-bit address, 8-bit data. A write takes effect at the `clk` edge where `reg_we` is high; a read
is: set `reg_addr`, one `clk` edge, take `reg_rdata`. Unused bits read 0; writes to read-only
addresses and to unused bits are ignored. The full description, with the tracking and lock rules,
is [docs/registers.md](registers.md).

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] start | 0 | write 1: restart the whole sequence (N latched again; cal_fail, lol, lol_seen and FLAGS cleared); reads 0. A write with bit 0 set is a start and nothing else: bits [3:1] and [7:6] keep their values; a write with bit 0 clear writes them. At 0x0 on every page |
| | | | [1] manual | 0 | 1: codes and `inj_en` from the MAN registers and CTRL[2]; writing 0 again restarts the sequence |
| | | | [2] man_inj_en | 0 | `inj_en` in manual mode |
| | | | [3] track_en | 1 | background drift tracking on |
| | | | [5:4] | 0 | read 0 |
| | | | [7:6] page | 0 | the page that 0x1..0xF reach: 0 this map, 1 the settings, 2 the read-back ([docs/registers.md](registers.md)); 3 reads 0 |
| 0x1 | NDIV | rw | [4:0] N | 16 | multiplication factor, latched at each start; outside 12..16 raises cal_fail |
| 0x2 | STATUS | ro | [0] ready, [1] locked, [2] lol_seen, [3] cal_fail, [7:4] state | 0 | lol_seen sticky (set by a loss of lock, cleared by CTRL.start and reset); state as in section 7 |
| 0x3 | MAN_CM | rw | [2:0] | 0 | manual main band |
| 0x4 | MAN_FM | rw | [6:0] | 64 | manual main fine code |
| 0x5 | MAN_CR | rw | [2:0] | 0 | manual replica band |
| 0x6 | MAN_FR | rw | [6:0] | 64 | manual replica fine code |
| 0x7 | CM | ro | [2:0] | 4 | main band applied now |
| 0x8 | FM | ro | [6:0] | 64 | main fine code applied now |
| 0x9 | CR | ro | [2:0] | 4 | replica band applied now |
| 0xA | FR | ro | [6:0] | 64 | replica fine code applied now |
| 0xB | OFFSET | ro | [7:0] | 0 | stored fm - fr after the fine search, two's complement |
| 0xC | LOLCNT | ro | [7:0] | 0 | loss-of-lock events, saturating at 255; cleared by reset only |
| 0xD | TRKCNT | ro | [7:0] | 0 | tracking steps applied to the main fine code, saturating at 255; cleared by reset only |
| 0xE | FLAGS | ro | [0] trk_fault | 0 | the tracking froze until the next calibration: it refused a replica window (off its target by more than target/64, 1.56 %, or a window in which the replica's counter stalled: a stopped, dead or glitching replica), or a second step in a row did not move the replica's count |
| | | | [1] trk_step | 0 | the tracking re-measured the fine step at a quiet reversal (see Drift tracking) |
| | | | [2] code_end | 0 | in LockDet or Locked a fine code (fm or fr) sat at 0 or 127, the end of its range: a drift further that way can no longer be followed, and the main will lose lock if it goes on (set before that loss) |
| | | | [3] lol_rep | 0 | a loss of lock came within T (LOLCFG.win) of the one before |
| | | | [4] trk_nomove | 0 | a tracking step did not move the replica's count and was undone (see Step check); alone (without trk_fault) it can also come from a working step that the counts' noise hid once |
| | | | [5] cal_step | 0 | the calibration failed (cal_fail) because a ring's fine step estimate was under N, a fine code that does not move its ring (see Sequence, Verify) |
| | | | [7:6] | 0 | read 0. Every FLAGS bit is sticky: set by its event, cleared by CTRL.start, leaving manual mode and reset (not by the restart after a loss of lock) |
| 0xF | LOLCFG | rw | [3:0] max | 4 | the count of losses of lock in a row of repeats (each within T of the one before) at which the sequence goes to Fail (cal_fail) instead of recalibrating; 1: every loss ends in Fail; 0: never (lol_rep is still set) |
| | | | [7:4] win | 7 | T = 1024 x 2^win `clk` cycles: 10.24 us x 2^win, 10.24 us .. 335.5 ms; 7: 1.31 ms |


## 7 Start-up sequence and its time

After reset the controller starts by itself with N = 16:

| state (STATUS[7:4]) | what it does | time |
|---|---|---|
| 0 Idle | latches N | one cycle |
| 1 Wait | the rings start at band 4, fine 64, injection off | 128 `clk` cycles |
| 2 Band | binary band search on the main ring's count (the fine code at mid-scale), ending on the nearer of b and b + 1 | 3 windows of 256 cycles |
| 3 Fine | binary fine search of the main ring (injection off) and of the replica at once | 7 windows of 512 cycles |
| 4 Verify | one long window at the searched codes: a ring off its target by more than 0.78 % goes to Fail; else each code is corrected by -3..+3 from the measured error and fine step, the offset fm - fr is stored, and injection goes on | 1 window of 2048 cycles |
| 5 LockDet | `ready` = 1; locked after 8 windows in a row with the running count within +-1; 32 windows without that go to Fail | windows of 256 cycles |
| 6 Locked | `locked` = 1; a running count outside +-1 is a loss of lock: `lol`, injection off, the sequence restarts at Band; drift tracking holds the replica at its calibrated frequency and the main at the replica's code plus the offset | |
| 7 Fail | `cal_fail` = 1, injection off, held until CTRL.start | |
| 8 Manual | codes from MAN_*, `inj_en` from CTRL[2] | |

For another N: write NDIV with N, then CTRL with 0x01 (a start alone: the mode bits and the page stay), and wait for
`locked` (STATUS[1]). `cal_fail` (STATUS[3]) means that no band reaches the target or that lock was
not reached; a new start is the only way out.

**Cold-start time**, from the rise of `rst_n` to `locked`:

| figure | value | source, run |
|---|---|---|
| the RTL's own count (reset synchroniser 0.04, Wait 1.28, Band 7.98, Fine 36.54, Verify 20.61, LockDet 20.58 us) | 8703 cycles, 87.03 us | arithmetic on the RTL ([docs/registers.md](registers.md), "Cold-start time budget") |
| the specification's row cold_start | 87.0 us at tt, slow and fast (limit 100 us) | model, [CI f4af145] |
| the RTL around behavioural rings, N = 16 (from CTRL.start at N = 12: 8701 cycles) | 8702 cycles, 87.01 us | RTL, [make rtl-test] |
| the RTL around the loop model, three parameter files | 87.02 us at N = 16, 87.10 us at N = 12 to 15 | RTL, [make logic-bench] |

The lock is judged by counting, so these times do not hold a transistor ring's pull-in: the 13 us
left under the 100 us limit is what a real ring's pull-in and start must fit in. No cold start
has been simulated on transistors; the whole transistor loop starts from preset codes near lock.

## 8 Figures of the specification

One row per locked row of `signoff/emilc.limits.toml`, `signoff/emilc_ring.limits.toml` and
`signoff/emilc_injector.limits.toml`, per row of the project's own in `signoff/emilc.toml`, and the
goal that relates two of them, all from [CI 2362894]: the README's table, made by
`scripts/results_table.py` from that run's report.json and spec/values.csv (its line above the
table names the run; its View column says how each row's view is decided). Rows of the project's
own are bounds that the project set itself; the others are the specification's (the customer
request, "Binding rows" and "Stretch rows", and the rows for lock, model agreement, logic and
slack that go with it). "-" marks a corner at which the row is not judged.

<!-- results table: scripts/results_table.py -->

Sign-off run of 2362894 (`signoff run`, report.json of 2026-12-22 06:54 UTC): emilc SIGNOFF OPEN, emilc_ring SIGNOFF PASS, injector SIGNOFF PASS. Made by scripts/results_table.py; views as that script decides them.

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


Notes on the rows:

- **Tuning rows.** In CI the tune bench runs sampled codes (the band ends and the DAC's major
  carries) and checks that each band is monotonic at them. Every code of every band has been
  swept only on the schematic, before the ring was drawn, at tt and slow: monotonic over all 128
  codes of every band, one LSB 0.191 to 0.244 % at tt and 0.186 to 0.279 % at slow (schematic,
  [make tune 12-19]); the drawn ring and the fast corner have not been swept code by code.
- **ring_reach_extracted.** On the cascoded ring, with the injector-to-ring wire: 4.2406 /
  3.6834 / 4.8833 GHz at tt / slow / fast ([ring 590ff5f], extracted). In [CI 3e4ef7a] bench ringx
  left the wire out and gave 4.077 / 3.621 / 4.654 GHz on the ring of then (extracted). On the schematic with its 8.4 fF wire estimates, both without
  that wire, the same bench gave 4.770 / 4.163 / 5.515 GHz, so the drawn ring keeps 0.855 / 0.870 /
  0.844 of its schematic's speed (`signoff sim` with `--schematic`, 2026-12-20).
- **lock_range.** On the schematic the same bench gave 1.5 % above and 1.6 % below (the CI
  rehearsal of 2fb326b, schematic); on the drawn blocks 1.2 % at slow ([CI 3e4ef7a]) and 1.5 % with
  the cascoded ring ([CI a1a2420]). The row (1.0 %) is met; the
  project's aim of 2.0 % is not (section 14).
- **power** is judged at tt only; the slow and fast figures are the same bench's, printed beside.
- **flow_ring_period and the goal ring_clock_period_margin_ns.** The controller's constraints
  time ckm and ckr at 6.3 ns: the tune bench's highest frequency at fast, 4.8258 GHz (extracted,
  `signoff sim signoff/emilc.toml tune --corner fast` on 8eb280a, 2026-12-21; 4.8253 GHz in
  [CI a1a2420]), raised by a 5 % margin whose basis `flow/constraint.sdc` states (the bias
  reference's spread, 1.2 % between the ring alone on an ideal bias and on the bandgap, [ring
  590ff5f]; mismatch of a top code that is never trimmed, not measured). The goal fails the
  sign-off when the period that the flow bench read back from the timer exceeds 32 / (1.05 x the
  tune bench's greatest fmax) of the same run.
- **Lock rows.** The whole loop starts 0.35 UI early (aimed), runs 8 injected periods, takes a
  0.1 UI reference phase step, runs 6 more and is judged on its last 20 periods: locked means a
  start error of at least 0.25 UI, exactly 16 ring cycles in each of the last 20 periods, and a
  phase that moves by at most 0.01 UI from one of them to the next (README, "How the loop is
  started in the bench"). Start error, cycles and largest phase step in [CI 3e4ef7a]: tt 0.365 UI,
  16, 0.0005 UI; slow 0.352 UI, 16, 0.0011 UI; fast 0.376 UI, 16, 0.0002 UI (extracted).
- **jitter** is an estimate: ngspice has no periodic noise analysis and its devices are silent in
  transient, so the figure is assembled from .noise at the cycle's bias points, the ring's
  impulse sensitivity from charge kicks, and the realignment transfer.
- **Logic rows.** The logic bench runs the Verilated RTL around the loop model on the committed
  parameter files `tests/cases/model_params_{tt,slow,fast}.txt`, written by the model bench of the
  CI rehearsal of 946e6a0 (2026-12-21, extracted injector and ring, schematic otherwise, as their
  headers and source lines say); it has no corner of its own.
- **Model rows.** The model's figures at each corner use the parameters that the model bench
  measured in the same run on the transistors (ring and injector extracted). The frequency-step
  comparison at slow sits 3.7 points under its bound: after the +0.3 % step the transistors'
  phase creeps back by about 0.0005 UI a period, which the model does not have
  ([docs/failures/model-freq-step-fast.md](failures/model-freq-step-fast.md)).

## 9 Further figures

Figures that no row judges, each with its source and run.

**The loop at N = 16** (extracted, benches loop and model). [CI 2362894]'s figures: preset codes band 4 fine 66
(3.1969 GHz), band 7 fine 57 (3.1988 GHz), band 2 fine 56 (3.2021 GHz) at tt / slow / fast, the loop
bench's search on the free ring; the model bench's kappa 1.2089 / 0.7387 / 1.2090 and the lock range
that its curve predicts, above / below, 1.64 / 2.83 %, 1.97 / 2.78 %, 1.49 / 2.70 % (extracted). The ring before the cascodes, [CI 3e4ef7a]:

| figure | tt | slow | fast |
|---|---|---|---|
| preset codes (band, fine) found by the logic's search rule, and the ring there | 6, 66: 3.1969 GHz | 7, 85: 3.2023 GHz | 4, 82: 3.1974 GHz |
| kappa, the phase-transfer curve's slope at the lock point (bench model) | 0.698 | 0.651 | 0.732 |
| lock range that the curve predicts, above / below (bench model) | 2.13 / 1.81 % | 2.18 / 2.00 % | 2.03 / 1.50 % |

On that extracted ring 3.2 GHz lay higher in the band plan than on the schematic (bands 6, 7 and
4 at tt, slow and fast, against 4, 5 and 3): at slow the loop ran in the top band at fine 85 of
127, and the model's 0 to 105 C ramp held there. On the cascoded ring the loop's 3.2 GHz lies in
bands 4, 7 and 2 at tt / slow / fast ([CI a1a2420]: band 4 fine 66, band 7 fine 57, band 2 fine
56).

**Injector and pulse path** (schematic, the blocks' development decks, 2026-12-20):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| charge per reference pulse, the injector's schematic | 208.9 fC | 206.1 fC | 200.4 fC | [devsim injector_charge.sp] |
| the pulse, share of a ring period (3.2 GHz) | 0.39 | 0.46 | 0.33 | [devsim injector_charge.sp] |
| reference to `pp` delay | 174 ps | 241 ps | 133 ps | [devsim pulsegen_tb.sp] |
| drift of that delay over 0 to 105 C with a 1 % vdd step (the block table's limit: 12 ps at slow) | 9.4 ps | 11.2 ps | 9.1 ps | [devsim pulsegen_coef.sp] |
| `pp` width over the seven corner and cross combinations | 99.8 to 143.3 ps | | | [devsim pulsegen_tb.sp] |

No HBT of the injector sees more than about 1.1 V of VCE, pulsing or idle (README, "The
design in brief"). With the reference 2 % under the free-running ring at slow the ring held; 2 % over
it, its phase alternated from period to period ([devsim injector_pull.sp], slow, schematic,
2026-12-20).

**Output path** (schematic, [devsim spine_tb.sp], [devsim cmldiv2_tb.sp], 2026-12-19 and
2026-12-20; [docs/interfaces.md](interfaces.md), "Output path"): insertion delay from the spine's
input to a tap 342 / 477 / 257 ps at tt / slow / fast; its slope against the spine's own vdd 5.4 /
8.0 / 3.6 ps per % of vdd; the nominal skew is 0 (a balanced tree) and the skew comes from
mismatch alone. The CML divider's single-ended swing 0.30 to 0.41 V (slow to fast).

## 10 Power

**Measured on the whole IP.** The loop bench measures only the total: the mean power drawn from
`vddh` and `vdd` together over the 20 judged reference periods of the locked loop at N = 16, with
every analog block of the top level in it (both rings, both injectors, the four CML dividers, the
two converters, the spine with its tap loads, the seven TSPC dividers, the pulse generator and
the bandgap):

| figure | tt | slow | fast | source, run |
|---|---|---|---|---|
| analog power, both supplies (the row power, judged at tt: at most 90 mW) | 54.77 mW | 44.71 mW | 65.98 mW | extracted, [CI 2362894], bench loop |
| the same, the ring before the cascodes | 55.4 mW | 44.6 mW | 67.1 mW | extracted, [CI 3e4ef7a], bench loop |
| the same, the cascoded ring | 54.77 mW | | 65.98 mW | extracted: tt [CI a1a2420]; fast `signoff sim signoff/emilc.toml loop --corner fast` on d16c154, 2026-12-21 |

No bench of the sign-off measures the power of one block in the loop. The blocks' development
decks give each block's own figure on its schematic, as its header in `analog/` records it; they
are listed here with the budgets of [docs/interfaces.md](interfaces.md), "Power budget at
typical":

| block | copies | its own figure, tt / slow / fast | budget (each, tt) | source, run |
|---|---|---|---|---|
| ring | 2 | about 9 mW at tt (3.5 to 3.6 mA from vddh, band 7, with 50 uA into ib) | 12 mW | schematic before it was drawn, operating point (`analog/ring.sp` header) |
| injector | 2 (the replica's idle) | 6.7 mW at tt (2.69 / 2.48 / 2.93 mA from vddh, ib's 50 uA included) | 5 mW | schematic, [devsim injector_charge.sp], 2026-12-20 |
| cmldiv2 | 4 | 4.44 / 3.38 / 5.37 mW from vddh (ib not included) | 5 mW | schematic, [devsim cmldiv2_tb.sp], 2026-12-20 |
| cml2cmos | 2 | 1.11 / 0.94 / 1.36 mW at 800 MHz (ib not counted; the fast figure is a run's plus 50 uA, arithmetic) | 4 mW | schematic, [devsim cml2cmos_tb.sp], 2026-12-19 |
| spine with its tap loads | 1 | 2.27 / 2.00 / 2.57 mW from vdd at 800 MHz (1.70 / 1.50 / 1.92 at 600 MHz) | 8 mW | schematic, [devsim spine_tb.sp], 2026-12-19 |
| tspc_div2 | 7 | first stage at 800 MHz input 19.7 / 17.4 / 22.4 uW; the reference divider 4.9 / 4.4 / 5.4 uW | 0.3 mW | schematic, [devsim tspc_div2_tb.sp] (no date in the header) |
| pulsegen | 1 | 158 / 140 / 178 uW from vdd with `en` = 1 (79 / 70 / 92 uW with `en` = 0), loaded by the earlier injector's HBT bases | 1 mW | schematic, [devsim pulsegen_tb.sp], 2026-12-20 |
| bgr with its twelve outputs | 1 | 1.90 / 1.62 / 2.23 mW | 3 mW | schematic, [devsim bgr_tb.sp] (no date in the header) |

These block figures come from separate decks with their own loads and codes; added up at tt
(the TSPC dividers at their first stage's figure) they make about 56 mW, near the loop's 55.4 mW,
but that sum is arithmetic, not a run. Each injector's 6.7 mW is over its 5 mW budget; the whole
stays under the 90 mW limit.

**The logic's power**: 12.66 mW at the typical library (1.20 V, 25 C), clk at 100 MHz, ckm and ckr
at the constraints' 6.3 ns, input activity 0.1: OpenSTA on the routed layout, [flow e4efde3]
(9.71 mW with ckm and ckr at 7.0 ns on the smaller controller of [flow 7b41871]). The loop
bench's figure holds no logic: in the transistor loop the codes are held by bench sources.
Analog and logic together: about 67 mW at tt (54.77 mW of [CI a1a2420] + 12.66 mW of [flow
e4efde3], a sum of two runs).

## 11 Area

| part | area | source, run |
|---|---|---|
| main ring, drawn (`layout/ring.py`) | 180953 um2 with its tails cascoded ([ring 590ff5f]: ring.area_um2, DRC clean, LVS 342 devices and 17 ports match, SIGNOFF PASS); 168010 um2 with the fine lines shielded, the larger line drivers and 108 pF on vdl (b9f7ec5, the bounding box of `layout/ring.py`'s GDS, 2026-12-21); 111677 um2 as the local-domain DAC was first drawn (4ca2f60); 64129 um2 (228 x 281 um) before it | ring.area_um2 of the layout script's GDS, [CI 3e4ef7a] (`signoff/ring.toml`: DRC clean, LVS match, SIGNOFF PASS) |
| injector, drawn (`layout/injector.py`) | 2059 um2 (56.2 x 36.7 um), with its substrate ties and mirror-row dummies as in [CI 3e4ef7a] before them | injector.area_um2 of the layout script's GDS, [injector ca6e9a5] (`signoff/injector.toml`: DRC clean, LVS 16 devices and 7 ports match, SIGNOFF PASS) |
| controller `emilc_ctrl`, synthesised | 65455 um2 of cell area, no wiring: 4166 cells, 605 flip-flops, no latch | Yosys (read_slang, synth, sg13g2_stdcell typical), [make synth] |
| controller, placed and routed | 109887 um2 of cell area (OpenROAD's design area, the core at 40 % utilisation), 7763 cells, 733 flops: the resizer's buffers and the reset and clock trees included, fill and tap cells not counted (83704 um2 and 5697 cells in [flow 7b41871], before the register pages) | the stock OpenROAD flow, [flow e4efde3] |
| pulse generator, dividers, converters, spine, TSPC dividers, bandgap, top level | not drawn: no area | |

The top level holds two rings and two injectors (main and replica); the replica's ring and idle
injector are instances of the same blocks. The spine's wire loads assume eight fabric entry
points 150 um apart, over 1050 um ([docs/interfaces.md](interfaces.md), "Spine floorplan"), an
estimate that a drawn fabric replaces.

## 12 Plots

`tune_tt.png`, `lock_tt.png` and `spur_pattern_tt.png` are of [CI 2362894] (extracted ring and
injector); the other captions name their own runs.

- [docs/img/tune_tt.png](img/tune_tt.png): the main ring's free-running frequency against the
  fine code in each of the eight bands at tt, with 2.4 to 3.2 GHz shaded: the sampled codes of
  bench tune in [CI f4af145] (the band ends and the DAC's major carries, 40 codes), the drawn ring
  extracted, 1.733 to 3.957 GHz (`benches/plot_tune.py` on that run's tune.csv; its title names
  the views from the run's netlist).
- [docs/img/lock_tt.png](img/lock_tt.png): the whole transistor loop at N = 16 at tt in
  [CI f4af145] (extracted ring and injector): the phase error at each reference edge from the
  start error of -0.365 UI to lock, the 0.1 UI reference phase step at about 51 ns with the
  transistors' and the model's response to it, and the ring's frequency settling at 3.2 GHz
  (`benches/plot_loop.py` on that run's loop.csv).
- [docs/img/realign_tt.png](img/realign_tt.png): the phase-transfer curve, the pull g(e) of one
  injection against the phase error e, from the decays of -0.42, +0.42 and +0.1 UI steps, beside
  the line of full realignment g = e. Schematic, at tt, band 4 fine 79: the curve session of bench
  model (`kappa_run`) run by a development driver on the sign-off's tt header, 2026-12-20.
- [docs/img/phase_noise_tt.png](img/phase_noise_tt.png): the phase noise at a spine tap by
  source, 10 kHz to 100 MHz: the free-running ring, the injection-locked ring, the reference (an
  assumed floor times N squared, low-passed), the output path, and the locked total. An estimate
  on the schematic, from `signoff sim signoff/emilc.toml jitter --corner tt` with the bench of
  3c5ff76, 2026-12-19 (rms 1.877 ps, as its caption says; the extracted estimate of
  [CI f4af145] is 1.98 ps).
- [docs/img/ring_layout.png](img/ring_layout.png): the drawn main ring as `make layout` draws it
  (`layout/ring.py`): the four stage tiles around the centre, mirrored, with the HBT rows at the
  centre line, the band banks and the DAC rows above and below, and the strip of fine-bit
  drivers, band decoder and vertical bit lines on the left. The layout of the rehearsal's commit
  (the script has changed in its comments only since the picture).
- [docs/img/injector_layout.png](img/injector_layout.png): the drawn injector (`layout/injector.py`):
  the three HBTs in one row with xp and xn on the edge that faces the ring's stage 1, the tail
  and mirror in one row below, the predriver beside with its supply capacitor over it.

## 13 The recorded sweeps: temperature (model) and mismatch (transistors)

**Temperature.** `make sweep` runs the loop model, with the Verilated controller, through 1 ms
sweeps of 0 to 105 C and of 105 to 0 C (ten times the rate of the specification's 10 ms ramp) on
each corner's parameter file in `tests/cases/` (the model bench of [CI f4af145], the drawn ring
and injector extracted), each with 1 % steps of vdd at 0.3 ms and of vddh at 0.6 ms, both down and
both up. Record: [docs/sweeps/temp_sweep.md](sweeps/temp_sweep.md) (model, 2026-12-20).

| corner | direction | lock | peak phase error, steps down / up | main band; fine range | tracking steps |
|---|---|---|---|---|---|
| tt | 0 to 105 C | held in both | 0.127 / 0.128 UI | 6; 55 to 72 | 16 / 17 |
| tt | 105 to 0 C | held in both | 0.154 / 0.138 UI | 6; 53 to 70 | 17 / 17 |
| slow | 0 to 105 C | held in both | 0.120 / 0.134 UI | 7; 84 to 95 | 11 / 11 |
| slow | 105 to 0 C | held in both | 0.093 / 0.067 UI | 7; 84 to 93 | 9 / 9 |
| fast | 0 to 105 C | held in both | 0.140 / 0.140 UI | 4; 57 to 82 | 25 / 25 |
| fast | 105 to 0 C | held in both | 0.258 / 0.234 UI | 4; 55 to 80 | 25 / 24 |

The lock holds at every corner at ten times the specification's rate. The row ramp_phase (at most
0.1 UI) judges the 10 ms ramp (0.046 to 0.060 UI, section 8), not these sweeps. The model's ramp
does not print the replica's codes, nor the time of a lost lock (none was lost).

**Mismatch.** `make mismatch`: 30 fixed-seed samples (seeds 1 to 30) of the match bench
(extracted) and of the spine bench (schematic) at tt. Record:
[docs/sweeps/mismatch_tt.md](sweeps/mismatch_tt.md) (2026-12-20).

| figure | row's limit | min | max | mean | sigma |
|---|---|---|---|---|---|
| replica residual after trim, 0 C and 105 C | at most 0.5 % | 0.040 % | 0.471 % | 0.180 % | 0.116 % |
| lowest tap duty | at least 47 % | 49.02 % | 50.33 % | 49.75 % | 0.31 % |
| highest tap duty | at most 53 % | 49.59 % | 50.95 % | 50.25 % | 0.36 % |
| tap skew (stretch) | at most 15 ps | 2.4 ps | 8.4 ps | 4.9 ps | 1.7 ps |

No sample misses a row. The replica's residual has the thinnest margin: its worst sample (seed 22)
leaves 0.03 points, and the mean plus three sigma is 0.53 %, over the limit. Which devices'
mismatch sets it has not been analysed.

## 14 What is not met or not simulated

Every open item of the sign-off (`signoff/pending`), in plain words:

- **The full tuning sweep on the drawn ring** (tune-full-sweep-record): every code of every band
  has been swept, and found monotonic, only on the schematic at tt and slow; the drawn ring's
  extraction and the fast corner have not been swept code by code (each corner takes some 45
  minutes of the whole 8-core machine). CI checks sampled codes, where the largest steps lie.
- **The spur aim** (spine-spur-aim): the project's row tap_spur holds the spur at a tap at
  -40 dBc at every corner, and aims at -45 dBc. On the cascoded ring: -48.89 / -64.23 dBc at tt /
  slow ([CI a1a2420], extracted) and -51.83 dBc at fast (`signoff sim signoff/emilc.toml loop
  --corner fast` on d16c154, 2026-12-21, through the bench's fallback to the replica's reset
  codes); the ring before the cascodes gave -31.7 / -30.1 / -31.0 dBc ([CI 3e4ef7a]). The split by
  mechanism still puts the detuning's sawtooth first
  ([docs/failures/injector-spur.md](failures/injector-spur.md)).
- **The model against the transistors away from N = 16 and 27 C** (loops-model-agreement): in
  the recorded runs of `make loops` every loop locked, but the model's step response missed the
  model-agreement row's 20 % at N = 16 and 105 C (23.65 %) and at N = 12 (43.42 %, with 14
  periods before the step; with the standard 8 the phase had not settled). The loop bench's model
  file sampled each band at four fine codes, and its straight line ran 0.14 to 0.20 % above the
  ring between them; with the code's measured frequency the comparisons give 19.51 % and 0.81 %.
  The bench now adds that code; `make loops` has not run again since (section 5).
- **The fine-code kick and the model's tracking errors**: met and in the sign-off's run since
  [CI 2362894]. The model bench steps, on the injected ring, one carry of each size that its ramp
  crosses and 63 -> 64 -> 65 -> 64 -> 63 in each band in use, each code held until settled; row
  code_kick (the largest excursion beyond the settled shift) gave 0.0075 / 0 / 0.0142 UI at tt /
  slow / fast (at most 0.02; extracted), and the same runs give the model's kick table (the first
  phase after the step less the ideal step's part) and the carries' frequencies, with the lock
  point's drift at 0 and 105 C from the curve deck; the ramp rows are judged with them. Before the
  cascodes the kick bench of then gave 0.0479 / 0.0862 / 0.0294 UI on the ring as first drawn and
  0.0004 / 0.0011 / 0.0012 UI after the lines were shielded (`make kick` on b9f7ec5, 2026-12-21,
  extracted; [docs/failures/ring-fine-line-coupling.md](failures/ring-fine-line-coupling.md)).
  The free ring's reading, which the bench also prints for comparison, misses a slow tail of the
  7-bit step that the model does not carry
  ([docs/failures/model-kick-slow-tail.md](failures/model-kick-slow-tail.md)).
- **The lock range's margin** (lock-range-margin): the lock range at slow is 1.5 % on the drawn
  blocks with the cascoded ring (extracted, [CI a1a2420]; 1.2 % before the cascodes, [CI
  3e4ef7a]), which meets the row's 1.0 %, but not the project's aim of 2.0 %; the schematic gave 1.5 % above
  and 1.6 % below. Three attempts are recorded
  ([docs/failures/injector-lock-range.md](failures/injector-lock-range.md)); the side above the
  free-running frequency is bounded by the shortest half-cycle that stage 2 passes, not by the
  injector's strength.
- **The injection pulse's width** (pulse-width-window): the pulse is to be 30 to 50 % of a ring
  period (93.75 to 156.25 ps) at every corner and cross combination (the customer request's block
  table, pulse generator); `pn` at fast is 92.8 ps, 1.2 ps under ([devsim pulsegen_tb.sp], fast,
  schematic, 2026-12-20). A wider width resistor put every corner inside but cut the lock range
  above the free-running frequency at slow to 1.4 % (bench lockrange, the CI rehearsal of
  f78a8ef, schematic), so it was not kept
  ([docs/failures/pulsegen-width-lock-range.md](failures/pulsegen-width-lock-range.md)).
- **CI time** (ci-time): the customer request aims the CI at 30 minutes, the project at 95
  alone on the 8-core machine and never over 105; [CI 590ff5f] took 102 minutes with about two
  cores of other work beside it; [CI 2362894] took 84.8 minutes without the DAC-driver fault (some 95 with it, an estimate)
  ([docs/failures/ci-time-aim.md](failures/ci-time-aim.md)). This is a property of the checks, not
  of the IP.
- **A planted band-decoder slip that one row no longer sees** (fault ring_band6_decoder): with
  band 6 made to run as band 7, the least overlap stays 58.84 / 59.07 / 58.06 % at tt / slow /
  fast on the cascoded ring (the fault run of [CI a1a2420], extracted; 51.5 / 54.0 / 51.1 % on the
  ring of [CI 3e4ef7a]), so the row band_overlap (at least 50 %) does not fail, as the extracted
  bands overlap more than the schematic's. The same slip is caught by the project's row band_step
  (least band step 0.0027 / 0.0005 / 0.0022 %, [CI a1a2420]).
- **A planted band-switch slip that the ramp no longer sees** (fault ring_band_switch_length):
  band switches drawn at l = 1 um give 0 lost locks at every corner in the model's ramp (tc1
  9.83e-4 / 3.77e-5 / 1.33e-3 per K at tt / slow / fast against the design's 4.45e-4 / 6.94e-5 /
  7.01e-4), so the row ramp_lock does not fail: on the drawn ring the loop's 3.2 GHz lies in
  bands 6, 7 and 4, with one, none and three switched units in, fewer than the schematic's
  bands 4, 5 and 3 (three, two and four units); at fast, with three units behind the slipped
  switches, the ramp still lost no lock (peak phase error 0.049 UI) (the fault and spec runs of
  [CI 3e4ef7a]). On the cascoded ring the loop's 3.2 GHz lies in bands 4, 7 and 2, and the slip
  again lost no lock at tt and slow (peak 0.0608 / 0.0561 UI); at fast its model bench gave no
  figure (the fault run of [CI a1a2420]).

**Not simulated**, besides the items above:

- the lock itself at N = 13 and 15, at N = 12 and 14 away from tt, and at temperatures other than
  each corner's own away from tt (section 5), and any cold start, calibration or long run on
  transistors: those use the model;
- the top level as a layout: only the ring and the injector are drawn, their extraction holds
  capacitance only, and the other blocks are schematics with estimated wire loads;
- the fabric's own load on the taps beyond the spine's estimated receivers, and any reference
  other than the 1.2 V CMOS square wave described in section 2;
- random jitter in a transient: the jitter and phase noise figures are estimates.
