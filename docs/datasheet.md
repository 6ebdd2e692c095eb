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

**State of this IP.** The IP is not signed off. Every figure on this page that the CI makes is
that of one CI run, [CI dba02b6] (section 1); section 8 is its table, made by
`scripts/results_table.py` from that run's folders; every item that it did not meet is on
`signoff/pending` and in section 14, and the stretch row that it missed (which gates nothing) in
section 14 (only SIGNOFF PASS is a sign-off). Figures that the CI does not make name their own
runs. Every transistor figure on this page comes from ngspice simulations, of schematics or of
extracted layouts as each figure says. No silicon exists, and the top level is not drawn.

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

- **[CI dba02b6]**: the CI rehearsal of dba02b6: `bash .ci/run` on a clean clone of that commit
  with an empty HOME, 2026-12-22, started 08:44 UTC, on the project's 8-core machine with no
  other simulation beside it: 79.2 minutes (4752 s of wall time, the log's last line; the spec check 2601 s,
  58 of 58 items passed; the fault runs 2135 s, 3 of 5 caught and the two misses listed in
  `signoff/pending`); SIGNOFF OPEN on `signoff/emilc.toml` (open: faults), SIGNOFF PASS on
  `signoff/ring.toml` and `signoff/injector.toml`; the project's own tests (`make unit`,
  `rtl-test`, `model-test`) passed in it. Section 8, and every figure on this page tagged so, is
  this run's, read from its run folders (each bench's `command.log`, `report.json`,
  `spec/values.csv`) and its log.
- **[make tune 12-19]**: `make tune`, every code of every band, on the ring's schematic before the
  ring was drawn and before its tails were cascoded, 2026-12-19
  ([docs/sweeps/tune_tt.md](sweeps/tune_tt.md), [docs/sweeps/tune_slow.md](sweeps/tune_slow.md)):
  a record of an earlier design, cited only where it is the only full sweep.
- **[make loops 12-20]**: `make loops`, the whole transistor loop at tt at N = 12 and 14 and at
  N = 16 at 0 C and 105 C, 2026-12-20 ([docs/sweeps/loops_tt.md](sweeps/loops_tt.md), extracted),
  on the ring before its tails were cascoded: a record of an earlier design (sections 5 and 14).
- **[make synth]**: that target on the controller's RTL, 2026-12-21
  ([docs/registers.md](registers.md), "Implementation figures"); the CI does not synthesise
  apart from the flow.
- **[devsim DECK]**: `scripts/devsim benches/blocks/DECK CORNER`, a block's development deck on its
  schematic, with the date that the block's header gives.
- **[top fast 12-22]**: development decks of the whole top level at fast, N = 16, 2026-12-22, on
  the circuits of dba02b6 (the drawn ring and injector extracted, the other blocks schematics),
  in both start states of the CML dividers; not a bench of the sign-off, and not kept
  ([docs/failures/spur-divider-start-state.md](failures/spur-divider-start-state.md) gives their
  set-up and figures).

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
0 unknown outputs and 0 output bits off their reset values, [CI dba02b6], bench logic's reset
test, `reset_unknown_outputs = 0` and its log's `reset_wrong_values = 0`; RTL).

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
| the whole transistor loop (lock, power, spur, model agreement, safe area) | 16 only | extracted, [CI dba02b6], bench loop |
| lock range | 16 | extracted, [CI dba02b6], bench lockrange (slow) |
| replica match | the codes for 3.2 GHz (16) | extracted, [CI dba02b6], bench match |
| jitter estimate | 16 (800 MHz tap) | extracted, [CI dba02b6], bench jitter |
| duty and skew at the taps | ring inputs of 3.2 and 2.4 GHz (16 and 12) | schematic, [CI dba02b6], bench spine |
| tuning range, band overlap, fine step | every N: the free-running ring over its bands and codes | extracted (sampled codes), [CI dba02b6], bench tune |
| ramp, cold start (model) | 16 | model (parameters measured on the extracted ring and injector), [CI dba02b6], bench model |
| cold start of the controller around the model | 12 to 16 | RTL around the model on the committed parameter files, which are of the ring before its tails were cascoded (section 8, "Logic rows"), [CI dba02b6], bench logic |

The sign-off runs the whole transistor loop at N = 16 only. On the present design the loop has run
at N = 12 only outside the CI (section 5); N = 13, 14 and 15, and temperatures other than each
corner's own, are not simulated on the present design's transistors.

## 5 Every N and temperature on transistors

