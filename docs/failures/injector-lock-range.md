# Injector: the +2 % side at slow ends in a period-two orbit

- Target: lock range at least 2.0 % on each side at slow (schematic), so that 1.5 % is left
  after extraction; the injector of 2026-12-19 gave 1.0 % above and 1.5 % below (lockrange
  bench).
- What was run (all schematic, 2026-12-20): `scripts/devsim benches/blocks/injector_pull.sp slow`,
  the main path's front at the slow presets, the reference set from the ring's free-running
  frequency (3.2401 GHz with this injector) and detuned by +2 % and -2 %, 16 reference periods
  from the start. The lockrange bench itself was started twice on this design and its draft and
  stopped both times before its first lock run: the machine's pool was full and its chain
  (about 38 CPU minutes) could not finish within the time there was.
- What failed: at +2 % (the reference above the ring) the ring holds 16 cycles in every period,
  but its phase against the reference alternates from period to period with a growing swing
  (0.887 / 0.888 UI in periods 4 and 5, 0.861 / 0.905 UI in periods 14 and 15). The lockrange
  bench judges such an orbit not locked (an equilibrium where the phase response falls more
  steeply than 2 UI per UI). So +2 % is not shown held at slow. The -2 % side held (16 cycles
  in every whole period, the phase settling without alternation to 0.137 UI).
- Cause: at this strength the realignment per reference edge overshoots near the edge of the
  range: the kick of about 210 fC moves the phase by more than the error it corrects there.
  More charge does not widen that side; a phase response that falls less steeply near its end
  (a kick that saturates more softly with the phase error) would; the second attempt below
  shows that a smaller tail alone does not.
- An earlier pull run of a draft (vtop 0.3 V lower) seemed to hold both +2 % and -2 %, but its
  reference was 200 MHz x (1 +- 0.02) while the ring ran free about 1.3 % above 3.2 GHz with
  this injector, so its true detunings were about +3.3 % and -0.7 %: those runs are not a
  lock-range figure.
- Second attempt: the same design with a 1.5 mA tail (a scratch copy of the tree, the same deck
  at slow, 2026-12-20): at +2 % the phase alternates too (0.904 / 0.865 UI in periods 10 and 11,
  0.901 / 0.860 UI in periods 14 and 15), a swing of about 0.04 UI that does not shrink. A
  quarter less charge did not remove the orbit at that detuning.
- Next after these two: the kick's shape rather than its size (below).

## The pull deck's detuning, corrected

- The deck took f_free over 32 cycles from 5 ns after the start, while its runs are judged at
  their end (40 to 81 ns); the ring's bias settles slowly after its start
  (docs/failures/lockrange-free-running-drift.md). The deck now takes f_free over 120 cycles from
  40 ns and prints the early figure beside it. On this design at slow (`scripts/devsim
  benches/blocks/injector_pull.sp slow`, schematic, 2026-12-20): f_free 3.2556 GHz late, 3.2412 GHz
  early, 0.45 % apart. So the runs above, of both attempts, were at about +1.55 % (the +2 % runs)
  and -2.45 % (the -2 % run) against the ring where they were judged, and the cause given in
  the first attempt is superseded by the analysis at the end of this note.
- The same run with the corrected deck (the design of analog/injector.sp, slow), judged by
  reading the deck's printed phases and crossing times against the criterion that the lockrange
  bench applies to a lock run (meas/lockmatch.py lock_step: the last 4 whole periods hold
  16 ring cycles each and the phase moves by at most 0.01 UI from one to the next; a period-two
  orbit is not lock):
  - det 0: held, phase 0.0731 UI in period 16, steps of 0.0012 to 0.0022 UI in the last 4.
  - det +2 %: not held. The phase alternates (0.2705 / 0.3461 UI in periods 15 and 16, steps of
    0.076 to 0.082 UI that shrink by about 1 % a period), and the ring holds 16 cycles only in
    every other period (periods 7, 9, 11, 13 and 15; in the others the 16th rising crossing of
    op - on comes after the next reference edge).
  - det -2 %: held, 16 cycles in every period, phase 0.5863 UI in period 16, steps of 0.0015 to
    0.0022 UI in the last 4.

## Third attempt: the kick's shape (differential edge injection)

Two shapes on scratch copies (benches/dev/injector_doublet.sp and benches/dev/injector_split.sp,
each a subcircuit `injector` with the block's ports, read by the decks
benches/blocks/injector_{charge,pull,soa}_{doublet,split}.sp in place of analog/injector.sp; the
ring, the pulse generator and everything else as the product decks). Both steer the block's
2 mA tail three ways on one emitter node: q1c into xp, a second HBT q4c into xn (in place of the
dummy), and q2 into vddh, whose base sits on a fixed level vr between the high and low levels of
the two others; so xp - xn is driven negative and then positive, an edge rather than a one-sided
dip, and both nodes are left alone while idle.

