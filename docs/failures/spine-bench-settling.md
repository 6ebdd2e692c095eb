# spine bench: tap duty read before the converter's coupling capacitors had settled

**What failed.** (1) With the dividers started latched by `.ic`, the tap duty rose from 39.6 %
(2.5..7.5 ns) to 49.87 % (52.5..57.5 ns) at tt, 800 MHz taps: a 60 ns run was needed. (2) With
the dividers started balanced and the converter's gates at vdd/2, the nominal runs started within
0.05 (tt) to 0.2 (slow) points of the settled duty, but mismatch samples started up to 1 point off
(slow, seed 4: 48.3 % at t0 against 49.19 % settled), and a window from 15 to 25 ns still drifted
by 0.07 points. (3) Switching the drive from 3.2 to 2.4 GHz inside one transient left the
600 MHz taps 0.11 points above their settled duty in the window that followed. (4) Starting the
gates where a short probe run extrapolated them to settle left 0.25 points: the duty moves about
0.15 points per mV of gate bias at slow, and the gates also have a fast start-up mode.
(5) Later, at slow, sample 4's taps at 3.2 GHz failed the bench's own test ("steps 0.00892,
0.01039: not a geometric approach"). Their duty started within about 0.04 points of its settled
value, and a faster start-up mode of the first few ns, inside the first window, outweighed the
gates' slow one. (6) Each window's duty was the mean over the whole periods between the rising
edges inside it: three periods in a window of four tap periods, an odd count. The first TSPC
stage's toggling load makes alternate periods differ by about 0.06 points at the taps (slow), so
each window kept up to 0.01 points of that alternation. The windows' first periods also lie
nearest the start. With steps of a few thousandths of a point, the extrapolation was then
ill-conditioned: at tt, sample 2, steps of 0.0058 and 0.0057 points gave a ratio of 0.98 and a
settled duty of 50.604 % at t5, where a 40 ns run of that sample settles to 50.257 %.
Runs: `signoff sim signoff/emilc.toml spine`, and scratch copies of the bench with 30 ns and 40 ns
transients, 2026-12-19.

**Cause.** The converter (analog/cml2cmos.sp) is AC-coupled into self-biased inverters; the
coupling capacitors' charge settles through the 50 kohm feedback resistors as one exponential of
6.5 to 8.4 ns (slow and tt; 800 and 600 MHz), from a start that depends on the mismatch sample.

**Fix.** One transient a frequency; the dividers start balanced (their operating point is near
their running mean) and the gates at vdd/2. Each tap's duty is measured over three successive
windows of four tap periods from 2.5 ns, and the settled duty is their geometric limit
(noise.geometric_limit); the run fails when the three do not approach it with one ratio or the
limit lies more than 0.5 points beyond the last window. Checked against 30 ns runs: slow seed 4,
t0 at 3.2 GHz, 49.187 % extrapolated against about 49.18 % settled; slow nominal 49.978 % against
49.978 %.

**Second fix, for (5) and (6).** Each window's duty is now taken over the two whole periods that
end at its last rising edge. That is an even count, so the alternation cancels, and they are the
window's latest periods, furthest from the start. The windows and the test are unchanged. As a
safety net, the transient now pauses at the third window's end (ngspice in pipe mode). If the
converter's output or a tap still fails the test there, the run resumes for one more window at a
time, up to three, and the last three windows are judged by the same test. A run that is still
unsettled fails. The resumed run was tried on slow, sample 4, with the former window duties (a
scratch run of the bench script): windows 2 to 4 passed the test and gave 49.432 % at t4. Checked
against 40 ns runs of the same decks at 3.2 GHz (schematic, scratch runs through the bench's own
deck builder): the bench's extrapolation from its 2.5 to 17.5 ns windows against the same
extrapolation from windows at 22.5 to 37.5 ns gave 50.108 against 50.103 % at slow, nominal (t0);
49.436 against 49.418 % (t4, the lowest tap) at slow, sample 4, which now passes in the first three
windows; and 50.261 against 50.257 % (t5) at tt, sample 2. A shorter set of windows was checked on
the same runs and dropped: windows of two or three tap periods from 2.5 to 5 ns failed the test or
missed by up to 0.16 points. No run needed an extra window with the second fix in the whole runs of
tt, slow and fast (`signoff sim ... spine --corner tt|slow|fast`, schematic, 2026-12-19; 33 runs).