**The present design.** The CI runs the whole transistor loop (every analog block, the drawn ring
and injector extracted) at N = 16 only, each corner at its own temperature (sections 8 and 9,
[CI dba02b6]). Outside the CI the loop bench has run at N = 12 on the present ring and injector
(`EMILC_LOOP_N=12 signoff sim signoff/emilc.toml loop` on 590ff5f, 2026-12-22, extracted, as
`signoff/pending` records it): the spur at t0 was **-37.42 dBc at fast** (band 0 fine 8, the
injected cycle's shape its largest part), over the project's -40 dBc of row tap_spur, which the
sign-off judges at N = 16 only, and -52.09 dBc at slow; its other figures are not given here. N = 13,
14 and 15, N = 12 at tt, and 0 C or 105 C away from each corner's own temperature have not been run
on the present design's transistors.

**History (an earlier design).** [make loops 12-20] ran the whole loop at tt at N = 12 and 14 and
at N = 16 at 0 C and 105 C on the ring before its tails were cascoded ([docs/sweeps/loops_tt.md](sweeps/loops_tt.md)):
all five runs locked, but the model's step response missed row model_agreement's 20 % at N = 12
(43.42 %, with 14 periods before the step) and at N = 16, 105 C (23.65 %), because the loop
bench's model file sampled each band at four fine codes only and its straight line ran 0.14 to
0.20 % above the ring between them (0.81 % and 19.51 % with the preset code's measured
frequency added); the loop bench has added that code to its file since. The spur at 0 C was -32.12 dBc
([docs/failures/loop-temperature-rows.md](failures/loop-temperature-rows.md)). These figures do not
describe the present ring; `make loops` has not run on it.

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
| the specification's row cold_start | 87.0187 us at tt, slow and fast (limit 100 us) | model on each corner's parameters, [CI dba02b6], bench model |
| the RTL around behavioural rings, N = 16 (from CTRL.start at N = 12: 8701 cycles) | 8702 cycles, 87.01 us | RTL, `make rtl-test` in [CI dba02b6] (seq_tb's lines in its log) |
| the RTL around the loop model, the three committed parameter files (of the ring before its tails were cascoded) | 87.02 us at N = 16, 87.10 us at N = 12 to 15, on each file | RTL and model, [CI dba02b6], bench logic |

The lock is judged by counting, so these times do not hold a transistor ring's pull-in: the 13 us
left under the 100 us limit is what a real ring's pull-in and start must fit in. No cold start
has been simulated on transistors; the whole transistor loop starts from preset codes near lock.

## 8 Figures of the specification

One row per locked row of `signoff/emilc.limits.toml`, `signoff/emilc_ring.limits.toml` and
`signoff/emilc_injector.limits.toml`, per row of the project's own in `signoff/emilc.toml`, and the
goal that relates two of them, all from [CI dba02b6]: made by `scripts/results_table.py` from
that run's report.json and spec/values.csv (its line above the table names the run; its View
column says how each row's view is decided). Rows of the project's
own are bounds that the project set itself; the others are the specification's (the customer
request, "Binding rows" and "Stretch rows", and the rows for lock, model agreement, logic and
slack that go with it). "-" marks a corner at which the row is not judged.

<!-- results table: scripts/results_table.py -->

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
tap_spur fails at fast (-38.8 dBc at t0 at N = 16, [top fast 12-22], extracted; section 14, "The
spur aim").

Notes on the rows:

- **Tuning rows.** In CI the tune bench runs 40 sampled codes (the band ends and the DAC's major
  carries) and checks that each band is monotonic at them: monotonic at every code run, in every
  band; the largest step between adjacent codes run 0.248 / 0.275 / 0.240 % at tt / slow / fast,
  at band 3 fine 95 each time ([CI dba02b6], extracted). Every code of every band has been swept
  only on the ring's schematic of 2026-12-19, before the ring was drawn and its tails cascoded, at
  tt and slow: monotonic over all 128 codes of every band, one LSB 0.191 to 0.244 % at tt and
  0.186 to 0.279 % at slow (schematic, [make tune 12-19]); the present ring and the fast corner
  have not been swept code by code.
- **ring_reach_extracted.** Bench ringx of `signoff/ring.toml`: the drawn ring alone at band 7
  fine 127, its ib pin fed by an ideal 50 uA bench source, stage 1 loaded by an idle injector and
  the injector-to-ring wire as the top level does: 4.2406 / 3.6834 / 4.8833 GHz at tt / slow /
  fast ([CI dba02b6], extracted).
- **lock_range.** Bench lockrange at slow, lock runs on a 0.1 % grid at the presets band 7 fine 57
  (free-running 3.19757 GHz): the ring locked with the reference up to 1.5 % above its
  free-running frequency / 16 (not at 1.6 %) and up to 2.4 % below it, where the grid ends; the
  row reads the smaller side, 1.5 % ([CI dba02b6], extracted). The row (1.0 %) is met; the
  project's aim of 2.0 % on each side is not (section 14).
- **power** is judged at tt only; the slow and fast figures are the same bench's, printed beside.
- **flow_ring_period and the goal ring_clock_period_margin_ns.** The controller's constraints
  time ckm and ckr at 6.3 ns: the tune bench's highest frequency at fast, 4.8258 GHz as
  `flow/constraint.sdc` records it (`signoff sim signoff/emilc.toml tune --corner fast` on
  8eb280a, 2026-12-21, extracted; 4.8253 GHz in [CI dba02b6]), raised by a 5 % margin whose basis
  that file states (the bias reference's spread: bench ringx's ring on an ideal bias runs
  4.8833 GHz at fast, 1.2 % above bench tune's 4.8253 GHz on the bandgap's mirrors, both
  [CI dba02b6], extracted, the ratio arithmetic; mismatch of a top code that is never trimmed, not
  measured). The goal fails the sign-off when the period that the flow bench read back from the
  timer exceeds 32 / (1.05 x the tune bench's greatest fmax) of the same run: 6.3 ns against
  6.3159 ns in [CI dba02b6], a margin of 0.0159 ns.
- **Lock rows.** The whole loop starts 0.35 UI early (aimed), takes a 0.1 UI reference phase step
  at its 8th injected edge and is judged on the last 20 of its 35 injected periods: locked means a
  start error of at least 0.25 UI, exactly 16 ring cycles in each of the last 20 periods, and a
  phase that moves by at most 0.01 UI from one of them to the next (README, "How the loop is
  started in the bench"). Start error, cycles and largest phase step there in [CI dba02b6]: tt
  0.352 UI, 16, 0.0002 UI; slow 0.342 UI, 16, 0.0003 UI; fast 0.352 UI, 16, 0.0001 UI
  (extracted). At fast the whole deck's operating point was found only with the replica at the
  controller's reset codes (band 4 fine 64), not at the main's band 2 fine 56; the bench fell back
  to that and says so (section 14).
- **jitter** is an estimate: ngspice has no periodic noise analysis and its devices are silent in
  transient, so the figure is assembled from .noise at the cycle's bias points, the ring's
  impulse sensitivity from charge kicks, and the realignment transfer.
- **Logic rows.** The logic bench runs the Verilated RTL around the loop model on the committed
  parameter files `tests/cases/model_params_{tt,slow,fast}.txt`, written by the model bench of the
  CI rehearsal of 946e6a0 (2026-12-21, extracted injector and ring, schematic otherwise, as their
  headers and source lines say), on the ring before its tails were cascoded: not yet the present
  ring's parameters (section 14); it has no corner of its own.
- **Model rows.** The model's figures at each corner use the parameters that the model bench
  measured in the same run on the transistors (ring and injector extracted). The frequency-step
  comparison (row model_freq) gives 7.51 / 2.64 / 2.34 % at tt / slow / fast; at tt its worst is
  the first period after the +0.3 % step (transistors -0.0346 UI, model -0.0374 UI, of a settled
  shift of -0.0377 UI; [CI dba02b6], bench loop).

## 9 Further figures

Figures that no row judges, each with its source and run.

**The loop at N = 16** (extracted, benches loop, model and jitter, [CI dba02b6]):

| figure | tt | slow | fast |
|---|---|---|---|
| preset codes (band, fine) that the loop bench's search finds on the free ring, and the ring there | 4, 66: 3.1969 GHz | 7, 57: 3.1988 GHz | 2, 56: 3.2021 GHz |
| kappa, the phase-transfer curve's slope at the lock point (bench model) | 1.2089 | 0.7387 | 1.2090 |
| lock range that the curve predicts, above / below (bench model) | 1.64 / 2.83 % | 1.97 / 2.78 % | 1.49 / 2.70 % |
| the whole loop's settled phase against the reference (bench loop) | -0.278 UI | -0.064 UI | -0.441 UI |
| the free ring's frequency at 0 / 27 / 105 C at the preset code, the corner's supplies (bench model; the code is found at the corner's own 27 / 105 / 0 C) | 3.19581 / 3.19693 / 3.18669 GHz | 3.26702 / 3.25600 / 3.19878 GHz | 3.20210 / 3.19533 / 3.16127 GHz |
| injection delay, reference to `pp` at half swing, at the corner's temperature (bench model; bench loop's own run reads 172.9 / 238.7 / 132.5 ps) | 172.8 ps | 238.6 ps | 132.3 ps |
| kappa at the jitter bench's lock point (bench jitter, the same codes) | 0.9952 | 0.7460 | 1.3102 |

The lock range that the curve predicts is the model's reading of the curve; the lock range
measured by lock runs is section 8's, 1.5 % at slow.

**Injector and pulse path** (the drawn injector extracted in bench injx of `signoff/injector.toml`,
one pulse of the pulse generator's schematic into the ring's stage-1 load; the other rows on the
schematics, the blocks' development decks, 2026-12-20):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| charge per reference pulse, the drawn injector extracted (row inj_charge_extracted) | 181.09 fC | 164.98 fC | 166.23 fC | [CI dba02b6], bench injx |
| `pp` width and its share of a 3.2 GHz ring period, into the drawn injector | 125.7 ps, 0.402 | 146.7 ps, 0.469 | 100.8 ps, 0.323 | [CI dba02b6], bench injx |
| charge per reference edge and `pp` width in the locked loop of bench lockrange (slow, band 7 fine 57) | | 192.4 to 204.4 fC, 146.5 to 146.6 ps | | [CI dba02b6], bench lockrange (extracted) |
| charge per reference pulse, the injector's schematic | 208.9 fC | 206.1 fC | 200.4 fC | [devsim injector_charge.sp] |
| the pulse, share of a ring period (3.2 GHz) | 0.39 | 0.46 | 0.33 | [devsim injector_charge.sp] |
| reference to `pp` delay | 174 ps | 241 ps | 133 ps | [devsim pulsegen_tb.sp] |
| drift of that delay over 0 to 105 C with a 1 % vdd step (the block table's limit: 12 ps at slow) | 9.4 ps | 11.2 ps | 9.1 ps | [devsim pulsegen_coef.sp] |
| `pp` width over the seven corner and cross combinations | 99.8 to 143.3 ps | | | [devsim pulsegen_tb.sp] |

The development decks drive their own loads: with the drawn injector, benches injx and lockrange
read a wider `pp` at slow (146.5 to 146.7 ps) than the deck's widest combination (143.3 ps), and
the model bench's reference-to-`pp` delay into the drawn injector is 172.8 / 238.6 / 132.3 ps
at tt / slow / fast (the table above, [CI dba02b6], extracted). No HBT of the injector sees
more than about 1.1 V of VCE, pulsing or idle ([devsim injector_charge.sp], schematic, 2026-12-20; the loop bench's
largest VCE over every HBT of the top level is 1.279 / 1.192 / 1.333 V, row hbt_vce, [CI dba02b6]).
With the reference 2 % under the free-running ring at slow the ring held; 2 % over it, its phase
alternated from period to period ([devsim injector_pull.sp], slow, schematic, 2026-12-20).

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
| analog power, both supplies (the row power, judged at tt: at most 90 mW) | 54.769 mW | 44.710 mW | 65.975 mW | extracted, [CI dba02b6], bench loop |

At fast the loop ran with the replica at the controller's reset codes (band 4 fine 64), not at the
main's band 2 fine 56, where the whole deck's operating point was not found (section 8, "Lock
rows"): its power is that of those codes.

No bench of the sign-off measures the power of one block in the loop. The blocks' development
decks give each block's own figure on its schematic, as its header in `analog/` records it; they
are listed here with the budgets of [docs/interfaces.md](interfaces.md), "Power budget at
typical":

| block | copies | its own figure, tt / slow / fast | budget (each, tt) | source, run |
|---|---|---|---|---|
| ring | 2 | not measured on the present ring alone (the figure in `analog/ring.sp`'s header, about 9 mW, is of its schematic of 2026-12-19, before its tails were cascoded) | 12 mW | none |
| injector | 2 (the replica's idle) | 6.7 mW at tt (2.69 / 2.48 / 2.93 mA from vddh, ib's 50 uA included); the drawn injector in bench injx draws 2.70 / 2.49 / 2.94 mA from that bench's vddh source ([CI dba02b6], extracted) | 5 mW | schematic, [devsim injector_charge.sp], 2026-12-20 |
| cmldiv2 | 4 | 4.44 / 3.38 / 5.37 mW from vddh (ib not included) | 5 mW | schematic, [devsim cmldiv2_tb.sp], 2026-12-20 |
| cml2cmos | 2 | 1.11 / 0.94 / 1.36 mW at 800 MHz (ib not counted; the fast figure is a run's plus 50 uA, arithmetic) | 4 mW | schematic, [devsim cml2cmos_tb.sp], 2026-12-19 |
| spine with its tap loads | 1 | 2.27 / 2.00 / 2.57 mW from vdd at 800 MHz (1.70 / 1.50 / 1.92 at 600 MHz) | 8 mW | schematic, [devsim spine_tb.sp], 2026-12-19 |
| tspc_div2 | 7 | first stage at 800 MHz input 19.7 / 17.4 / 22.4 uW; the reference divider 4.9 / 4.4 / 5.4 uW | 0.3 mW | schematic, [devsim tspc_div2_tb.sp] (no date in the header) |
| pulsegen | 1 | 158 / 140 / 178 uW from vdd with `en` = 1 (79 / 70 / 92 uW with `en` = 0), loaded by the earlier injector's HBT bases | 1 mW | schematic, [devsim pulsegen_tb.sp], 2026-12-20 |
| bgr with its twelve outputs | 1 | 1.90 / 1.62 / 2.23 mW | 3 mW | schematic, [devsim bgr_tb.sp] (no date in the header) |

These block figures come from separate decks with their own loads and codes, and no figure of
the present ring alone exists, so they are not added up here. Each injector's 6.7 mW is over its
5 mW budget; the whole stays under the 90 mW limit (54.769 mW at tt, [CI dba02b6]).

**The logic's power**: 12.6583 mW at the typical library (1.20 V, 25 C), clk at 100 MHz, ckm and
ckr at the constraints' 6.3 ns, input activity 0.1: OpenSTA on the routed layout, [CI dba02b6],
bench flow (routed layout). The loop bench's figure holds no logic: in the transistor loop the
codes are held by bench sources. Analog and logic together: about 67.4 mW at tt (54.769 mW of
bench loop + 12.658 mW of bench flow, both [CI dba02b6]; the sum is arithmetic).

## 11 Area

| part | area | source, run |
|---|---|---|
| main ring, drawn (`layout/ring.py`) | 180953 um2 (392.25 x 461.32 um, the GDS's bounding box), its tails cascoded; DRC no violation, LVS 342 devices and 17 ports match | ring.area_um2 of `signoff/ring.toml`, [CI dba02b6] (SIGNOFF PASS); the box from `make layout`'s line in the same run's log |
| injector, drawn (`layout/injector.py`) | 2059 um2 (56.15 x 36.67 um), with its substrate ties and mirror-row dummies; DRC no violation, LVS 16 devices and 7 ports match | injector.area_um2 of `signoff/injector.toml`, [CI dba02b6] (SIGNOFF PASS) |
| controller `emilc_ctrl`, synthesised | 84502 um2 of cell area, no wiring: 5611 cells, 733 flip-flops, no latch | Yosys (read_slang, synth, sg13g2_stdcell typical), [make synth] |
| controller, placed and routed | 109887 um2 of cell area (OpenROAD's design area, the core at the 40 % utilisation that `flow/config.mk` sets), 7763 cells: the resizer's buffers and the reset and clock trees included, fill and tap cells not counted; 733 flops in the flow's synthesised netlist, none without its reset | the stock OpenROAD flow, [CI dba02b6], bench flow (its reset check of 1_2_yosys.v) |
| pulse generator, dividers, converters, spine, TSPC dividers, bandgap, top level | not drawn: no area | |

The top level holds two rings and two injectors (main and replica); the replica's ring and idle
injector are instances of the same blocks. The spine's wire loads assume eight fabric entry
points 150 um apart, over 1050 um ([docs/interfaces.md](interfaces.md), "Spine floorplan"), an
estimate that a drawn fabric replaces.

## 12 Plots

`tune_tt.png`, `lock_tt.png` and `spur_pattern_tt.png` are of [CI dba02b6] (extracted ring and
injector), drawn from its run folders; the other captions name their own runs.

- [docs/img/tune_tt.png](img/tune_tt.png): the main ring's free-running frequency against the
  fine code in each of the eight bands at tt, with 2.4 to 3.2 GHz shaded: the sampled codes of
  bench tune in [CI dba02b6] (the band ends and the DAC's major carries, 40 codes), the drawn ring
  extracted, 1.9579 to 4.2284 GHz (`benches/plot_tune.py` on that run's tune.csv; its title names
  the views from the run's netlist).
- [docs/img/lock_tt.png](img/lock_tt.png): the whole transistor loop at N = 16 at tt in
  [CI dba02b6] (extracted ring and injector): the phase error at each reference edge from the
  start error of -0.352 UI to lock, the 0.1 UI reference phase step at about 51 ns (the edge at
  50.66 ns) with the transistors' and the model's response to it, and the ring's frequency
  settling at 3.2 GHz (`benches/plot_loop.py` on that run's loop.csv).
- [docs/img/spur_pattern_tt.png](img/spur_pattern_tt.png): the spur split at tt in [CI dba02b6]
  (extracted ring and injector, bench loop): the time error of each rising edge within a
  reference period at the ring, the two dividers, the converter and tap t0, with each point's
  sideband (ring -36.85, div1 -31.80, div2 -48.40, conv -48.54, tap -48.51 dBc) and the ring's
  detuning sawtooth alone (-37.14 dBc at the ring); the tap's split: detune -48.32, inject -72.75,
  relax -78.85, path -75.58 dBc (`scripts/plot_spur_pattern.py` on that run's loop folder).
- [docs/img/realign_tt.png](img/realign_tt.png): the phase-transfer curve, the pull g(e) of one
  injection against the phase error e, from the decays of -0.42, +0.42 and +0.1 UI steps, beside
  the line of full realignment g = e. Schematic, at tt, band 4 fine 79: the curve session of bench
  model (`kappa_run`) run by a development driver on the sign-off's tt header, 2026-12-20, on the
  ring's schematic of that day, before its tails were cascoded: a picture of the method on an
  earlier design; the present ring's curve points are in the model bench's log of [CI dba02b6]
  (kappa 1.2089 at tt, section 9).
- [docs/img/phase_noise_tt.png](img/phase_noise_tt.png): the phase noise at a spine tap by
  source, 10 kHz to 100 MHz: the free-running ring, the injection-locked ring, the reference (an
  assumed floor times N squared, low-passed), the output path, and the locked total. An estimate
  on the schematic, from `signoff sim signoff/emilc.toml jitter --corner tt` with the bench of
  3c5ff76, 2026-12-19 (rms 1.877 ps, as its caption says), on the ring's schematic of that day,
  before its tails were cascoded: an earlier design. The present design's estimate is 1.665 ps rms
  at tt ([CI dba02b6], bench jitter, extracted: ring locked 1.281 ps, reference 0.355 ps, output
  path 1.002 ps).
- [docs/img/ring_layout.png](img/ring_layout.png): the drawn main ring as `make layout` draws it
  (`layout/ring.py`): the four stage tiles around the centre, mirrored, with the HBT rows at the
  centre line, the band banks and the DAC rows above and below, and the strip of fine-bit
  drivers, band decoder and vertical bit lines on the left. The picture is of 8eb280a (the
  cascoded tails); `layout/ring.py` has changed in its comments only since.
- [docs/img/injector_layout.png](img/injector_layout.png): the drawn injector (`layout/injector.py`):
  the three HBTs in one row with xp and xn on the edge that faces the ring's stage 1, the tail
  and mirror in one row below, the predriver beside with its supply capacitor over it.

## 13 The recorded sweeps: temperature (model) and mismatch (transistors)

**Temperature.** The record of `make sweep` ([docs/sweeps/temp_sweep.md](sweeps/temp_sweep.md),
model, 2026-12-20: 1 ms sweeps of 0 to 105 C and back, ten times the specification's rate) ran on
parameter files of the ring before its tails were cascoded and no longer describes the product;
`make sweep` has not run on the present ring's parameters. On the present ring the CI's model
bench runs the specification's 10 ms ramps (0 to 105 C and 105 to 0 C, 1 % supply steps) on the
parameters that it measured at each corner: no lock lost, peak phase error 0.0367 / 0.0430 /
0.0382 UI at tt / slow / fast (rows ramp_lock, ramp_phase), and with the replica drifting 0.5 %
apart from the main ring over 0 to 105 C, no lock lost, peak 0.170 / 0.164 / 0.104 UI (rows
drift_lost_lock, drift_peak_phase_ui; the stretch bound of 0.1 UI missed at every corner) (model,
parameters measured on the extracted ring and injector, [CI dba02b6], bench model).

**Mismatch.** In the CI each mismatch row runs 10 fixed-seed samples a corner (section 8). The
replica residual after trim (bench match, extracted) is 0.0288 to 0.266 % over the 30 samples
([CI dba02b6]). The tap skew of row tap_skew is the nominal run's, 0 ps; with mismatch the
spine bench's samples give 2.40 to 7.39 ps at tt, 3.99 to 10.31 ps at slow and 1.35 to 5.32 ps at
fast ([CI dba02b6], bench spine, schematic), under the stretch row's 15 ps.

`make mismatch` ran 30 fixed-seed samples (seeds 1 to 30) of the spine bench at tt (schematic,
2026-12-20; [docs/sweeps/mismatch_tt.md](sweeps/mismatch_tt.md)); the output path's netlists
have not changed since, and its nominal run gives the same duties as the CI's (49.9234 /
50.0167 %). Its match samples were of the ring before its tails were cascoded and no longer
describe the product; `make mismatch` has not run on the present ring.

| figure | row's limit | min | max | mean | sigma |
|---|---|---|---|---|---|
| lowest tap duty | at least 47 % | 49.02 % | 50.33 % | 49.75 % | 0.31 % |
| highest tap duty | at most 53 % | 49.59 % | 50.95 % | 50.25 % | 0.36 % |
| tap skew (stretch) | at most 15 ps | 2.4 ps | 8.4 ps | 4.9 ps | 1.7 ps |

No sample misses a row.

## 14 What is not met or not simulated

Every open item of the sign-off (`signoff/pending`), in plain words:

- **The full tuning sweep on the drawn ring** (tune-full-sweep-record): every code of every band
  has been swept, and found monotonic, only on the ring's schematic of 2026-12-19 (before its
  tails were cascoded) at tt and slow ([make tune 12-19]); the drawn ring's extraction and the
  fast corner have not been swept code by code (each corner takes some 45
  minutes of the whole 8-core machine). CI checks sampled codes, where the largest steps lie.
- **The spur aim** (spine-spur-aim): the project's row tap_spur bounds the spur at a tap at -40 dBc
  at every corner, and the project aims at -45 dBc. At N = 16 the row fails at fast in one start
  state of the CML dividers: -38.8 dBc at t0 ([top fast 12-22], extracted). The injected ring
  cycle's falling crossing comes some 15 ps early at fast; a CML divider has no reset, and in the
  start state in which the second divider takes the first divider's early transition, t0 carries a
  -12 ps edge once a reference period. In the other state the taps see the detuning's sawtooth
  alone (-45.4 dBc at fast in the same deck with the second divider's inputs swapped, which is the
  first divider's other start state). The sign-off's -48.89 / -64.23 / -51.83 dBc at tt / slow /
  fast ([CI dba02b6], extracted; fast through the loop bench's fallback of the replica to its reset
  codes, loop-whole-op, below) are of that other state, where the split by mechanism puts the
  sawtooth first (-48.32 / -60.75 / -51.80 dBc at the tap;
  [docs/failures/injector-spur.md](failures/injector-spur.md)); the state that passes the injected
  cycle has not been run at tt and slow
  ([docs/failures/spur-divider-start-state.md](failures/spur-divider-start-state.md)). The stretch
  row ref_spur (-35 dBc) holds in every state run. At N = 12, outside the sign-off, the loop bench
  gave **-37.42 dBc at fast** (the injected cycle the split's largest part), over the row's -40
  dBc, and -52.09 dBc at slow (on 590ff5f, 2026-12-22, extracted; section 5).
- **The model against the transistors away from N = 16 and 27 C** (loops-model-agreement): in
  the recorded runs of `make loops` ([make loops 12-20], on the ring before its tails were
  cascoded) every loop locked, but the model's step response missed the model-agreement row's
  20 % at N = 16 and 105 C (23.65 %) and at N = 12 (43.42 %, with 14 periods before the step; with
  the standard 8 the phase had not settled). The loop bench's model file sampled each band at four
  fine codes, and its straight line ran 0.14 to 0.20 % above the ring between them; with the
  code's measured frequency the comparisons give 19.51 % and 0.81 %. The bench now adds that
  code; `make loops` has not run since, and not on the present ring (section 5).
- **The fine-code kick and the model's tracking errors**: met in the sign-off's run. The model
  bench steps, on the injected ring, one carry of each size that its ramp crosses and
  63 -> 64 -> 65 -> 64 -> 63 in each band in use, each code held until settled; row code_kick
  (the largest excursion beyond the settled shift) gave 0.00753 / 0 / 0.01416 UI at tt / slow /
  fast (at most 0.02; [CI dba02b6], extracted), and the same runs give the model's kick table (the
  first phase after the step less the ideal step's part; its largest |kick| 0.0239 / 0.0169 /
  0.0303 UI) and the carries' frequencies, with the lock point's drift at 0 and 105 C from the
  curve deck; the ramp rows are judged with them. History: before the cascodes the kick bench of
  then gave 0.0479 / 0.0862 / 0.0294 UI on the ring as first drawn and 0.0004 / 0.0011 /
  0.0012 UI after its fine lines were shielded (`make kick` on b9f7ec5, 2026-12-21, extracted;
  [docs/failures/ring-fine-line-coupling.md](failures/ring-fine-line-coupling.md)), which is why
  the lines are shielded. The free ring's reading, which the bench also prints for comparison,
  misses a slow tail of the 7-bit step that the model does not carry
  ([docs/failures/model-kick-slow-tail.md](failures/model-kick-slow-tail.md)).
- **The lock range's margin** (lock-range-margin): the lock range at slow is 1.5 % on the drawn
  blocks (the reference up to 1.5 % above the free-running ring's frequency / 16 and up to 2.4 %
  below, the grid's end; [CI dba02b6], extracted), which meets the row's 1.0 %, but not the
  project's aim of 2.0 % on each side. Three attempts are recorded
  ([docs/failures/injector-lock-range.md](failures/injector-lock-range.md)); the side above the
  free-running frequency is bounded by the shortest half-cycle that stage 2 passes, not by the
  injector's strength.
- **The injection pulse's width** (pulse-width-window): the pulse is to be 30 to 50 % of a ring
  period (93.75 to 156.25 ps) at every corner and cross combination (the customer request's block
  table, pulse generator); `pn` at fast is 92.8 ps, 1.2 ps under ([devsim pulsegen_tb.sp], fast,
  schematic, 2026-12-20); no CI bench reads `pn`, and `pp` into the drawn injector is 125.7 /
  146.7 / 100.8 ps at tt / slow / fast, inside ([CI dba02b6], bench injx, the pulse generator's
  schematic at the corners alone, not at the cross combinations). History: a wider width resistor
  put every corner inside but cut the lock range above the free-running frequency at slow to
  1.4 % (bench lockrange, the CI rehearsal of f78a8ef, schematic), so it was not kept
  ([docs/failures/pulsegen-width-lock-range.md](failures/pulsegen-width-lock-range.md)).
- **CI time** (ci-time): the customer request aims the CI at 30 minutes, the project at 95
  alone on the 8-core machine and never over 105. [CI dba02b6] took 79.2 minutes (4752 s) with
  no other simulation beside it, every check and fault of the sign-off in: the spec check
  2601 s with 298.8 ngspice CPU minutes (the drawn blocks' configurations' 5.4 included), the fault
  phase 2135 s with 237.1 (its longest fault run, the DAC-driver
  fault's, 35.5 minutes), 535.9 ngspice CPU minutes in all, besides the flow's 20.3 and the logic's
  0.6 CPU minutes (`scripts/ci_cost.py` on that run's folders and log). The 30-minute aim is out of
  reach on this machine ([docs/failures/ci-time-aim.md](failures/ci-time-aim.md)). With two
  single-thread ngspice jobs beside it, the CI rehearsal of 9f611a3 (the same benches) took 99.8
  minutes and ended SIGNOFF OPEN with the same figures. This is a
  property of the checks, not of the IP.
- **Planted faults.** Of the sign-off's five faults on `signoff/emilc.toml`, [CI dba02b6] caught
  three: logic_rdata_no_reset (row logic_reset: 8 unknown outputs after reset, and 1 failure of the
  logic bench), ring_band6_decoder_step (row band_step: least band step 0.0027 / 0.0005 / 0.0022 %
  at tt / slow / fast, at least 5 % needed) and ring_dac_bit6_driver (row code_kick: 0.09663 /
  0.17922 / 0.04733 UI, at most 0.02); the injector's layout fault injector_dummy_base_via was
  caught by LVS. The two below are listed misses.
- **A planted band-decoder slip that one row does not see** (fault ring_band6_decoder): with
  band 6 made to run as band 7, the least overlap stays 58.84 / 59.07 / 58.06 % at tt / slow /
  fast ([CI dba02b6], the fault run, extracted), so the row band_overlap (at least 50 %) does not
  fail, as the extracted bands overlap more than the schematic's. The same slip is caught by the
  project's row band_step (fault ring_band6_decoder_step, above).
- **A planted band-switch slip that the ramp does not see** (fault ring_band_switch_length):
  with the band switches drawn at l = 1 um, the model bench gave ramp_lost_lock 0 at slow (ramp
  peak 0.0530 UI, under row ramp_phase's 0.1 UI too) and no figure at tt and fast: its lock point
  at 0 C (tt) and at 105 C (fast) was not locked by the bench's rule at the end of its run (the
  last two moves 0.0042 / 0.0033 UI at tt and 0.0062 / 0.0050 UI at fast, against at most
  0.004 UI), so the bench ended there, and a bench that ends without figures is no catch ([CI dba02b6], the fault run, extracted). The loop's 3.2 GHz
  lies in bands 4, 7 and 2 at tt / slow / fast, and the free ring's drift over 0 to 105 C at the
  preset code is -0.29 / -2.09 / -1.28 % (bench model, [CI dba02b6]): the slipped switches' share
  of the drift is small beside it at the bands in use.
- **A stretch row missed** (drift_peak_phase_ui, gates nothing): with the replica drifting 0.5 %
  apart from the main ring over 0 to 105 C, the model's peak phase error is 0.170 / 0.164 /
  0.104 UI at tt / slow / fast, over the stretch bound of 0.1 UI at every corner; no lock is lost
  (row drift_lost_lock; model, parameters measured on the extracted ring and injector,
  [CI dba02b6], bench model).
- **The whole top level's operating point at fast** (loop-whole-op): with both rings at the same
  codes (band 2 fine 56, the preset at fast) ngspice finds no operating point of the loop bench's
  whole deck on either solver (development decks with `inj_en` low from 50 ps to 20 ns found one
  there, [top fast 12-22]; what made the difference has not been separated); the loop bench
  falls back to the replica at the controller's reset codes (band 4 fine 64), where it does, and
  says so in its log ([CI dba02b6], bench loop at fast;
  [docs/failures/loop-whole-op-replica-codes.md](failures/loop-whole-op-replica-codes.md)). The
  fast figures of the loop's rows are of that fallback.
- **The logic bench's parameter files** (logic-params-cascoded): the files that the logic bench
  runs the RTL on are the model bench's of the CI rehearsal of 946e6a0, the ring before its tails
  were cascoded; the present ring's frequency falls with temperature where that ring's rose, so
  the logic bench's case of a fine code driven to its end needs its other direction before the
  files are taken from the present ring.
- **Layout in Magic** (cell-layout-magic): the ring and the injector are drawn by scripts on
  KLayout's Python module with the kit's PCells, not in Magic from the kit's device generators as
  the customer request asks (Magic's npn13G2 generator gives GDS that the kit's DRC deck refuses);
  their extraction and LVS are Magic's.
- **The pulse generator and the first CML divider are not drawn** (cell-pulsegen-layout,
  cell-cmldiv2-layout): their analog configurations (rows pulse_width_extracted and
  div_reach_extracted) are not built.

**Not simulated**, besides the items above:

- the lock itself on the present design at N = 13, 14 and 15, at N = 12 at tt (N = 12 ran at
  slow and fast outside the sign-off), and at temperatures other than each corner's own
  (section 5), and any cold start, calibration or long run on transistors: those use the model;
- the top level as a layout: only the ring and the injector are drawn, their extraction holds
  capacitance only, and the other blocks are schematics with estimated wire loads;
- the fabric's own load on the taps beyond the spine's estimated receivers, and any reference
  other than the 1.2 V CMOS square wave described in section 2;
- random jitter in a transient: the jitter and phase noise figures are estimates.
