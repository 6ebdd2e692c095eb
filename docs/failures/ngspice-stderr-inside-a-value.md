# Bench runs: a note on ngspice's stderr landed inside a printed value

- What failed: in the CI rehearsal of a1a2420 (2026-12-21) the jitter bench at slow ended with
  "ngspice printed no value for kd1". Its stage-noise deck prints `vd1 kd1` after an operating
  point; run.log held "kd1 = 1.5017016430Note: Starting dynamic gmin stepping", then six note
  lines, then "e-07".
- Cause: benchlib.run_ngspice sent ngspice's stdout and stderr to one file. stdout into a file is
  block-buffered, while the notes of the next analysis's operating point are written to stderr at
  once, so they could land anywhere inside stdout's pending text, here inside a number. Any
  printed figure of any batch run could be cut this way; it showed only where an operating point
  needed gmin stepping right after a print.
- Fix: stderr goes to a file of its own (run.err) and is appended to run.log after the run, so
  that stdout's lines stay whole and the log keeps every message (tests/test_pool.py: a stand-in
  ngspice that prints a value in two writes with a note on stderr between them fails on the shared
  stream and passes now). The jitter bench at slow then read kd1 = 1.5017016430e-07 and went on
  (`signoff sim signoff/emilc.toml jitter --corner slow`, 2026-12-21). The sessions
  (benchlib.NgspiceSession) already ran ngspice under `stdbuf -oL`, whose lines are written whole.
