# cmldiv2: bench measurement pitfalls in ngspice control code

What failed, and why:
- A `meas` that finds no crossing prints "Error: measure ...", which the devsim runner treats as
  a failed run, so a divider that stops would abort the bench instead of printing divides = 0.
- Vectors made by `let` or `meas` in one tran plot vanish after `linearize` (new current plot),
  and the loop's vectors made in the first `op` plot were lost at the next tran.
- `nr eq 8` on a count computed as mean x length was false (rounding).
- `sgn()` does not exist in this ngspice; `c`, `e`, `k` are constants of the const plot.

Fix: crossings, frequency, duty and levels come from vector arithmetic on linearized waveforms
(crossing counts, linearly interpolated crossing times, plateau means), with no `meas` that can
fail; loop vectors are made in the const plot (`setplot const`); counts are compared with a
tolerance; the loop index is `icase`. The measurement code was checked on ideal pulses of
known frequency and duty (40 % and 62.5 %, printed back exactly) in a scratch copy of the bench.
