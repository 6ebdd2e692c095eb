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

## After 946e6a0: the ring's tails cascoded, the spur by mechanism, the controller's pages

What changed after the CI rehearsal of 946e6a0, and what was measured (2026-12-21; "dev" marks a
single bench at one corner, `signoff sim`, not a CI run):

- **The ring's tails cascoded** (`analog/ring.sp`, `layout/ring.py`;
  `docs/failures/ring-start-bias-kick.md`). The free ring's frequency moved by up to 0.17 % over
  its first 400 ns: the start's step on the tail nodes reached the tails' common gate ib through
  the 476 tail units' gate-drain capacitance (+9 mV), and the fine DAC's reference gd carried it
  on for some 180 ns. Every tail now has an hv NMOS cascode, gate on vdl (w = 4 um l = 0.45 um,
  m = 50 on each main tail, m = 4 on each latch tail); the tails went from 112 to 126 units so
  that they keep their 0.60 mA with the drain at 0.39 V, and the band plan was retrimmed for the
  faster ring (mdr m = 12, latch floor 10 units, cb0 5.3 um, cb6 2.85 um). Headroom (schematic
  op): the tails at least 0.141 V over Vdsat (slow, 105 C), the cascodes 0.864 V. ib's kick is
  now +0.3 mV. Extracted (dev, `benches/dev/ring_settle.py` on 8eb280a): the 1.2 to 4.7 ns window
  of the preset search and the code tables reads +0.015 % (tt) and +0.010 % (fast) from the last
  20 ns of a 120 ns run, and +0.021 % from 40 to 60 ns at slow (60 ns run): within 0.05 % of the
  settled ring at every corner, so no bench's window moved. Tune (dev, extracted, 8eb280a): fmin
  1.9582 / 1.6195 / 2.3598 GHz, fmax 4.2288 / 3.6922 / 4.8258 GHz, overlap 59.37 / 59.07 /
  65.54 %, band step 6.01 / 5.27 / 5.73 %, largest fine step 0.2478 / 0.2754 / 0.2407 % at tt /
  slow / fast; dacmm 0.2967 %, 0 of 100 non-monotonic; `signoff run signoff/ring.toml` SIGNOFF
  PASS (ringx 4.2406 / 3.6834 / 4.8833 GHz); area 180950 um2 (168010 before). Lock range at
  slow (dev, lockrange bench on 8b92b17, a step before the final band plan): 1.5 % (1.2 % before).
- **The spur by mechanism** (`meas/spur_split.py`, printed by the loop bench beside ref_spur;
  `docs/failures/injector-spur.md`; the pattern at tt in `docs/img/spur_pattern_tt.png`). On the
  uncascoded ring (dev, loop bench at tt and slow on 1c75210, the same waveforms as the rehearsal
  of 946e6a0) the detuning's sawtooth set the tap spur: -38.89 / -36.78 dBc of the tap's -38.71 /
  -35.76 (edge timing alone), the injected cycles' own shape -77.6 / -59.9, the later cycles'
  relaxation -75.4 / -70.8, the output path -69.1 / -58.4 dBc. The ring ran -0.255 % (tt) and
  +0.327 % (slow) from 16 f_ref between injections, still settling from its start inside the
  judged periods. Held one fine code nearer (dev, `EMILC_LOOP_CODES=7,50` and `7,103`) the same
  loop gave -52.79 / -50.25 dBc. New project row `tap_spur`: at most -40 dBc at every corner.
