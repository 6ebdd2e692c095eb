# pulsegen: RC channels charging upwards crossed the threshold too slowly

- What failed: a version whose RC nodes charged from their rest levels (0.4 V and 0 V) towards
  vdd let the receivers fire about 134 ps after the node crossed vdd/2 at tt, and their outputs
  took about 200 ps to swing, too slow for the gates after them (schematic, scratch deck,
  `scripts/devsim DECK tt`, 2026-12-19).
- Cause: the inverter's threshold sits at about 0.6 V, on the flat upper part of a rising
  exponential, where the slope is (vdd - V) / tau; and the rest level of the first channel had to
  stay below that threshold.
- Fix: the RC nodes discharge towards vss (rest levels 2/3 vdd and vdd), so the receivers cross on
  the steeper part of a falling exponential (slope V / tau, about 2 mV/ps at the threshold).
