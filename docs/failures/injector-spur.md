# Injector: the reference spur grew with the stronger kick

- Target: reference spur at most -40 dBc at a tap at every corner (an aim; the stretch row is
  -35 dBc), while the lock range at slow reaches at least 2.0 % on each side.
- How it is estimated here (schematic, development decks, not the loop bench): the harmonics of
  200 MHz over the last reference period of a locked ring (16 reference periods after the
  start) of the second divider's output (ring/4, harmonic 4; spurs at harmonics 3 and 5), after
  a limiter tanh(v / 50 mV) that keeps the zero crossings and drops the amplitude's ripple
  (benches/blocks/injector_pull.sp at det = 0). On the injector of 2026-12-19, with its
  reference at 200 MHz, this gives -31.7 dBc at tt (`scripts/devsim` of injector_pull.sp on a
  copy of the tree with that injector, 2026-12-20), against -31.6 dBc from the loop bench at
  tap t0 (CI rehearsal of a7bdfe3): the estimate tracks the bench's figure.
- A trap met on the way: with this injector the ring runs faster at the same codes (3.2311 GHz
  at tt and 3.2406 GHz at slow at the presets found for the injector of 2026-12-19, whose
  cascode put more junction capacitance on xp/xn), so a 200 MHz reference left it 1.0 to 1.3 %
  off: one ring cycle in every sixteen was stretched by about 65 ps, and the spur read -24 dBc
  for a 1.0 mA tail and for a 2.0 mA tail alike (runs of the deck before it measured the
  free-running frequency). The deck now sets the reference from the ring's free-running
  frequency, as the loop's code search does.
- What failed: at zero detuning the stronger kick still gives a larger spur. A draft with vtop
  0.3 V under vddh (a deeper kick, 219 to 234 fC a pulse): -26.9 dBc at tt and -24.7 dBc at slow;
  this design (vtop a few tens of mV under vddh, 200 to 210 fC): -26.8 dBc at tt and -24.8 dBc
  at slow; the same with a 1.5 mA tail: -24.8 dBc at slow (`scripts/devsim
  benches/blocks/injector_pull.sp CORNER`, the 1.5 mA tail on a scratch copy of the tree,
  2026-12-20). The shallower kick changed the spur by 0.1 dB, the smaller tail by nothing.
- Cause, as far as these runs show it: the spur is set by how the kick distorts the injected ring
  cycle, and neither the kick's depth nor a quarter less tail current moved it, so it is the
  kick's shape (the predriven, single-sided pull of about 0.4 of a ring period), not its size.
  One more thing these runs cannot separate: 16 periods after the start the phase still moves
  by about 0.002 UI a period as the bias settles (the figure of the injector of 2026-12-19, read the same
  way, matched the loop bench's). Within these ports the kick is
  single-sided: half of it is a common-mode step on stage 1, which moves stage 2's input level
  and delay; the draft's deeper kick also pulled xp under stage 1's tail node (stage 1's HBT on
  xp saturated, VCE down to -0.09 V at tt), but taking that away did not move the spur.
- Not fixed; the trade taken is the lock range (the locked row) over the spur (a stretch row).
  What is left to try: a tail between 1.0 and 2.0 mA once the lock range is known with margin
  (for the +2 % side, not for the spur); a narrower pulse (the same charge in a shorter part of the
  ring cycle); edge replacement in stage 1 (steering stage 1's own tail keeps stage 1's current
  and common mode constant; a change of analog/ring.sp); or a compensating pull-up of xn during
  the pulse (an hv PMOS from vddh driven by a full-swing level shifter), which would cancel part
  of the common-mode step.
