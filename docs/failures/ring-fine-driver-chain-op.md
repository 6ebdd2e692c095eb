# Ring: the four-inverter fine-bit drivers lose the ring deck's operating point

Candidates of docs/failures/ring-fine-step-kick.md (attempt 3, analog/ring.sp at commit deac717,
and attempt 4, the same with cap_cmim line loads); neither is in analog/ring.sp. Schematic
(ngspice) runs of 2026-12-20, each ring placed as analog/ring.sp in a scratch copy of the
project and run through `scripts/devsim`, unless a bench command is named.

- What failed: with these drivers ngspice often finds no operating point of a deck that holds
  the ring ("Transient op failed, timestep too small ... trouble with xbgr.xq1_0"; dynamic gmin,
  true gmin and source stepping all fail first; no .nodeset in any deck):
  - bench tune at slow, attempt 4 (`signoff sim signoff/emilc.toml tune --corner slow --out
    build/tune-slow`): the first transient of band 0 and of band 1 had none; the run was stopped
    there;
  - the kick bench at slow, attempt 4 (`signoff sim build/kick/emilc_kick.toml kick --corner
    slow`, the configuration `make kick` writes): its free-running run had none at its first
    code (band 5 fine 63), so the bench printed no figure;
  - benches/blocks/ring_op_tb.sp (one operating point from scratch) at the codes band/fine 0/0,
    4/63, 5/86, 3/60, 7/127, each with the sparse solver and with `.options klu` (10 decks):
    found at slow 10 of 10 with the ring of analog/ring.sp, 5 with attempt 3, 2 with attempt 4;
    at tt 10, 7 and 9; at fast 10 with the present ring and 9 with attempt 4;
  - eight codes one after the other in one session at slow (band/fine 4/63, 4/64, 4/79, 5/63,
    5/79, 5/86, 3/60, 2/67; the way bench tune and the kick bench's free run alter the code
    between transients), sparse solver: none lost with the present ring (16 of 16 codes
    tried), 6 of 8 lost with attempt 3, 6 of 8 with attempt 4 (8 of 8 with KLU);
  - benches/blocks/ring_tb.sp at tt with attempt 4 before its last trim: no operating point at
    27 C and 105 C; with its dummy loads 1.7 % larger, the kick capacitor 41 fF in place of 40
    fF or the input NMOS 11.5u in place of 11u all three transients ran, with the loads 3.7 %
    smaller again not: the deck is on an edge, and attempt 3 passing tune and the kick bench
    at tt was no margin.
- Cause, by elimination at slow (ring_op_tb's ten decks; the eight-code session): not the line
  loads (the present drivers with attempt 4's dummy caps and wire: 10 of 10, 0 of 8 lost); not
  the kicked pull-up alone (attempt 4 with the present 198 kohm rppd pull-up in place of the
  kicked mirror: 4 of 10; with its bias branch removed as well: 2 of 10; with the present 1u
  input NMOS too, that is the present driver with two more inverters and the new line loads: 4
  of 10); what is left is the chain of four hv inverters (PMOS 1u, 5.5u, 24u to fjp, 24u to
  fjn; NMOS half) after the level shifter, where the present ring has two. In the eight-code
  session at slow, attempt 4 lost none with its second inverter at 1u / 0.5u or 2u / 1u, with
  its last at 1u / 0.5u, or with inverters 2 to 4 all at 1u / 0.5u, and lost 2 to 4 of 8 with
  the second at 3u, the last two at 12u, the last at 12u or the first at 2u; the present
  two-inverter chain widened to 24u / 12u lost none. Why four strong stages in a row defeat
  ngspice's stepping is not established (a guess: high gain over several stages while their
  inputs are between the rails).
- What would fix it, not done: a driver with no more than two strong inverters after the level
  shifter, its skew recentred. A weak second inverter (2u / 1u) kept every operating point in the
  eight-code session and in benches/blocks/ring_step_tb.sp at the three corners, but its bits
  turned off 116 to 239 ps after others turned on (fast to slow), far over the 40 ps the carry
  needs; with that inverter at 2.3u / 0.9u the skew (the four steps) came to +39, +35, +22, +26 ps
  at tt, +66, +59, +32, +29 ps at slow and +21, +23, +18, +21 ps at fast, and ring_op_tb at slow
  found 9 of its 10 decks (KLU at band 0 fine 0 none); at 2u / 0.8u the skew at tt was +58, +52,
  +41, +44 ps, and at 2.15u / 0.85u ring_step_tb had no operating point at tt (KLU): a weaker
  second stage makes a lost operating point rarer, not impossible. Two inverters driven straight
  from the level shifter (a 12u or 16u kicked pull-up and a 24u pull-down, scratch runs of
  ring_step_tb at tt) had no operating point, or a bit-6 line that took 1.1 ns to turn off. A
  resistive divider for the pull-ups' bias in place of the diode-connected hv PMOS (rppd w=0.5u,
  l=143u from vddh and 237u to vss, gbf 1.56 V at tt, 1.64 V at slow, 1.48 V at fast) found
  band 0 fine 0 at slow with the four strong inverters but lost 6 of the ten decks at slow and
  3 at tt. The two together come nearest: the weak second inverter (2u / 1u) found 8 of
  ring_op_tb's ten decks at slow (band 0 fine 0 none, with either solver) and all ten at tt and
  fast; with the divider as well, all ten at slow, but a skew of +218 to +246 ps at slow and +97
  to +103 ps at fast. With the divider and the second inverter at 2.4u / 0.9u the skew is within
  40 ps at every corner (tt +13, +8, -5, -3; slow +40, +38, +5, +3; fast -12, -14, -17, -17
  ps), but ring_op_tb found 9 of 10 at slow (sparse solver at band 0 fine 0, the first
  transient of bench tune's band 0, none), 9 at tt (KLU at band 0 fine 0 none) and 10 at fast;
  at 2.5u / 0.8u and 2.6u / 0.7u ring_step_tb had none at slow. That candidate (attempt 4 with
  these two changes) is the next to make sure of, not yet a driver for the ring.
- Not fixed: analog/ring.sp keeps the present drivers; the kick bench on the present ring gives
  at least 0.21 UI at tt (docs/failures/ring-fine-step-kick.md).
