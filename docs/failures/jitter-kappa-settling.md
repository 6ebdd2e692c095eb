# jitter: kappa depended on where the ring happened to sit after its start

**What failed.** Shortened to 4 reference periods before a 0.05 UI phase step and 6 after, the
jitter bench's kappa run (200 MHz reference, ring self-started) gave kappa 0.289 at tt from a
phase that was still sliding by 0.05 UI a period when the step came, so the fit (noise's
fit_realignment) read the lock-in as the step's response. Four further tries at tt, all on the
schematic, 2026-12-19, each gave another figure:
1. the same with the first reference edge at 50 ps, so that the first injection starts the
   ring: the phase sat near -0.48 UI, alternating by 0.01 UI, and after the step it went on
   moving by 6 to 8 mUI a period without decaying; the fit gave 0.93;
2. one run fitted with two decays (the step's and the lock-in's, 1 - kappa; a slower one of the
   locked phase itself) and a drift: kappa 0.24, with the two decays' amplitudes of +0.87 and
   -0.63 UI cancelling each other (no figure to trust);
3. two runs that differ in the step alone, the ring's phase difference: a clean decay, kappa
   0.171, but at a locked phase of -0.36 UI, 10 to 25 ns after the start;
4. the same with the reference following the free-running ring (no detuning): kappa 0.102,
   while the phase crept through -0.39 .. -0.22 UI by 0.04 UI a period, never locked.
The model bench's block run gives 0.419 at tt from 80 to 140 ns after its start. At slow, try 4
gave 0.605 with the ring locked near +0.47 UI.

**Cause.** Two things. (1) The ring's free-running frequency rises by 0.5 % over the first
25 ns at tt (its bias and self-heating settle after the operating point), so with a 200 MHz
reference the detuning, and with it the locked phase, moves through every run. (2) The
injection's realignment is far from linear in the phase: the lockrange bench's phase response at
slow advances the ring by up to 0.24 UI and retards it by up to 0.34 UI, with flat parts where
the phase creeps by a few hundredths of a UI a period. A ring that starts in a flat part (the
first injection put it at -0.39 UI at tt) creeps for many periods, and kappa there is small;
where it locks at no detuning (-0.17 UI at tt, reached in one period from a start at 0 UI;
+0.47 UI at slow), the slope is another.

**Fix.** The reference follows the free-running ring's settling (each period 16 times the
ring's free-running period at that time, from the kick run), which holds the detuning at zero,
as the logic's trim and tracking hold it within a fine code. With the ring started by the
free-running runs' kick and a first reference edge at a fixed phase of it, the ring locked
within one period at tt but crept towards its lock for 7 edges at slow and 8 at fast (10.4 and
13.1 ngspice CPU minutes for the bench); one move of the later edges towards a lock predicted
from three phases saved one edge at slow. The lock's phase follows the injection delay (the
delay's share of a ring cycle plus 0.09 UI, within 0.04 UI at the three corners), so the bench
now measures the reference-to-pulse delay first and places the first edge by it: the ring
locked at the first edge after its start at tt and slow; at fast the first injection left it
0.07 UI short and it locked at the fifth. Two ngspice sessions run side by side
and pause after each reference edge; once the ring's phase moves by at most 0.01 UI a period
(the loop's lock criterion), the second session's reference is altered to come 0.02 UI late
from the next edge on, and kappa comes from the difference of the two sessions' phases: 0.661
at tt, 0.741 at slow and 0.683 at fast (largest residual of one geometric decay 1.5, 0.9 and
0.5 % of the step). A ring that has not locked by the tenth edge fails the bench.

## The loop's operating point

**What failed.** The jitter bench's kappa, the decay slope of a 0.02 UI step at zero detuning
(the reference following the free-running ring), and the model bench's, the phase-transfer
curve's slope at its lock point, still differed: 0.419 / 0.777 / 0.909 against 0.338 / 0.735 /
0.999 at tt / slow / fast in the CI rehearsal of 946e6a0 (2026-12-21, extracted injector and ring),
where the loop bench's curve run at the loop's own preset codes gave 0.833 / 0.735 / 0.999. The
estimate took the realignment transfer at a lock that the loop never holds: the preset codes
leave the ring off 16 x 200 MHz by their code's offset (+0.04 / -0.05 / +0.05 % in that
rehearsal), and the lock point, with the slope there, moves along the curve with that detuning
and with the ring's creep after its start.

