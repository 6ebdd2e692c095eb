# Tune bench: timed out at slow and fast beside the loop benches

- What failed: `signoff sim signoff/emilc.toml tune loop --corner slow,fast` (2026-12-18) stopped
  both tune runs at signoff's default 30-minute time-out; the two loop runs beside them finished
  and locked.
- Cause: a tune run is 8 bands of 32 codes, about 6 CPU-minutes a band; with two ngspice runs at
  a time (a third of the cores) and four benches sharing eight cores, a tune run needed more than
  30 minutes. At tt alone, beside one loop run, it had taken 29 minutes.
- Fix: each bench now runs half the cores' number of ngspice runs side by side, and the tune
  bench's time-out is 60 minutes, as the loop bench's is 90: the benches' work is unchanged.
