# lockrange bench: presets from the shared ring deck miss the top level's output wire

- What failed: the first lock runs (development decks, slow corner, 2026-12-19) used the presets
  that the loop's search finds with `benchlib.ring_frequencies` (band 7, fine 76, 3.2034 GHz over
  1.5 to 6 ns after the start). In the lockrange circuit, with injection off, the ring at those
  codes ran at 3.166 GHz over 3 to 5 ns, 1.2 % lower, so a reference at 3.2034 GHz / 16 was already
  1 % off the ring.
- Cause: the shared ring deck (`RING_CIRCUIT` in benches/benchlib.py) loads the ring's outputs
  with the first divider alone; the top level (analog/emilc_top.sp) also puts 7 fF of wire
  (Cwopm/Cwonm) on each output, which the lockrange circuit copies. The shared deck with those
  7 fF added gave 3.1658 GHz at the same codes and window, against 3.2034 GHz without (a copy of
  the deck, slow, 6 ns transients, 2026-12-19): the wire alone makes the difference.
- Fix: the lockrange bench searches its presets on its own circuit, with injection off, the way
  the logic does (binary band search at fine 64, then the fine search); it found band 7, fine 81
  (3.2021 GHz in a 2.2 ns transient) at slow. The lock range is measured around the ring's own
  free-running frequency at those codes in any case.
