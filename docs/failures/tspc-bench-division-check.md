# tspc_div2: the division check could not rely on `meas`

**What failed.** A first idea was to judge "divides" from `meas ... when` results alone. A `meas`
that finds no crossing keeps an older vector's value, or leaves none. Testing `length()` on a
missing vector only warns, and the script goes on, so a stuck divider could have passed.
While writing the edge counter, `let e = ...` returned 2.71828, because `e` is a constant in
ngspice, and `sum()` turned out not to exist.

**Fix.** The bench counts the rising q edges in the window from the waveform itself:
`(v(q) gt vdd/2)`, shifted by one sample, times a window vector, then `mean(...)*length(...)`.
It compares the count with the expected number and only then uses `meas` for frequency and duty.
A stage with fewer than 3 edges is marked divides = 0 without calling `meas`.
