# Bench dacmm: the ring's DC operating points cost seconds, not milliseconds

## What failed
The fine DAC's mismatch bench was planned as DC operating points of the ring at the codes on
both sides of every carry, for 100 mismatch samples in seconds of CPU. Development runs (ring
schematic alone, 50 uA into ib, the kit's tt mismatch sections, plain ngspice in a slot of the
pool, 2026-12-21):
- 100 copies of the ring in one deck, one `op`: not done after 10 CPU minutes (stopped).
- One ring, `dc` sweep of a code index whose fine bits jump from code to code (B sources):
  every point needed dynamic gmin stepping, 3.5 s a point (8 codes: 27.7 s; with itl2=500,
  102.6 s); 128 codes: 600 s for three sweeps.
- One ring, the bits moved linearly from one measured code to the next over 8 sweep points (a
  pwl of the index) over the 32 codes the bench measures: 35 to 53 s a sweep (itl2 = 50: 46 gmin
  steppings in three sweeps; itl2 = 200: none, 35.7 s). With 4, 2 or 1 points a code: 37.0, 41.6
  and 59.8 s; with 16: 86.7 s. The currents agreed within 1.3e-6 LSB across all of these.

- The same sweep on the nominal ring (the kit's plain sections): 7.8 CPU seconds with the deck's
  loading (the bench's nominal session, 2026-12-21); with the mismatch sections 35 to 54 s a
  sample (the bench by hand, 3 samples: 161.6 CPU seconds for the samples' session).
- The ring held in one state (op and on pulled by 100 ohm to vddh and vddh - 0.45 V, so that no
  stage sits near its balanced point): 128 to 142 s a sweep, 107 gmin steppings in three; the
  steps agreed with the free ring's within 0.02 LSB. Not kept.

## Cause
Not the linear solver, and not gmin stepping alone: once gmin stepping was gone (itl2 = 200) a
mismatch sample's sweep still took about 1 s a code, where the nominal ring's takes some 0.03 s.
Each code step flips bit drivers (rppd pull-up, hv CMOS inverters) and moves current between the
main and latch pairs; with mismatch every point needs many Newton iterations of the whole ring
(about 290 kit devices at some 2 ms an iteration). Why the mismatch sections cost so much more
was not found. The HBTs' self-heating nodes (selft = 1, the kit's default, kept) printed "The
temperature limiting function received NaN" at the first operating point from 0 V, as in
docs/failures/cmldiv2-dc-selfheat-nan.md; a `.nodeset` of ib is in the deck.

## The next ring's DAC: no operating point between codes
On the ring with the fine DAC in a local 1.2 V domain (lv CMOS bit drivers on a follower rail), the
sweep above (every bit's level moved linearly and together between two codes) found no operating
point in the first mismatch sample at index 1.5, half-way from code 7 to 8 (gmin and source
stepping failed: "Timestep too small ... trouble with xring.xq1m1"; the bench by hand, seed 1,
2026-12-21), while its nominal sweep ran (19.5 CPU seconds). Likely cause: four bits half-way
between levels at once, every driver of those lines conducting from the follower rail. Fix: the
bits that change between two codes flip one at a time, each in its own eighth of the interval, so
no bit ever sits between levels; seeds 1 and 2 then swept in 43.5 and 40.5 s (scratch deck, the
same ring, header and codes).

## Fix: the fine DAC and its bias alone, tails held
The bench now cuts a deck of the DAC from the ring's subcircuit text (benches/dacmm.py,
dac_subckt): every device joined to the tail nodes through nodes other than the supplies (the
reference, the tails' mirrors, the steering pairs, the unit sinks with their reference and bias,
the bit drivers with their rail vdl and loads: 173 of the 334 devices), no HBT, stage load, band
unit or decoder, and each tail node held by a voltage source at the whole nominal ring's operating
voltage (one op in the same bench: tm 1.4537 V, tl 1.5053 V at tt, band 0 fine 64, schematic).
The main tails' source currents are the readout. Measured (ngspice by hand, schematic ring of the
local-domain DAC, tt, 2026-12-21):
- Held tail voltage: all eight tails moved by -0.1, -0.05, +0.05, +0.1 V on the nominal deck change
  the LSB by -0.022, -0.011, +0.011, +0.021 % and no carry's step by more than 0.00022 LSB before
  normalising (under 1e-5 LSB after); the main tail mirror's fixed current moves 2.7 uA per 50 mV,
  which does not enter a step.
- Same samples as the whole ring: the kit draws each device's mismatch in netlist order, so the
  deck with devices dropped gives the kept ones other draws (other, equally valid samples: seeds 1
  and 2 then differ from the whole ring's by up to 0.12 LSB at a carry). With the dropped devices
  parked in their places on vss (dac_subckt park=True; the same draws), seeds 1..32 on the ring
  text of the whole-ring run of 32 samples (its vdl decoupling still cap_cmim) gave every ring step
  within 0.00047 LSB of the whole ring's, every stage's within 0.0011 LSB; at 63/64 mean 0.98598
  against 0.98597 LSB, sigma 0.103827 against 0.103821, mean + 3 sigma 1.29746 against 1.29744 LSB;
  0 of 32 non-monotonic in both. 188.8 CPU seconds for the 32 parked samples (5.9 s a sample).
- The deck the bench runs (devices dropped): about 2.5 CPU seconds a sample at the 8-point sweep.

## What the bench does
One session on the DAC's deck: `setseed N` and `mc_source` a sample (verified on the whole ring:
seed 1 twice gave the same currents to all digits, seed 2 others), one DC point a code (every
changed bit flipped at once: at 100 samples the same currents within 0.0006 uA as the 8-point
single-flip walk, 116 against 320 CPU seconds, by hand and `signoff sim signoff/emilc.toml dacmm
--corner tt --schematic --out build/dacmm-tt-sch`, 2026-12-21), 32 codes (both sides of the 15
carries of 3 bits or more and the ends 0 and 127). The bench's time-out is the other benches' 120
minutes; its longest part is now the nominal ring's five transients that give the LSB in %.
