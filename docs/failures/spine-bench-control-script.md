# spine: bench control-script slips

**What failed.** (1) The figure names came out as `duty_t0""_800`. (2) `insertion_ps` printed
1 ps.

**Cause.** (1) ngspice's echo does not join adjacent quoted strings. (2) The running minimum
started at 1 ps instead of a large value.

**Fix.** Write the names as `duty_t{$k}_$&tag`, and start the minimum at 1e6 ps.
