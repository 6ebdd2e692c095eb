# Tap spur: the CML dividers' start state decides whether the injected cycle reaches the taps

**What failed.** The project's row tap_spur (at most -40 dBc at a tap at every corner) fails at
fast at N = 16 in one of the two start states of the CML dividers. The sign-off's loop bench
runs one start state a corner and read -48.89 / -64.23 / -51.83 dBc at tt / slow / fast (the CI
rehearsal of dba02b6, extracted ring and injector), so the row passed there and the datasheet
called it met at every corner.

**Runs.** Development decks of the whole top level at fast (ff, vdd 1.26 V, vddh 2.625 V, 0 C,
res / cap / hbt bcs), N = 16, 2026-12-22, on the circuits of dba02b6 (no netlist has changed
since): the drawn ring and injector extracted, every other block a schematic as `emilc_top`
wires it. The reference a 200 MHz square wave of 0 to vdd through 50 ohm with 50 ps edges;
`inj_en` through 200 ohm, high at t = 0, low from 50 ps (before the first reference edge), high
again from 20 ns. The main ring at band 2 fine 56 (the datasheet's preset at fast); the replica at
band 2 fine 56 in one run and at the controller's reset codes (band 4 fine 64) in another; `ckm`,
`ckr` and `clk` each loaded by a flop input beyond their wire. The spur at t0: a Hann-windowed
spectrum over the whole reference periods from 70 to 170 ns, the larger sideband at 200 MHz
from the 800 MHz carrier. The decks are not kept in the project (they explored a question); the
runs were not repeated for this note. The first two runs locked (the phase against the
reference moved 4e-5 UI a period at the end); the second drew 65.97 mW, the datasheet's power at
fast.

| replica codes | divider state | spur at t0 (fast, N = 16) | row tap_spur (at most -40 dBc) |
|---|---|---|---|
| band 2 fine 56 | as the run started | -38.8 dBc | fails |
| band 4 fine 64 | as the run started | -38.7 dBc | fails |
| band 2 fine 56 | second divider's inputs swapped | -45.4 dBc | met |

The replica's codes do not set the figure. The stretch row ref_spur (at most -35 dBc) holds in
each of these runs.

**Cause.** The injection distorts one crossing of the ring's output a reference period: the
injected cycle's falling crossing of opm - onm comes about 15 ps early at fast (16 ps at tt,
11 ps at slow), while every other crossing follows the detuning's sawtooth within 4 ps. The first
divider passes it on as one early transition of its output a reference period (-14 ps at fast);
the second divider toggles on one sense of the first divider's transitions. A CML divider has no
reset (`analog/cmldiv2.sp`), so the sense of that early transition is the first divider's start
state, chance at each power-up:
- in the first state the second divider takes it, and t0 carries a -12 ps edge once a reference period
  (on its rising or its falling edges, as the second divider's own start state has it): -38.8 dBc
  at fast, the first two runs above;
- in the second state the taps see the sawtooth alone: the third run, whose swapped inputs are the first
  divider's other start state, gives -45.4 dBc with t0's edges on the sawtooth within 2.2 ps. The
  loop bench's run at fast in the CI rehearsal of dba02b6 sat in this state: its split by
  mechanism (`meas/spur_split.py`) puts the sawtooth first (-51.80 dBc at the tap) and the
  injected cycle small. The rest of the way from -45.4 to its -51.83 dBc is the detuning, which
  the sawtooth scales with: in these runs the ring sat about 0.12 % above 16 x 200 MHz at band 2
  fine 56 (0.37 ps a ring cycle), where the loop bench's free ring read 3.2021 GHz there
  (0.066 %).

The loop bench's N = 12 run at fast (-37.42 dBc, band 0 fine 8, the injected cycle the split's
largest part; on 590ff5f, extracted) fits the first state. At tt and slow the whole loop has run
in the second state only: the loop bench's runs in the CI rehearsal of dba02b6 (at tt its split
at the tap: sawtooth -48.32 dBc, injected cycle -72.75 dBc) and development whole-loop runs at
the presets on 2026-12-22 (-59.3 and -64.1 dBc at t0); the first state has not been run there.
At an odd N the injected crossing falls on the first divider's rising and falling transitions
in turn, so by counting it reaches the second divider every other reference period whatever the
start state; N = 13 and 15 have not been run.

These runs also found the whole top level's operating point with both rings at band 2 fine 56,
which the loop bench's deck does not find at fast (`loop-whole-op` in `signoff/pending`,
[loop-whole-op-replica-codes.md](loop-whole-op-replica-codes.md)); what in this start makes the
difference has not been separated.

**Fix.** None made; the row stays open on `signoff/pending` (spine-spur-aim), and the datasheet
gives the spur figures as those of one start state. The ways open: an injected crossing that
lands on the sawtooth (the kick's shape on stage 1: [injector-spur.md](injector-spur.md), "What
is left to try"), which serves every start state and every N; or a start state set by design (a
divider reset released at a chosen reference edge once the ring is locked), which serves even N
only. A loop bench that is to judge the row needs both start states of the first divider at
every corner.
