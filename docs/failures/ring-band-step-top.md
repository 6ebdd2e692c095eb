# Ring: with a smaller fine range the binary band bank left the top bands without overlap

- What failed: a scratch run of a ring with a 28 % fine range (kept under 0.3 % a step with 127
  steps) on the old binary band bank (1, 2 and 4 units of 26 fF, no fixed capacitor; schematic,
  tt, bench tune's deck at fine 0 and 127, 2026-12-19) gave band steps of 8 % at the bottom and
  27 % between bands 6 and 7: the overlap of bands 6 and 7 was 14 % of the fine range, and 41 %
  for bands 5 and 6.
- Cause: a binary bank adds the same unit capacitance at every band step, so the step in
  frequency, a share of the node's total capacitance, is largest where that total is smallest,
  at the top. The old bank met the overlap only with a fine range of 35 to 50 % (one LSB up to
  0.39 % of the frequency with 127 steps) and a fixed 26 fF capacitor that cost the top speed.
- Fix: a thermometer bank of seven units, each switched in while the band code is at most its
  index (a three-input decoder of hv NMOS gates with rppd pull-ups), sized from 9.5 fF (the first
  unit in below band 7) up to 26.5 fF, so that every band step is about 10 to 11 % of the
  frequency; no fixed capacitor.
