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
