# Injector: HBTs over their VCE rating (the steering pair on pp/pn)

- What failed: in the injector of 2026-12-19 (steering pair q1/q2 with their bases straight on
  pp/pn, emitters at 0.36 to 0.44 V on an lv NMOS tail; q1 into xp through a cascode q1c on an
  rppd divider at 0.75 vddh; q2's collector on vddh) q2 saw VCE 2.11 V at tt, 1.99 V at slow and
  2.20 V at fast for about 96 % of every period, and all the time in the replica's idle copy;
  q1c reached 1.45 to 1.5 V at fast while idle (schematic, loop and lockrange decks of
  2026-12-20). The project's limit is 1.45 V (BVCEO 1.6 V, the model's range 2.0 V).
- Cause: a 0/1.2 V pulse on the bases puts the emitters near 0.4 V, so 2.0 to 2.2 V of vddh
  lies across the pair and its collector devices. A device that only dumps current (q2) took all
  of it. A cascode on both sides splits it, but then the node between switch and cascode (q1's
  collector while q1 is off, q2's while q1 is on) has no current and floats up towards the
  cascode's base: at fast the switch then sees about 1.4 to 1.5 V again. Only a standing current
  through the cascode (out of xp, against the block's rule that it leaves xp and xn alone while
  idle) would hold that node. (A draft with both cascodes on a 0.82 vddh divider was built and
  its charge run made, 2026-12-20; its safe-area run was stopped unfinished when the topology
  below replaced it.)
- Fix: the steering pair no longer sits on pp/pn. An hv NMOS predriver (a pair on pp/pn with its
  own tail, rppd loads from a node vtop about 0.3 V under vddh) turns the CMOS pulse into a
  0.45 V differential swing just under vddh, and the HBT pair's bases sit there: its emitters
  stay about a Vbe under vddh in both states, so no HBT of the injector has more than about
  1.13 V across it, pulsing or idle, and no node floats. The tail under the emitters is the lv NMOS mirror
  behind a 400 ohm rppd that takes up about 0.8 V between the emitters and the mirror's
  drain. The measured VCE of every HBT is in the header of analog/injector.sp.

## What is left: the ring's stage-2 HBTs while injected

- What was seen: with this injector pulsing (injector_soa.sp, 2026-12-20), the ring's stage-2
  HBT whose base is xp (q2m1) reaches VCE 1.119 V at tt, 1.078 V at slow and 1.127 V at fast,
  against at most 0.95 V when the ring runs free; the injector's own HBTs stay at or under
  1.125 V. Every device is within its rating (1.45 V), but the ring's margin is smaller.
- Cause: the single-sided kick pulls xp about 1 V down while xn is low, so both stage-1 nodes
  are low at once and stage 2's tail node follows the higher of them down; the stage-2 HBT that
  is off keeps its collector near vddh. A shallower kick (vtop 0.3 V higher than a draft) did
  not change it (1.128 V at fast with the draft).
- Not fixed: it needs a kick without the common-mode step (see injector-spur.md for the ways
  weighed) or a smaller kick.
