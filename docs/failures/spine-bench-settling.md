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
Runs: `signoff sim signoff/emilc.toml spine`, and scratch copies of the bench with 30 ns windows,
2026-12-19.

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
