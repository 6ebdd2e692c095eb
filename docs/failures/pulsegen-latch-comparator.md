# pulsegen: a latch comparator as the RC receiver never switched

- What failed: a receiver made of an NMOS pair (RC node against an rppd-divider reference, 1 um /
  0.5 um NMOS tail with its gate at vdd) with cross-coupled 1 um PMOS loads stayed in one state:
  channel 2's comparator never returned after the first pulse and channel 1's never fired
  (schematic, scratch deck, `scripts/devsim DECK tt`, 2026-12-19).
- Cause: the cross-coupled PMOS loads, fully on, could source several times the tail current, so
  the input pair could never pull the high side down: the latch's hysteresis was larger than the
  whole input swing. Loads weak enough to switch (diode or resistor loads) would have given
  100 ps output time constants at the tens of microamperes a low-power receiver can use.
- Fix: not pursued. The receivers are plain CMOS inverters, identical in both channels, so their
  threshold and lag cancel in the width; both polarities come from an inverter / transmission gate
  pair (analog/pulsegen.sp).
