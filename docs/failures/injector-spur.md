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

## The tap spur by mechanism on the whole loop: the detuning's sawtooth, not the injected cycle

Runs: `signoff sim signoff/emilc.toml loop --corner tt --out build/loop_tt` and the same at slow,
2026-12-21, on the tree that adds the spur split to the loop bench (the whole run is that of the CI
rehearsal of 946e6a0: ref_spur_dbc -39.81 / -36.99 dBc again), extracted ring and injector, the
other blocks schematic, ngspice, the last 20 judged periods; the split is meas/spur_split.py's
(method in its docstring), read from each run's whole/loop.txt. Presets from the bench's search:
band 7 fine 49 (tt, 3.2013 GHz in its 4.7 ns window), band 7 fine 104 (slow, 3.1983 GHz).

- What fails: the project's row tap_spur (at most -40 dBc at every corner) at tt and at slow.
- The edge pattern and its f_ref sideband at each point of the main path, timing alone (dBc, tt /
  slow): ring stage 4 -27.69 / -25.63, first divider -32.59 / -31.25, second divider -38.99 /
  -36.06, converter -38.70 / -35.74, tap t0 -38.71 / -35.76 (the waveform's own FFT at the tap:
  -39.81 / -36.99, the row's figure). Each divider takes 4.8 to 6.4 dB off (the carrier halves
  while the time pattern stays, sampled at every other edge); converter and spine change it by
  0.3 dB.
- The ring's pattern (its falling edges, the ones the dividers follow): between injections every
  cycle is +0.80 ps long at tt (the free ring 0.255 % under 16 f_ref) and 1.02 ps short at slow
  (0.327 % over); the injected interval absorbs the rest (-15.7 ps at tt, +16.5 ps at slow), the
  next one is still +4.7 ps off at tt.
- The split at the tap (dBc, they add as phasors; tt / slow): detuning sawtooth -38.89 / -36.78,
  injected cycles' own shape -77.6 / -59.9, relaxation of the later cycles -75.4 / -70.8, output
  path (divider, divider, converter, spine together) -69.1 / -58.4. Without the detuning the tap's
  pattern would give -71.7 / -54.1 dBc. The largest mechanism at both corners is the detuning; the
  injected cycle's shape is hardly seen at the tap, whose edges follow ring edges 0, 4, 8, 12 (tt)
  and 1, 5, 9, 13 (slow) of the period, outside the injected cycles. The earlier reading of this
  note (the kick's shape sets the spur) does not hold for the whole loop.
- Why the ring is so far off: not the preset search's reading alone. In the whole run the ring
  reads 3.2015 GHz over 1.2 to 4.7 ns (as the search: the same loads), but once injection is on
  its cycles between injections run at -0.20 % (16 ns), -0.29 % (46 ns) and -0.24 % (151 ns) from
  16 f_ref at tt, and +0.15 %, +0.28 %, +0.34 % at slow (the mean of the later cycles of each
  period; the curve run of the same bench at the same codes, ring, injector and pulse generator
  alone, gives the same figures to 0.01 % and goes on to -0.20 % at tt and +0.37 % at slow at
  256 to 271 ns). That is the ring's bias settling after its start (docs/failures/ring-start-bias-kick.md:
  the kick on ib and the DAC reference gd, some 180 ns) read 150 to 186 ns after the start, plus
  whatever the injection itself shifts (not separated here: no long free run at these codes was made).
- Fix, at the source: a ring that settles within tens of ns (the tail cascode proposed in
  ring-start-bias-kick.md, a change of analog/ring.sp and layout/ring.py, not made here) and a
  preset search that reads the ring where the loop will run it. Measured on the bench side with
  the codes held one fine step off the search's, chosen from the detuning that the split
  measured (`EMILC_LOOP_CODES=7,50 signoff sim signoff/emilc.toml loop --corner tt --out
  build/loop_tt_fine50`, and `7,103` at slow into build/loop_slow_fine103, 2026-12-21, same
  views): the ring then runs -0.062 % (tt) and +0.063 % (slow) from 16 f_ref between injections,
  and the tap's spur (the waveform's FFT, the row's measure, read from those runs' whole/loop.txt)
  is -52.79 dBc at tt and -50.25 dBc at slow (pattern -51.33 / -49.93; detuning -51.24 / -51.12,
  injected shape -79.0 / under -200, relaxation -76.8 / -73.3, path -85.2 / -74.1). That is a
  demonstration, not a fix: those codes were picked from the whole loop's own reading, which no
  search of the logic makes. Both held-code runs locked (locked = 1); at tt the model
  comparison was not made (the phase still moved 0.0306 UI a period before the step, 0.02
  allowed), at slow it gave 3.09 %. A fine step is 0.18 % (tt) and 0.25 % (slow) here, so even a
  settled reading leaves up to half a step (0.09 / 0.13 %): about -48 / -45 dBc at the tap by
  the detuning alone (scaled from the split's -38.89 at 0.255 % and -36.78 at 0.327 %).
- A risk the split shows: the injected cycles' shape is large at the ring (-48.0 / -43.3 dBc at
  the ring at the search's codes, -51.7 / -37.5 at the held ones) and reaches the tap only if the
  dividers follow a ring edge inside the injected cycles. Which ring edges they follow is set by
  the dividers' state at the start; in these runs it kept them outside. With the other divider
  phases this part would reach the tap at some 12 dB under its ring figure (the two divisions),
  up to about -49 dBc at slow at the held codes: an estimate made then, since the bench has no
  control of the dividers' start. That state was later run on the cascoded ring at fast, where
  it gives -38.8 dBc at t0, over row tap_spur's -40 dBc
  ([spur-divider-start-state.md](spur-divider-start-state.md)).