- Shape 1, "doublet": xp while pp is high (as the block does), then xn for a window after the
  pulse (q4c's base bc is pulled down by an hv NMOS whose gate is pn through a rppd with a fast
  fall through a diode-connected lv NMOS and a slow rise: bc stays high until that copy of pn
  has risen).
  - Charge deck (`scripts/devsim benches/blocks/injector_charge_doublet.sp CORNER`, schematic,
    2026-12-20; collector currents over 1 mA for the windows):

    |                          | slow  | tt    | fast  |
    |--------------------------|-------|-------|-------|
    | pp width (ps)            | 140.5 | 122.5 | 99.1  |
    | xp window (ps)           | 149   | 109   | 82    |
    | xn window (ps)           | 109   | 70    | 45    |
    | charge out of xp (fC)    | 249.0 | 205.5 | 174.8 |
    | charge out of xn (fC)    | 241.8 | 145.6 | 89.0  |
    | vddh current (mA)        | 2.96  | 3.36  | 3.71  |

    The vddh current (50 uA into ib included) is 0.48 to 0.78 mA over the block's (2.48 / 2.69 /
    2.93 mA): a 12-unit predriver for ba (8 in the block), a 6-unit driver for bc and the
    mirrors under vr and vt2; 7.0 mW at slow, 8.4 mW at tt. Idle leak out
    of xp 0.16 fC in 3.5 ns at slow (about 45 nA); the xn window's length follows the MOS corner
    (pn's copy turns the NMOS on at a threshold).
  - Pull deck at slow (`scripts/devsim benches/blocks/injector_pull_doublet.sp slow`, schematic,
    2026-12-20; f_free 3.2589 GHz from 40 ns): det 0 held (phase 0.0017 UI, steps 0.0010 to
    0.0016 UI); det -2 % held (16 cycles in every period, phase 0.6937 UI, steps 0.0012 to
    0.0018 UI); det +2 % not held: the phase settles without alternation (0.2799 UI, steps of
    0.0013 UI at the end), but the ring holds 15 cycles in every one of the 16 periods: it locked
    at the ratio 15, 4.4 % under its free-running frequency, instead of 2 % over it.
  - Safe area (`scripts/devsim benches/blocks/injector_soa_doublet.sp CORNER`, then
    `python3 meas/cml_meas.py safe-area` on its deck with the variant's text appended, from
    20 ns, instances xinj xinji xring; schematic, 2026-12-20), fast and slow:

    |                                         | slow  | fast  |
    |-----------------------------------------|-------|-------|
    | injector VCE max (V), q2 pulsing        | 1.237 | 1.338 |
    | the block's, from analog/injector.sp   | 1.001 | 1.125 |
    | ring VCE max (V), stage 2's q2m1        | 1.135 | 1.124 |
    | Ic per Nx max (mA), q2m1                | 1.64  | 1.80  |
    | ring stage-1 q1m2 VCE min (V)           | -0.03 | -0.07 |
    | charge out of xp, last period (fC)      | 261.7 | 209.2 |
    | charge out of xn, last period (fC)      | 180.1 | 67.6  |
    | out_of_rating                           | 4     | 4     |

    Every HBT stays within 1.45 V; the ring's stage-1 HBT q1m2 is driven into saturation while
    xn is pulled. Not met: out_of_rating 4 at both corners, the lv NMOS mirrors of the fixed
    levels (mr under vr, mv under vt2) with 2.0 to 2.4 V from drain to source, over the lv
    rating of 1.32 V, in both copies; they would have to be hv devices. The deck's own printout
    failed at period 16 at both corners (its 17th crossing lies past the run's end at 81 ns, so
    ngspice's measure errs and devsim reports a failure); the data and the check above are from
    the same runs. Not run at tt.
- Shape 2, "split": xp only for the first part of the pulse, then xn until shortly after it
  (q4c's base from vddh, above ba's high level at vtop, and pulled down by an hv NMOS whose gate
  is pn through a rppd: an RC delay), so that an advance would be shared by both half-cycles
  instead of cutting one short (the analysis below).
  - Charge deck at slow (`scripts/devsim benches/blocks/injector_charge_split.sp slow`, 2026-12-20):
    pp 140.8 ps; xp window 110 ps and xn window 220 ps (over 1 mA), overlapping by 60 ps where
    bc rises no faster than ba; 172.8 fC out of xp and 404.1 fC out of xn; vddh 2.93 mA; idle
    leak on xn about 0.5 uA at 105 C.
  - Pull deck at slow (`scripts/devsim benches/blocks/injector_pull_split.sp slow`, 2026-12-20;
    f_free 3.2576 GHz): det -2 % held (16 cycles in every period, phase 0.6770 UI, steps 0.0012 to
    0.0017 UI); det 0 and det +2 % not held: the phase settles (0.1021 and 0.3032 UI), but the
    ring holds 15 cycles in every period of both runs. At det 0 that is 6.25 % under its
    free-running frequency: this kick takes one ring cycle out of every reference period.
  - Its safe area was not run (it fails at det 0); its vr mirror is the same lv device as shape
    1's, over its rating in the same way.
- Why neither met: the edge on xn did not change what happens at the start of the kick, and
  that is where the +2 % side is lost (next section). Shape 1 still cuts a high half-cycle of xp
  short at the start of the pulse; what it adds (xn pulled after the pulse) holds the ring
  harder, and at +2 % that hold takes a whole cycle out of every reference period: the ring
  settles at the ratio 15, a steady state that the phase alone would call locked. Shape 2 starts
  the xn pull while the pulse is still on and keeps it for 220 ps at slow: the same thing
  happens at det 0. A doublet made from the one pulse of the pulse generator, with RC and
  threshold delays, sets its xn window by MOS thresholds (109 / 70 / 45 ps at slow / tt / fast
  for shape 1), so neither shape was tried at tt or fast.
- Not fixed; neither shape goes into the product. The +2 % side at slow stays open.

## What limits the lock range of this ring at slow

- What is seen (`scripts/devsim benches/blocks/injector_stages.sp slow`, schematic, 2026-12-20,
  run as a scratch copy that differs from the committed deck in its comment lines only: the
  circuit of injector_pull.sp with analog/injector.sp, the reference at +2 % from that deck's
  f_free of 3.2556 GHz, 12 periods with every stage's outputs written; the zero crossings of
  each stage's difference were read from its diag.txt by a one-off script, not by the project's
  measurement code; periods 10 and 11 lie 44 to 54 ns after the start, inside the span that
  f_free was taken from): in period 10 pp rises 263 ps after the reference edge; stage 1
  (xp - xn) rises at 307 ps and falls again 50 ps later, at 357 ps, because the kick pulls xp
  down. Stage 2 does not follow that 50 ps high half-cycle: it rises next at 512 ps.
  Stage 1 counts 17 rising crossings in that period and stages 2 to 4 count 15. In period 11
  stage 1's cut high half-cycle is 95 ps long, and it gets through (105 ps at stage 2, 55 ps at
  op): 16 crossings at every stage. The two alternate, which is the period-two orbit the
  lockrange bench sees.
- What limits the range above the free-running frequency (the reference faster than the ring):
  a kick that only pulls xp down advances the ring by ending a high half-cycle of stage 1 early.
  At a detuning x (as a fraction) the kick has to advance the ring by 16 x UI in each
  reference period (0.32 UI at 2 %), so that half-cycle shrinks from 0.5 UI to 0.5 - 16 x UI
  (0.18 UI, about 56 ps at 3.2 GHz). A CML stage with a cross-coupled latch does not pass a
  half-cycle much shorter than a couple of its own delays: here the shortest that passes lies
  between 0.16 UI (50 ps, lost) and 0.31 UI (95 ps, passed) at slow, and the lockrange bench's
  1.5 % puts it near 0.26 UI. Near that limit the realignment is very steep: a short
  half-cycle that still gets through shrinks further in stages 2 to 4 (95 ps at stage 1, 55 ps
  at op) and is delayed by how short it is, so a little more phase error gives a much larger
  correction in the next period, which is consistent with the period-two orbit seen (one
  period's half-cycle passes, the next one's is lost); past the limit one cycle is lost in
  every period. So the range above is about (0.5 - h) / 16 for a shortest half-cycle h, 1.5 %
  at slow for h = 0.26 UI, whatever the kick's size or charge. More charge or a
  later release of the kick does not move this limit, and the two shapes above, which also pull
  xn, made a lost cycle more likely rather than less.
- Below the free-running frequency (the reference slower than the ring) the kick retards the
  ring by holding xp down and so making a half-cycle longer; no short half-cycle arises, and the
  retard is large: -2 % holds with every injector tried here, and the doublet even pulled the ring
  4.4 % below its free-running frequency, to the ratio 15. The range of this ring is therefore
  lopsided, and the side above is bounded by the ring's shortest half-cycle, not by the
  injector's strength.
- What would widen it: (1) spread the advance over more than one half-cycle in a reference
  period, so that no half-cycle is cut by more than about 0.2 UI: two injections per reference
  period (the rising and the falling reference edge, which needs a reference duty near 50 % and
  brings a spur at f_ref from the duty error), or a kick that shortens a high half of xp and the
  following low half by about 0.16 UI each, which an open-loop pulse can do only near one phase;
  (2) a ring stage that passes shorter half-cycles (less latch current at the preset, where the
  tuning plan allows); (3) set the free-running frequency a little above N f_ref (the loop's
  target), so that the strong retarding side takes the detuning; that changes where the
  specification's lock range is measured from and is a system decision.
- The ratio 15 is a hazard for the loop in its own right: a strong kick can hold the ring at the
  wrong ratio with a steady phase. A lock detector must count ring cycles per reference period,
  as the lockrange bench and lockmatch.lock_step do.