- **The jitter bench's kappa** now comes from its own phase-transfer curve at the loop's preset
  codes (the model bench's method and code, `meas/realign.py`), and the bench prints the curve's
  predicted lock range; the lockrange bench prints each side apart. Dev runs on the uncascoded
  ring: kappa 0.8326 / 0.6805 / 0.9999, rms jitter 1.8057 / 2.2679 / 1.4531 ps at tt / slow /
  fast (0.4186 / 0.777 / 0.909 and 2.1495 / 2.2236 / 1.4673 ps with the earlier step sessions),
  some 3 to 5 ngspice CPU minutes a corner more (`docs/failures/jitter-kappa-settling.md`).
- **The injector's layout**: contacted substrate ties on all three HBTs' p+ rings (the nearest
  tie 2.88 um from each emitter, 29.2 um before), the mirror row in common centroid about its
  reference with dummies at its ends (`dummy mt x20 mtp x4 dummy mref dummy mtp x4 mt x20
  dummy`); `signoff run signoff/injector.toml` SIGNOFF PASS, charge 181.06 / 164.95 / 166.20 fC
  (`docs/failures/layout-injector-ties-mirror-row.md`).
- **The controller** (`docs/registers.md`): CTRL.start is a start alone (a write with bit 0 set
  keeps the mode bits and the page); the sequence's settings (lock windows, loss-of-lock and band
  thresholds, waits, Verify tolerance, tracking margins) are registers on page 1 whose reset
  values are the former constants, and the raw counts, the step estimates d32 and H read back on
  page 2, through CTRL[7:6], on the specification's reg_addr[3:0]; the reset test checks every
  one of the 131 flops by name; an Icarus case takes the Gray words with one bit 6.3 ns late (no
  sample mixed two counts). Each case fails on its planted bug (tests/faults/logic_*.patch).
  The flow bench now gates what it prints: unconstrained end points, check_setup warnings, slew,
  cap and fanout violators, non-reset flops of the synthesised netlist (`meas/reset_check.py`)
  each held at 0 by a project row; the derate read for data and clock apart; a clock uncertainty
  on every clock (ckm, ckr setup 82.2 ps: 14 x 2.3 ps rms + 50 ps; clk 64 ps; hold 50 ps); slack
  per path group. Dev run on 0ad20d1 (the paged register block; routed, both corners' libraries): setup 0.3934 / 0.7024 ns,
  hold 0.1615 / 0.0414 ns at slow / fast, the synchroniser pairs the worst group
  (`docs/failures/flow-hold-sync-pair-margin.md`).

- **The CI rehearsal of a1a2420** (`bash .ci/run` on a clean clone, empty HOME, 2026-12-21,
  the cascoded ring; extracted ring and injector, schematic otherwise; the first 25 minutes of
  its fault runs shared the machine with some 15 CPU minutes of the runs above and below): the
  preset codes band 4 fine 66 / band 7 fine 57 / band 2 fine 56 at tt / slow / fast, the free ring
  -0.10 / -0.04 / +0.07 % from 16 f_ref by the search's window, and between injections in the
  locked whole loop -0.086 % (tt) and -0.021 % (slow); ref_spur -48.89 / -64.23 dBc at tt / slow
  (the detuning's sawtooth still the largest part: -48.32 / -60.75 dBc at the tap), power 54.77 mW
  (tt), model_agreement 0.73 / 1.09 %; lock range 1.5 % at slow; tune fmin 1.9579 / 1.6193 /
  2.3595, fmax 4.2284 / 3.6917 / 4.8253 GHz, overlap 59.36 / 59.07 / 65.53 %, band step 6.01 /
  5.27 / 5.73 %, largest fine step 0.2482 / 0.2754 / 0.2396 %; dacmm 0.2967 %, 0 of 100
  non-monotonic; ramp_phase 0.0411 / 0.0515 / 0.0405 UI, model_freq 7.51 / 2.61 / 2.34 %, no lock
  lost in the ramp or with the drift difference (peak 0.179 / 0.154 / 0.143 UI); jitter 1.667 ps
  (tt) and 1.387 ps (fast), kappa 1.196 / 1.211 from the curve; match residual at most 0.266 %
  (30 samples); spine duty 49.66 to 50.11 %; the flow's figures as above. Two benches gave no
  figure: the jitter bench at slow (a note on ngspice's stderr landed inside a printed value:
  `docs/failures/ngspice-stderr-inside-a-value.md`; the batch runs now write stderr apart, and
  the jitter bench at slow then gave 2.108 ps, kappa 0.743, the curve's predicted lock range 1.98 /
  2.77 %: `signoff sim signoff/emilc.toml jitter --corner slow` on a4018a5, extracted) and the loop bench at fast (the whole top
  level's operating point with both rings at band 2 fine 56: `docs/failures/loop-whole-op-replica-codes.md`;
  the bench now falls back to the replica at its reset codes; on d16c154 that fallback found the
  whole run's operating point at fast, `signoff sim signoff/emilc.toml loop --corner fast`: locked,
  ref_spur -51.83 dBc, model_agreement 1.47 %, VCE at most 1.3328 V, power 65.98 mW). The rehearsal took 114.7 minutes (6879 s: spec
  check 4495 s, fault runs 2362 s), over the project's 95-minute aim and its 105 at most; with the
  loop bench's whole run at fast in, the CI will take longer still (`signoff/pending`, ci-time).

## The fine DAC switched in a local 1.2 V domain (after 3e4ef7a)

After the rehearsal of 3e4ef7a the ring's fine DAC was redesigned and the ring redrawn; the tables
under Results below are that rehearsal's, on the earlier ring, unless a row names a later run.
What changed, and what was measured (2026-12-21):

- **The DAC** (`analog/ring.sp`, its header gives every size and its reason): the seven fine-bit
  level shifters (rppd pull-ups of 198 kohm and hv inverters) are gone. A local 1.2 V rail `vdl`
  inside the ring (an hv NMOS follower set by a copy of the tails' reference current into an
  rppd, 1.17 to 1.23 V over the corners, decoupled by an lv NMOS gate of some 36 pF) feeds lv
  CMOS drivers that take each pin straight to complementary 0 / vdl lines; hv steering pairs
  (w = 0.3 um a unit) keep their drains on the tails; the unit sinks are hv w = 3.4 um l = 4 um
  (current sigma 1.72 % against 7.97 %, 100-copy DC run, tt) on their own reference of the units'
  geometry, fed by a copy of three tail units. The ring's ports are unchanged. On the schematic:
  every operating point found with no `.nodeset` (ring_op_tb 30 of 30 decks, eight codes in one
  session 8 of 8, tt / slow / fast), line skews within 15 ps (ring_step_tb), code_kick_ui 0.0021 /
  0.0029 / 0.0032 UI at tt / slow / fast (kick bench, `--schematic`, with the drivers and the 36 pF
  rail before the retrim below) (`docs/failures/ring-fine-dac-local-domain.md`).
- **The drawn ring** (`layout/ring.py`): the new DAC in a common-centroid array of 16 rows of 8
  sinks with dummies at every row's ends, contacted substrate ties on every HBT's p+ ring, tails
  and vias at 1 mA per um, each stage drawn as two mirror halves (the worst output imbalance 2.0
  -> 1.2 fF), xp / xn at the ring's east edge; 111677 um2 as first drawn (64129 before), 168010 um2
  with the shielded lines, the larger drivers and vdl's 108 pF (b9f7ec5); `signoff run
  signoff/ring.toml` SIGNOFF PASS on 4ca2f60 (DRC, LVS, extraction, ringx 3.8144 / 3.3951 /
  4.3642 GHz at tt / slow / fast, extracted). The extraction's dummies and gate capacitors
  merge exactly (`layout/merge_parallel.py`): 2614 instances -> 350.
- **The kick bench** (`make kick`; row `code_kick`, at most 0.02 UI, the injected extracted
  ring at the carries that each corner's ramp crosses and 63 <-> 64, both directions). On the
  ring as first drawn (CI rehearsal of 50d886f, 2026-12-21, extracted) it gave 0.0479 / 0.0862 /
  0.0294 UI at tt / slow / fast, all at 63 -> 64. Three causes, one under the next
  (`docs/failures/ring-fine-line-coupling.md`): the fine lines ran 0.7 um apart, so that up to 75
  fF between neighbouring bits' lines made a line's load depend on what its neighbours did; a
  7-bit step drew some 1.6 pC from vdl (the schematic had sized its decoupling for 0.45 pC), and
  the rail fell 47 mV; and the lines crossed three times as slowly as on the schematic, while the
  units' drains dip as both gates of a pair sit near half swing. Fixed, schematic and layout
  script alike: a vss shield between every two fine lines and bus tracks (lines 103 to 221 fF,
  4.3 to 5.1 fF left between bits), every bit's drivers sized to its drawn line's whole load (k =
  3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8 of a unit 2.5 times the former), 108 pF of lv gate on vdl (was
  36). Extracted crossings within 6 ps at 63 -> 64 and 11 ps at 64 -> 63 at every corner. The
  kick bench on the drawn ring (`make kick KICK_CORNERS=C` on b9f7ec5, 2026-12-21, extracted ring
  and injector): code_kick_ui 0.0004 / 0.0011 / 0.0012 UI at tt / slow / fast, every step at
  most 0.0012 UI. It stays out of the sign-off's run for the CI's time (CI time, below; its 78
  ngspice CPU minutes over the three corners); `signoff/pending`, code-kick. Not run: the kick on
  the schematic with these sizes, at 0 C and 105 C, and with mismatch.
- **The DAC's mismatch** (bench `dacmm`, DC, a deck of the DAC and its bias cut from the ring's
  subcircuit, 100 fixed-seed samples at tt): rows `dac_match` (the step at a carry, mean + 3
  sigma, at most 0.3 %) and `dac_monotonic`: 0.2794 % and 0 of 100 samples (`signoff sim
  signoff/emilc.toml dacmm --corner tt` on bada07d, 2026-12-21: the DC steps from the schematic's
  devices, one LSB in % on the extracted ring; 4.0 ngspice CPU minutes).
- **Tune on the drawn ring** (`signoff sim signoff/emilc.toml tune` on 56e7a09 and bada07d,
  2026-12-21, extracted): fmin 1.7488 / 1.4834 / 2.0533 GHz, fmax 3.8006 / 3.4012 / 4.2893 GHz,
  least overlap 75.9 / 77.6 / 75.8 %, least band step 6.24 / 6.45 / 5.83 %, largest fine step
  0.2533 / 0.2895 / 0.2402 % at tt / slow / fast: every row met, fine_lsb at slow by 3.5 %.
- **The model** carries a kick table by carry size and direction, the code table's carry steps,
  the lock point's drift with temperature and a main-to-replica drift difference; the ramp runs
  both ways (heating and cooling, each with both supply steps). The model bench's item 6 measures
  the kicks on the free-running ring (`meas/freekick.py`, refusing a step whose transient has not
  ended), the carries' frequencies and the lock point at 0 and 105 C; it runs with `make
  model-carries` and not in the sign-off, for the CI's time (`signoff/pending`,
  model-tracking-errors), so the sign-off's ramp rows judge the model without them (the injected
  ring's kicks on the retrimmed DAC are at most 0.0012 UI, above).
- **The curve run read as one map** (`meas/realign.py` map_fit, map_curve;
  `docs/failures/model-freq-step-creep.md`): the frequency-step comparison missed (29.89 /
  25.67 % at tt / slow) because the curve run's lock point creeps while the ring's bias still
  settles after its start (some 0.0003 UI a period, 100 to 200 ns after it), and each decay had
  been read against its own straight line; at tt the lagging side between -0.08 and -0.4 UI had
  no point at all. Now the whole run is fitted as one map e(k+1) = e(k) - G(e(k)) + d(k) with a
  creeping drift d(k) (residual 0.0003 to 0.0005 UI rms, against 0.0021 to 0.0038 without the
  creep; the curve runs of the CI rehearsal of 50d886f, extracted ring and injector, refitted), two wider lag steps (-0.2, -0.12 UI) end the curve run, and the model's freqstep carries
  the creep still to come after the step's edge, taken from the curve run at the same lock edge
  (the ramp and cold start leave it off: it has gone some 100 ns after a start). No memory over
  more than one period was found. At slow the creep term is what meets the row: without it the
  comparison gives 19.58 % on a curve run with the wider steps (model on that rehearsal's slow
  frequency steps), 0.42 under the bound.
- **Figures of the CI rehearsal of 946e6a0** (2026-12-21, a clean clone, empty HOME, alone on
  this 8-core machine; transistor figures on the extracted ring and injector, schematic
  otherwise; the ramp, cold-start and drift figures from the model on that run's parameter files; SIGNOFF OPEN once the two model rows it met came off `signoff/pending`,
  99.0 minutes): the whole loop locked at every corner (tt band 7 fine 49, slow band 7 fine
  104, fast band 4 fine 79), 55.66 / 45.15 / 66.84 mW, spur at t0 -39.81 / -36.99 / -41.34 dBc
  (the stretch row's -35 met at every corner, the project's -40 aim at fast only), the loop's
  model comparison 6.90 / 3.28 % at tt / slow and none at fast (the phase still moving 0.0651 UI a
  period before the step), largest VCE 1.276 / 1.172 / 1.320 V, collector current at most 2.02
  mA per emitter; the model bench: ramp peak 0.0693 / 0.0693 / 0.0417 UI (row ramp_phase, under
  0.1 UI, met at every corner), no lost lock, cold start 87.0 us, the frequency-step comparison
  8.17 / 7.18 / 3.19 % (row model_freq, at most 20 %, met), kappa 0.338 / 0.735 / 0.999 at the
  curve's lock point, the drift-difference ramps (+-0.5 % between the rings over 0 to 105 C)
  no lost lock, peak 0.248 / 0.197 / 0.329 UI; jitter 2.15 / 2.22 / 1.47 ps; lock range at slow
  1.2 %; tune fmin 1.7489 / 1.4834 / 2.0535 GHz, fmax 3.8006 / 3.4011 / 4.2892 GHz, least overlap
  75.9 / 77.5 / 75.8 %, least band step 6.24 / 6.45 / 5.83 %, largest fine step 0.2531 / 0.2892 /
  0.2401 %; match worst 0.2262 / 0.2887 / 0.1896 % (10 samples a corner); dacmm 0.2793 %, 0 of
  100 non-monotonic; flow setup 0.5139 / 0.7995 ns and hold 0.1694 / 0.0680 ns at slow / fast,
  6912 cells, 10.64 mW; logic bench 0 failures, reset test 0 unknown outputs. Faults: the logic
  and band-step faults caught; ring_band6_decoder (least overlap 54.37 / 59.18 / 54.78 %) and
  ring_band_switch_length (no lost lock) not caught, as listed. `signoff/ring.toml` and
  `signoff/injector.toml` SIGNOFF PASS.
- **The controller**: Verify bounds the step estimate from below, a tracking step is undone when
  it did not move the count, FLAGS says when a code reaches its end, a stopped replica lets no
  step through, repeated losses of lock end in cal_fail (register LOLCFG); each with an Icarus
  case that failed on the earlier RTL (`docs/registers.md`).
- **CI**: every ngspice run and the flow have a hang guard that counts only their time in a pool
  slot, the benches' time-out is the CI's 120 minutes, and every KLayout script of `make layout`
  runs with a temp directory of its own.

## Results

The main ring and the injector are drawn (`layout/`), and every bench of `signoff/emilc.toml`
simulates their extractions (Magic, capacitance only); the other blocks are schematics
(transistor netlists in `analog/`, ngspice 45 with the kit's models and estimated wire loads).
A figure marked "extracted" comes from a bench that holds the drawn ring or injector, one marked
"schematic" from a bench that holds neither. Model figures come from the C++ loop model
(`model/`) on parameters that the model bench measures on the transistors (extracted ring and
injector) at the same corner. The logic's figures come from its RTL (Icarus, Verilator, Yosys).
Unless a row says otherwise, every figure below is from the CI rehearsal of 3e4ef7a: `bash
.ci/run` on a clean clone of that commit with an empty HOME, on this 8-core machine,
2026-12-20, which ended SIGNOFF OPEN (every failed item on `signoff/pending`). Every bench of it
printed the same figures as the rehearsal of f4af145 before it, but the loop bench's model
comparison (its model file now holds the preset code at its measured frequency: 7.57 / 10.30 /
6.07 % against 12.06 / 10.30 / 6.08 %) and the flow, which is new. The commits after 3e4ef7a
change docs alone. What is not met or not built is on `signoff/pending`, with its reason; CI
prints it. The datasheet, `docs/datasheet.md`, gives the same figures with each one's source and
run, the pins, modes, register map, start-up, power by block and areas.

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| lowest free-running frequency, all codes (extracted, tune bench) | at most 2.4 GHz | 1.733 GHz | 1.524 GHz | 1.983 GHz |
| highest free-running frequency, all codes (extracted, tune bench) | at least 3.2 GHz | 3.957 GHz | 3.541 GHz | 4.451 GHz |
| least adjacent-band overlap, % of the fine range (extracted, tune bench) | at least 50 % | 72.9 % | 73.4 % | 71.0 % |
| largest fine step at the DAC's major carries, 12 pairs of codes (extracted, tune bench; the project's row fine_lsb) | one LSB at most 0.3 % | 0.227 % | 0.262 % | 0.220 % |
| least band step at fine 0 (extracted, tune bench; the project's row band_step) | at least 5 % (the project's) | 6.88 % | 6.87 % | 6.63 % |
| one fine LSB, every code of every band (schematic before the ring was drawn, `make tune`, 2026-12-19, `docs/sweeps/tune_tt.md` and `tune_slow.md`: monotonic over all 128 codes of every band); not yet swept code by code on the drawn ring | at most 0.3 % | 0.191 to 0.244 % | 0.186 to 0.279 % | |
| lock range at N = 16, smaller side (extracted, lockrange bench) | at least 1.0 % at slow | | 1.2 % (0.1 % grid) | |
| replica match after trim, 0 C and 105 C, 10 fixed seeds (extracted, match bench) | at most 0.5 % | 0.040 to 0.362 % | 0.011 to 0.178 % | 0.038 to 0.264 % |
| duty at the eight taps, 10 samples and the plain run (schematic, spine bench) | 47 to 53 % | 49.26 to 50.88 % | 49.19 to 51.18 % | 49.04 to 50.37 % |
| tap-to-tap skew, stretch (schematic, spine bench; the row judges the plain run, 0.0 ps) | at most 15 ps | up to 7.4 ps (samples) | up to 10.3 ps | up to 5.3 ps |
| integrated rms jitter, 10 kHz to 100 MHz at a tap, an estimate (extracted, jitter bench) | at most 5 ps | 1.98 ps | 2.27 ps | 1.50 ps |
| logic bench failures (RTL around the model, the three corners' committed parameter files) | 0 | 0 | | |
| out-of-band case raises cal_fail (RTL around the model) | 1 | 1 | | |
| unknown outputs after reset (Icarus) | 0 | 0 | | |

Whole transistor loop at N = 16 (extracted ring and injector, the rest schematic; loop bench),
and the loop model on the parameters that the model bench measured (model):

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| preset codes (band, fine), the logic's search (extracted) | | 6, 66: 3.1969 GHz | 7, 85: 3.2023 GHz | 4, 82: 3.1974 GHz |
| loop locked: start error, cycles in the last 20 periods, largest phase step there (extracted) | 1 | 1: 0.365 UI, 16, 0.0005 UI | 1: 0.352 UI, 16, 0.0011 UI | 1: 0.376 UI, 16, 0.0002 UI |
| power, both supplies, spine and taps included (extracted) | at most 90 mW at tt | 55.4 mW | 44.6 mW | 67.1 mW |
| reference spur at tap t0, stretch (extracted) | at most -35 dBc | -31.7 dBc | -30.1 dBc | -31.0 dBc |
| largest VCE of any HBT over the whole run (extracted; the project's bound) | at most 1.45 V | 1.282 V (xcvm.xqfp) | 1.173 V (xdm1.xqsp) | 1.319 V (xcvm.xqfn) |
| largest collector current per emitter (extracted; the project's bound) | at most 3 mA | 2.21 mA | 1.73 mA | 2.43 mA |
| kappa, the curve's slope at the lock point (extracted, model bench) | | 0.698 | 0.651 | 0.732 |
| lock range that the curve predicts, above / below (extracted, model bench) | | 2.13 / 1.81 % | 2.18 / 2.00 % | 2.03 / 1.50 % |
| model against transistors, response to a 0.1 UI reference phase step (loop bench) | at most 20 % | 7.57 % | 10.30 % | 6.07 % |
| model against transistors, response to a +-0.3 % reference frequency step, the worse step (model bench; the project's bound) | at most 20 % | 12.76 % | 16.33 % | 9.06 % |
| loss-of-lock events, 0 to 105 C in 10 ms with 1 % supply steps (model) | 0 | 0 | 0 | 0 |
| peak phase error through that ramp, the larger of the two supply directions (model) | at most 0.1 UI | 0.046 UI | 0.060 UI | 0.048 UI |
| cold start, reset release to lock (model) | at most 100 us | 87.0 us | 87.0 us | 87.0 us |

The drawn blocks on their own (their analog configurations, `signoff/ring.toml` and
`signoff/injector.toml`: DRC in the kit's KLayout deck, LVS by Magic and Netgen, and the row on
the extracted block; both SIGNOFF PASS in the rehearsal):

| figure (source) | specification | tt | slow | fast |
|---|---|---|---|---|
| drawn ring's top, band 7 fine 127, alone in its loop loads with the injector-to-ring wire (extracted, bench ringx) | at least 3.2 GHz | 3.974 GHz | 3.527 GHz | 4.530 GHz |
| the same bench without that wire (extracted, the CI rehearsal of f4af145, whose ringx left it out) | | 4.077 GHz | 3.621 GHz | 4.654 GHz |
| the same bench without that wire on the schematic with its 8.4 fF wire estimates (`signoff sim` with `--schematic`, 2026-12-20, before they left it), and the share the drawn ring keeps (both without the wire) | | 4.770 GHz: 0.855 | 4.163 GHz: 0.870 | 5.515 GHz: 0.844 |
| drawn injector's charge per reference pulse (extracted, bench injx) | at least 100 fC | 182.1 fC | 165.4 fC | 167.6 fC |
| area (ring.area_um2, injector.area_um2) | | ring 64129 um2 (228 x 281 um) in 3e4ef7a, 111677 um2 with the local-domain DAC (`signoff run signoff/ring.toml` on 4ca2f60, 2026-12-21); injector 2059 um2 (56.2 x 36.7 um) | | |

In the rehearsal of 3e4ef7a the model's ramp (0 to 105 C in 10 ms with 1 % supply steps) gave a
peak phase error of 0.046, 0.060 and 0.048 UI at tt, slow and fast, the larger of the two supply
directions, against at most 0.1 UI. The frequency-step comparison at slow sits 3.7 points under
its bound: after the +0.3 % step the transistors' phase creeps back by about 0.0005 UI a period
once settled (the ring's frequency is still settling; `docs/failures/model-freq-step-fast.md`),
which the model does not have. On the extracted ring 3.2 GHz lies higher in the band plan than on the schematic
(bands 6, 7 and 4 at tt, slow and fast against 4, 5 and 3): at slow the loop runs in the top band
at fine 85 of 127, and the 0 to 105 C ramp holds there (the model). The lock range at slow fell
from 1.5 % on the schematic to 1.2 % on the extracted blocks (the row asks 1.0 %; the 2.0 % aim,
which would leave 1.5 % after extraction, is on the pending list).

Faults (each a slip planted in a copy of the project, which the sign-off must see turn its row),
in the rehearsal: the logic fault (a read-data register left out of reset) gave 8 unknown output
bits; the band-decoder slip (band 6 runs as band 7, in the schematic and the layout script alike)
gave a least band step of -0.0001 to -0.0056 %, caught by the project's row band_step (at least
5 %), but no longer turns band_overlap: on the drawn ring bands 5 and 6 still overlap 51.1 to
54.0 % (the row needs 50 %), as the extracted bands overlap 71 to 79 % where the schematic's
overlapped 63 to 67 %; the band-switch slip (switches at l = 1 um) no longer turns ramp_lock (0
lost locks at every corner; tc1 9.8e-4/K at tt against the design's 4.5e-4): on the extracted
ring the loop's bands (6, 7 and 4) hold one, none and three switched units at tt, slow and fast,
fewer than the schematic's (three, two and four), and at fast, with three units behind the
slipped switches, tc1 went to 1.3e-3/K against 7.0e-4 and the ramp still lost no lock (peak
0.049 UI). Those two stand on the pending list as misses. The layout fault (the Via1 row that
ties the injector's dummy HBT base to its emitter bar left out of the layout script) is caught by
LVS on `signoff/injector.toml` (15 nets in the layout against 14).

The logic through the kit's stock OpenROAD flow (`flow/run.py`, the `flow` bench; figures from
OpenSTA on the routed layout with the flow's OpenRCX extraction, one session per corner with
that corner's Liberty alone and the 5 % early and late derate; `signoff sim signoff/emilc.toml
flow` at 7b41871, 2026-12-20, and `make flow` gave the same figures):

| figure (source) | specification | value |
|---|---|---|
| worst setup slack, slow library (1.08 V, 125 C) | at least 0 ns | 0.4987 ns |
| worst hold slack, slow library | at least 0 ns | 0.2452 ns |
| worst setup slack, fast library (1.32 V, -40 C) | at least 0 ns | 0.7923 ns |
| worst hold slack, fast library | at least 0 ns | 0.0948 ns |
| detailed router's violations; antenna violations | 0; 0 | 0; 0 |
| derate applied, early and late (read back from the timer) | at least 5 % | 5 % |
| recovery / removal slack of the synchronised resets, slow; fast | | 5.49 / 0.50 ns; 6.36 / 0.20 ns |
| cells (fill and tap cells not counted), design area at 40 % core utilisation | | 5697 cells, 83704 um2 |
| the logic's power at the typical library: clk 100 MHz, ckm and ckr at 7.0 ns, input activity 0.1 | | 9.71 mW |

The clocks: `clk` at 10 ns (ref/2); `ckm` and `ckr` at 7.0 ns, under ring/32 at the top of the
fastest band at the fast corner (4.451 GHz, tune bench, extracted: 7.19 ns). They are asynchronous
to `clk`; the only paths between the domains are the two 13-bit Gray buses into their two-flop
synchronisers, each bounded at 6.3 ns of data path (0.9 of a ring/32 period) with no hold check
on those paths alone; each synchroniser's two stages are held within 1.0 ns. The raw `rst_n`
reaches only the three reset synchronisers and is the one false path; the synchronised reset of
the clk domain (549 flops in `make synth`'s netlist, 2026-12-21) is buffered into a tree by the
flow's repair and timed for recovery and removal. The flow: CORNERS = slow fast, HOLD_SLACK_MARGIN 0.05 ns, CTS clusters of
8 and buffer distance 100 um, the tracks and global-route adjustment that `signoff help closing`
gives for this kit, OR_SEED fixed; some 11 to 14 minutes on two threads, which it takes from the
benches' ngspice pool (`flow/run.py`). Failures met: `docs/failures/flow-dont-touch.md`,
`flow-pool-wait.md`.

## Every N, temperature and sample on transistors; the recorded sweeps

Make targets outside CI, each recorded with the command that made it, failures included:

- `make loops` (`docs/sweeps/loops_tt.md`, 2026-12-20, extracted ring and injector): the whole
  transistor loop at tt at N = 12 (2.4 GHz, band 2 fine 76) and N = 14 (2.8 GHz, band 4 fine
  74) from their own preset searches, and at N = 16 at 0 C and 105 C on the codes that the
  model's tracking holds there after a trim at 27 C (band 6 fine 72 and fine 53). All locked;
  power 53.4 to 56.2 mW; spur at t0 -42.1 dBc (N = 12), -35.3 (N = 14), -32.1 (0 C), -36.9
  (105 C). The model's step response missed the model-agreement row's 20 % at 105 C (23.65 %)
  and at N = 12 (43.42 %): the loop bench's model file sampled each band at four fine codes,
  and its straight line ran 0.14 to 0.20 % above the ring between them; with the preset code's
  measured frequency added the same comparisons give 19.51 % and 0.81 %, and the loop bench now
  adds it (`docs/failures/loop-temperature-rows.md`, `loop-n12-step-settling.md`).
- `make sweep` (`docs/sweeps/temp_sweep.md`, model, on the parameter files of the drawn ring and
  injector in `tests/cases/`): 1 ms sweeps of 0 to 105 C and of 105 to 0 C at each corner's
  coefficients, with 1 % steps of vdd and vddh down and up: lock held in all 12 runs, peak phase
  error 0.067 to 0.258 UI (at ten times the rate of the specification's 10 ms ramp, whose row
  the model bench judges), 9 to 25 tracking steps, the band unchanged.
- `make mismatch` (`docs/sweeps/mismatch_tt.md`, tt): 30 fixed-seed samples of the match bench
  (extracted) and of the spine bench (schematic); the replica's residual after trim 0.040 to 0.471 % (mean 0.180, sigma 0.116;
  the row asks at most 0.5 %: no sample misses, but the worst, seed 22, leaves 0.03 points, and
  mean plus three sigma is 0.53 %), the taps' duty 49.02 to 50.95 % (47 to 53 %), skew 2.4 to
  8.4 ps (at most 15 ps).
- `make tune` (`docs/sweeps/tune_tt.md`, `tune_slow.md`): every code of every band, on the
  schematic before the ring was drawn (2026-12-19); not yet on the drawn ring.

Each of these, and `make loop`, shows on the terminal which run it is in and what each finished
run measured (`scripts/watch` follows the runs' logs; the benches write a progress line when each
ngspice run starts and ends).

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
  0.02 UI step, the slope at its own lock point with no detuning (0.558 / 0.774 / 0.875 at tt /
  slow / fast), since the estimate needs the small-signal transfer there; the model bench's kappa
  is the curve's slope within 0.1 UI of its lock point at the 200 MHz reference (0.698 / 0.650 /
  0.732). Both are from the CI rehearsal of f4af145 (extracted injector and ring). The curve takes a small step each way at every corner (+0.1 and -0.08 UI) besides the
  two of 0.42 UI.
- The model against the transistors on a reference frequency step (+-0.3 % while locked, the
  pulse generator, injector and ring at the model bench's code, two sessions beside the curve
  run): `model_freq_error_pct`, bounded at 20 % by the project's row `model_freq`.
- Not met, on `signoff/pending`: the code kick on the drawn ring (the local-domain DAC meets it on
  the schematic, 0.0021 to 0.0032 UI, and misses it extracted at the 7-bit carry up, 0.0479 UI at
  tt; see the fine DAC above), the lock range's 2 % aim and the spur's -40 dBc aim.

## The reference input

The reference pin takes a 1.2 V CMOS square wave at 200 MHz with 10-90 % edges of 1.5 ns or
faster, steady from edge to edge. The pulse generator squares the reference with two inverters
before both of its paths, so a slow edge moves both pulse edges alike: from 40 ps to 1.5 ns edges
the pulse shrinks by about 6 ps (slow: 144.0 to 138.2 ps), and the injection delay follows the
edge rate, so a reference whose edge rate wanders moves the output phase (schematic,
`scripts/devsim benches/blocks/pulsegen_edge.sp CORNER` at tt, slow, fast, ss_bcs and ff_wcs,
2026-12-20, with the earlier injector's HBT bases as the load; at fast a 2.0 ns triangle
wave gives a 93.7 ps pulse, just under 30 % of a ring period).

## The drawn blocks: ring and injector

The main ring and the injector are drawn, each by one short script on KLayout's Python module
with the kit's PCells (`layout/ring.py`, `layout/injector.py`; Magic's npn13G2 generator gives
GDS that the kit's DRC deck refuses). `make layout` writes their GDS under `build/gds/` (never
committed) and their pictures, `docs/img/ring_layout.png` and `docs/img/injector_layout.png`;
then it extracts each (Magic, capacitance only, `signoff extract` on the block's analog
configuration) and merges each extraction's parallel MOS fingers into one instance with m = their
number (`layout/merge_parallel.py`: the injector's 66 device instances become 14, the ring's 2235
become 310; the junction figures are the fingers' mean, so each node keeps its junction charge).
That merged netlist is what every bench of `signoff/emilc.toml` simulates for the two blocks
(the cells' `extracted` key); signoff checks it against the schematic. The blocks' own wire
estimates left their schematics, which are the layouts' LVS references; the wire between the
injector and the ring's stage 1 (80 um of Metal3, 11.2 fF a side) stands in the top level as
`cw_inj_ring`.

- Ring (`layout/ring.py`): the four stages are equal tiles around a centre, so every stage's
  output is the same short hop across one tile edge; the HBT row sits in each tile's inner corner
  with its collectors on two short buses, the band banks above them, the DAC and the tails above
  the banks (slow nodes), the fine-bit drivers and the band decoder in a strip along one side.
  The DAC's unit sinks follow one pattern in every row, symmetric about the array's middle, with
  each bit's common node strapped there, so that its wiring is in proportion to its units: drawn
  first with each bit's node wired across the whole array, the fine step at the 31/32 carry was
  0.363 % at tt (the schematic's 0.225 %), since a code step moved the nodes' wiring between the
  two tails with the current (`docs/failures/layout-ring-dac-step.md`). The kit's traps met are in
  `docs/failures/layout-ring-drc-traps.md`.
- Injector (`layout/injector.py`): the three HBTs in one row on a 3 um Metal2 emitter bar, xp and
  xn on the edge that faces the ring's stage 1, the tail and mirror in one row below, the
  predriver beside, its supply capacitor over it.
- Before drawing, the band plan was set against extraction (`docs/ring-band-plan-extraction.md`):
  the slow corner's top keeps 0.80 of the schematic's 4.18 GHz with 19.3 fF added on each stage
  output. The drawn ring keeps 0.84 to 0.87 of its schematic (Results), so the band plan was not
  changed.

## The controller and the loop model

- The controller `emilc_ctrl` (`rtl/`, SystemVerilog; register map and start-up sequence in
  `docs/registers.md`): the sequencer (`emilc_seq`), the band and fine searches
  (`emilc_search`: binary band search with the fine code at mid-scale, fine search of the main
  ring, injection off, and of the replica at once), offset trim (main minus replica), injection,
  lock and loss-of-lock detection (`emilc_lock_det`), background tracking that holds the replica
  at its calibrated frequency with the main at the replica's code plus the offset
  (`emilc_track`), recovery, calibration failure. Lock and loss of lock are judged on the main
  ring's running count since a reference point, which a locked ring keeps within +-1 for ever: 8
  windows in a row within +-1 to lock (a ring that is not locked passes only within 1/(64 N),
  0.098 % at N = 16, where the earlier four-window sum let 0.20 to 0.26 % pass), and loss of lock
  as soon as the count leaves +-1 (a ring with mean error d is flagged within ceil(2 / (16 N
  |d|)) windows plus one). Tracking refuses a replica window more than 1.56 % off its target
  (it freezes and sets FLAGS bit 0) and measures the fine step again when the codes reverse with
  no drift (FLAGS bit 1). The 8-window rule costs the cold start 10.2 us (76.8 to 87.0 us in the
  model). Each of these repairs has its Icarus case (`tests/rtl/lock_cases_tb.sv`:
  false_lock_offset, lol_beat, replica_stops_after_lock, fine_step_mismatch), each of which
  failed on the earlier RTL (3f4bd4c), and the same cases run in the logic bench around the
  model; the reset test checks every output's reset value as well as unknowns. Yosys
  (`read_slang`, `synth`, sg13g2_stdcell typical): 4166 cells, 605 flip-flops, no latch, 65455
  um2 of cell area (`make synth`, 2026-12-20). Its Icarus benches and the reset test: `make
  rtl-test`.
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

**The CI rehearsal of 946e6a0** (2026-12-21: `bash .ci/run` on a clean clone with an empty HOME,
alone on this 8-core machine) took 99.0 minutes of wall time (5938 s): the set-up, the layouts and
their extractions under half a minute, then the models configuration's spec check 4474 s and its fault runs 1446 s,
with the project's own tests (`make unit`, `rtl-test`, `model-test`, some 5 minutes of one core)
and the two drawn blocks' configurations beside it. The benches' ngspice CPU minutes in that run:
loop 161.6, model 118.2, match 61.6, spine 45.1, lockrange 38.7, jitter 36.7, tune 26.4, dacmm
3.2 (491.5 in all), with the flow's two threads beside them. The project's aim is 95 minutes
alone and never over 105: 99.0 is over the 95. Left out of the sign-off's run for that time, each
on `signoff/pending`: the kick bench (78 ngspice CPU minutes over the three corners, `make kick`:
some 10 more minutes, about 109 in all), the model bench's item 6 (some 27 CPU minutes a corner,
in the spec run and again in every model-bench fault run) and the DAC fault as a model-bench
fault (its model bench at three corners with item 6, some 70 CPU minutes a corner): together
more than 140 minutes on this machine, since benches share no results
(`docs/failures/ci-time-aim.md`).

The tables and figures below are of the earlier rehearsals.

CPU minutes of each bench's ngspice runs, as the benches print them (the drawn ring and injector
extracted; the CI rehearsal of 3e4ef7a on this 8-core machine, 2026-12-20, alone on the
machine; in brackets the rehearsal of f4af145, which had no flow). Each bench makes all its own
runs: the specification's table of blocks and benches says that benches share no results and
keep no cache (`docs/failures/ci-shared-bench-results.md`).

| bench | runs in CI | CPU minutes in all (f4af145) |
|---|---|---|
| tune (sampled codes) | 3 | 23 (19) |
| match (10 samples a corner) | 30 | 90 (74) |
| spine (10 samples and one plain run a corner; no drawn block) | 33 | 40 (39) |
| model (code table, coefficients, the curve run, the two frequency steps, delay; the model) | 3 | 92 (100) |
| loop (search, the curve run at the loop's codes, the whole loop; code table beside it) | 3 | 125 (137) |
| lockrange (slow only) | 1 | 34 (32) |
| jitter | 3 | 30 (33) |
| dacmm (tt only, 100 mismatch samples in one session on a deck of the fine DAC and its bias alone, tails held; 2.0 of its CPU minutes the samples, 1.3 the nominal ring's LSB; not in those rehearsals: `signoff sim signoff/emilc.toml dacmm --corner tt --schematic`, 2026-12-21; docs/failures/dacmm-dc-cost.md) | 1 | 3.4 |
| flow (the stock OpenROAD flow on two threads, then OpenSTA; no ngspice: the CPU of the flow) | 1 | 20 (none) |
| ringx, injx (the drawn blocks' own configurations) | 3 + 3 | 5 + 2 (5 + 2) |
| logic (no ngspice: Verilator build, cases, Icarus) | 1 | 1 (0) |
| faults (the model bench on a patched copy at three corners, the tune bench on two others, the logic bench on a fourth; the layout fault's LVS) | 13 + 1 | not printed by signoff |

The rehearsal of 3e4ef7a took 87.9 minutes of wall time (5273 s; 604 CPU minutes in all, SIGNOFF
OPEN on `signoff/emilc.toml`, SIGNOFF PASS on `signoff/ring.toml` and `signoff/injector.toml`):
the models configuration's spec check 67.5 minutes (4050 s), its fault runs 17.6 minutes
(1053 s), the two drawn blocks' configurations side by side with it (the injector's spec 15
minutes, most of it its bench waiting for a pool slot, the ring's 4). The flow waited 14 minutes
for its two pool slots and then ran 12 minutes, inside the loop bench's chains (which ended 34
to 40 minutes into the spec check). The spec check ended on the last match samples, the pool's
last class: slow's sample 5 waited 54 minutes for a slot and then ran twice (KLU found no
operating point; the sparse solver's rerun took 10 minutes). The rehearsal of f4af145 took 85.2 minutes (spec check 3807 s, fault runs 1129 s);
before the blocks were drawn, the rehearsal of 2fb326b took 54.8 minutes. The extracted netlists
carry some 2300 more capacitors in each ring, and the preset codes moved into higher bands; the
benches' ngspice CPU rose from about 320 to 435 minutes. Every bench's ring decks run on ngspice's
KLU solver, and where KLU finds no operating point the whole session runs again from its start on
the sparse solver and the bench prints a line that says so (benchlib.klu_session,
run_ngspice_klu; the loop bench's whole run too, since at fast on the extracted ring KLU found
none: `docs/failures/loop-whole-klu-op-fast.md`; the jitter bench's decks stay on the sparse
solver).

In the rehearsal of 3e4ef7a the project's aim of then, 105 minutes, was met. The specification's aim of 30 minutes is not
(`docs/failures/ci-time-aim.md`). What stands in its way:
- The loop bench's chain: some 40 CPU minutes a corner, one run after another (preset search,
  curve run, whole loop).
- Some 455 CPU minutes of ngspice and flow runs on 8 slots: at least 57 minutes of a full machine.
- The fault phase starts only after the spec check, and its model bench needs some 17 minutes
  of its own.

The drawn blocks' own benches (ringx, injx) run in the pool's "long" class, so that they do not
wait behind the models configuration's sample runs: in the first rehearsal with both
configurations side by side (987fb89) they waited and ran out of their 30 minutes.

Every bench run starts at once (`signoff run -j 96`) and waits for a slot of one ngspice pool of 8
(benches/benchlib.py): each waiter holds a locked ticket and blocks on the slots of its class, the
loop's chain first (a slot kept for each live chain), then the runs of the benches whose runs
follow one another (the model bench's block measurements, lockrange, jitter), then the
independent runs (the match and spine samples, the tune bench's bands), each class first come,
first served.

No time-out in the CI counts a run's wait for a slot, so a slower or busier machine makes the CI
take longer, up to its own limit of 120 minutes, and never fails it for waiting: each ngspice run
has a hang guard of 90 minutes of its own time in its slot (benches/benchlib.py), the flow one of
60 minutes in its two slots (`flow/run.py`), and signoff's time-out of each bench run that takes
slots (its `minutes`, which counts the wait too) is the CI's 120 minutes. In the CI run of
61ce66c, on a machine shared with other work, two match samples had waited 5093 s and ran out of
the 110 minutes that the bench had then (`docs/failures/ci-guard-counts-wait.md`). Each layout
run's KLayout scripts have a temp directory of their own, so that the fault copies' builds run
side by side (`docs/failures/layout-shared-temp-dir.md`).

## Set-up and the two commands

The project needs the tools of this kind of machine: ngspice 45 with the kit's OSDI models, the
IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, g++
(the machine's is 12.4; the model is C++17, built without -march=native), Python 3 with NumPy,
KLayout's Python module in `$PYTHON_EXE` (the layout scripts), Magic and Netgen (the extraction
and LVS that signoff runs), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the controller's
flow), and **`signoff`**, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not
a sign-off.

On a fresh machine, each of these does all its own set-up (both install the Python packages the
project imports, through `make setup`):

    make loop        # the main job: the whole transistor loop at typical; prints locked, power_mw,
                     # ref_spur_dbc and model_error_pct, and writes docs/img/lock_tt.png
    bash .ci/run     # the tests: installs, runs `make test` (the unit tests of the measurements,
                     # the RTL benches and reset test, the model's own tests, beside `signoff run`
                     # whole on each configuration in signoff/) and prints signoff/pending

Other targets: `make layout` (the drawn ring and injector: GDS under `build/gds/`, their
pictures in `docs/img/`, their extractions with the fingers merged under `build/extracted/`;
`make test` runs it before the sign-off), `make tune` (the full 8 x 128 tuning sweep, recorded in `docs/sweeps/`: at tt so
and slow so far, some 45 minutes of the whole machine a corner; `TUNE_CORNERS=tt make tune` runs one corner;
CI runs sampled codes), `make unit`, `make rtl-test`, `make reset-test`, `make synth`, `make model`,
`make model-test`, `make logic-bench`, `make kick` (the code-kick bench at
KICK_CORNERS, in build/kick/), `make flow` (the controller
through the stock OpenROAD flow, in `build/flow/`), `make loops`, `make sweep` (`make
model-sweep` is the same), `make mismatch` (the recorded runs above), `make model-cases` (the
logic bench's parameter files from the model bench).

## Layout of the project

- `analog/` one block a file, hand-written SPICE subcircuits on kit devices (sg13_lv, sg13_hv,
  npn13G2, rppd, cap_cmim) whose comments give the topology and the reason for each size;
  `analog/emilc_top.sp` wires them and is included by the decks. `docs/interfaces.md` gives the
  levels, bias, loads, the one table of wire estimates and the power budgets that blocks share.
- `benches/*.py` the signed-off benches (command benches that build their ngspice decks around
  the corner's models and netlist that signoff hands them): tune, lockrange, match, model, loop,
  spine, jitter, logic, dacmm (the fine DAC's mismatch at its carries, DC, 100 samples in one
  session, tt), and kick (the injected ring's code kick at the carries of each corner, row
  code_kick; run by `make kick`, outside the sign-off's run while it misses); `benches/benchlib.py` the code they have in common, among it the
  machine-wide pool of ngspice runs (each bench makes all its own runs: benches share no
  results). `benches/blocks/` development decks of each block, run with
  `scripts/devsim DECK [tt|slow|fast|ss_wcs|ss_bcs|ff_wcs|ff_bcs]`; `benches/behavioural/` the
  behavioural loop that came first (not signed off).
- `layout/` the layout scripts of the drawn blocks (`ring.py`, `injector.py`, on KLayout's
  module with the kit's PCells) and `merge_parallel.py`, which merges an extraction's parallel
  MOS fingers for simulation; `benches/ringx.py` and `benches/injx.py` the drawn blocks' own
  benches.
- `rtl/` the controller; `tests/rtl/` its Icarus benches and reset test, with what they share in
  `tests/rtl/*.svh`: the checks and verdict lines (`tb_check.svh`, its own test
  `tests/test_tb_check.py`), the register port's write and read (`tb_bus.svh`), the controller's
  instance (`tb_ctrl_dut.svh`) and the behavioural ring model of the whole-controller benches
  (`tb_rings.svh`).
- `model/` the C++ loop model and the logic bench's program, with their own tests.
- `meas/` the measurements (among them `realign.py`, the phase-transfer curve, and `kick.py`,
  the code kick), with their tests in `tests/` and test inputs in `tests/cases/`;
  `tests/faults/` the planted faults (patches applied to a copy by the sign-off).
- `signoff/emilc.toml` the sign-off configuration of the whole IP; it includes the
  specification's locked limits, `signoff/emilc.limits.toml`, and simulates the drawn ring and
  injector extracted. `signoff/ring.toml` and `signoff/injector.toml` the drawn blocks' analog
  configurations (DRC, LVS, extraction and one row each), which include the locked
  `signoff/emilc_ring.limits.toml` and `signoff/emilc_injector.limits.toml`; the injector's holds
  the layout fault (a Via1 row of the layout script left out, which LVS catches).
  `signoff/pending` the open items.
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