**Fix.** The jitter bench measures the curve itself (benches share no results), at the codes that
its own search finds (the logic's search: in that rehearsal it gave the loop's presets at every
corner, band 7 fine 49, band 7 fine 104, band 4 fine 79), the reference at 200 MHz, with the
model bench's code (model.InjectedRing and lock, realign.map_fit, map_curve, lock_range_pct): the
same steps but a count of edges after each (5, 5, 4, 4, 4) in place of settling edge by edge, and
only the first of the two wider lag steps. It prints the kappa used, the operating point and the
lock range the curve predicts. At tt (`signoff sim signoff/emilc.toml jitter --corner tt --out
build/jit_tt`, 2026-12-21, extracted injector and ring, schematic otherwise; the bench with the
edge-by-edge part below): band 7 fine 49, detuning +0.054 %, locked at edge 8, lock point
+0.010 UI from the zero-drift lock, kappa 0.8326 (the loop bench's whole curve run at the same
codes in the rehearsal: 0.8332), predicted lock range 1.58 % above / 2.67 % below; rms_ps 1.806
(2.150 in the rehearsal with kappa 0.419). The curve session took 557 CPU seconds where the two
step sessions and the delay run took 357 in the rehearsal; the bench 14.4 CPU minutes against
11.4 (its other runs 306 s here, 326 s there). The bench before this change, run the same way on
the same day (a copy of d164dca, extracted): kappa 0.4186, rms_ps 2.1495, 11.3 CPU minutes (its
step sessions and delay run 351 s). Read again by the bench's curve_figures, the rehearsal's loop curve runs give their
own kappas exactly (0.8332 / 0.7346 / 0.9992), and 0.832 / 0.674 / 1.002 without their two wider
lag steps: the map's slope moves by up to 8 % with the steps it is fitted on.

**At fast the first plan failed.** With a fixed count of edges after each step (5, 5, 4, 4, 4)
the fast run (`signoff sim signoff/emilc.toml jitter --corner fast`, 2026-12-21, extracted) was
refused by map_fit: the -0.42 UI step's edge moved -0.478 UI, not -0.42 within 0.05, because the
+0.42 UI step's decay was still pulling 0.05 to 0.07 UI a period after 5 edges (the ring locks at
0.44 UI against the reference grid there, and the pull is flat from 0.07 to 0.23 UI from the
lock). Now each step's decay goes on edge by edge after its count until the phase's last move is
within 0.025 UI (at most 6 edges more): at fast the two 0.42 UI steps took 7 and 8 edges, kappa
0.9999 (the loop bench's full curve run at the same codes in the rehearsal: 0.9992), detuning
+0.051 %, predicted 1.20 % above / 2.70 % below, rms_ps 1.453 (1.467 in the rehearsal), curve
session 634 CPU seconds. The slow run of the same day met the criterion at every count, so it
is the run the present bench makes: kappa 0.6805 (loop bench: 0.7346 with its two wider lag
steps), detuning -0.056 %, predicted 1.67 % above / 2.78 % below, rms_ps 2.268 (2.224),
curve session 622 CPU seconds.

**Why the model bench's kappa still differs at tt.** Its code is the one nearest 3.2 GHz on its
interpolated code table (band 6 fine 80 at tt in the rehearsal), not the logic's search's (band 7
fine 49). At band 6 fine 80 the ring locks on a flat part of the curve (its phase crept from
0.32 to 0.43 UI through the curve run, G under 0.06 UI from 0.36 to 0.52 UI: kappa 0.338); at the
loop's code the part is steep (0.833). At slow and fast the codes agree, and so do the kappas
within what the step plan moves. The estimate's transfer is the one at the loop's codes.

**The curve's predicted lock range against the lock runs (slow).** In the rehearsal the lockrange
bench's lock runs (the bench's own presets, band 7 fine 104) held the ring 2.4 % or more above
16 x 200 MHz (locked to the grid's end; its "below the free-running frequency" side) and 1.2 %
below (not locked at 1.4 %), where the curves at the same codes predicted 1.67 % above and
2.80 % below: the opposite asymmetry. Likely causes, not checked by a run of their own: above,
the curve is measured only out to the +0.42 UI step, while the lock runs at 1.9 to 2.4 % settled
0.44 to 0.50 UI from the bench's centre phase (last phases +0.48, +0.42, +0.41 UI against a centre
of -0.078 UI), at or beyond the curve's outermost point, where the pull may go on growing
(lock_range_pct reads the measured range only); below, lock_range_pct takes the largest pull, not
the largest stable one: on the lagging side the pull rises from 0.165 UI at -0.20 UI to 0.527 UI
at -0.42 UI (the -0.42 UI step was pulled to +0.10 UI in one injection), and a lock where the
curve falls more steeply than 2 UI per UI alternates (the lock runs at 1.4 and 1.7 % counted 15
and 16 cycles in turn; docs/failures/injector-lock-range.md). The lockrange bench now prints each
side apart (range_above_pct, range_below_pct) in the curve's sense; it was not run here.
