# Tune bench: too few cycles at the slow corner's lowest codes

- What failed: `signoff sim signoff/emilc.toml tune --corner slow` (2026-12-18) exited with
  "only 5 whole cycles after 1.5e-09 s; 6 needed".
- Cause: at slow, band 0 runs down to 1.37 GHz (730 ps a cycle); a 6 ns transient leaves five
  whole cycles after the 1.5 ns settling time, and the frequency asked for six. The waveforms
  show the ring oscillating from its kick on: only the first cycle differs (by 11 ps), every
  later one repeats to 1 ps.
- Fix: the frequency is taken over at least four whole cycles after 1.5 ns. Read again from the
  same run's waveforms with four cycles, the slow corner gives 1.369 to 3.591 GHz and a least
  overlap of 66.9 %.
