# match bench: too few ring cycles in a short transient

- What failed: the first `signoff sim signoff/emilc.toml match --corner tt --samples 2` (2026-12-19)
  measured sample 1, but sample 2 exited with "only 3 whole cycles after 7e-10 s; 4 needed" in
  its fine search (ring near 3.19 GHz).
- Cause: each transient is 2.2 ns long and the frequency is taken from 0.7 ns on, a window of
  1.5 ns: at 3.2 GHz it holds 4.8 ring periods, so depending on the ring's phase it has four or
  five whole cycles between rising crossings. Four were required.
- Fix: the bench requires at least two whole cycles (which holds down to 2 GHz) and uses every
  crossing in the window, four or five cycles at 3.2 GHz. The same command then gave both samples
  (residual 0.1438 and 0.1715 %, schematic).
