# Model bench: the free-running ring's reading of the 63 <-> 64 kick misses its slow tail (tt, extracted ring)

- What failed: the comparison of the two readings of the DAC's kick at 63 <-> 64 in the model
  bench's item 6 (`signoff sim signoff/emilc.toml model --corner tt --out build/dev/model_tt` on
  6b784ac, 2026-12-22, extracted ring and injector, schematic otherwise; band 4). On the injected
  ring, the first phase after the step less the ideal step's part, (f_after - f_before) times the
  3.76 ns from the step to the next reference edge, read -0.0245 UI at 63 -> 64 and +0.0188 UI
  (signed, -0.0188 UI of phase) at 64 -> 63; the free-running ring (free_kicks, the reading that
  item 6 used before: straight phase lines over 1.5 .. 2.75 and 2.75 .. 4 ns after the step,
  extrapolated back to it) read -0.0134 and +0.0089 UI, and its check that the step's transient
  had ended (the two windows within 0.003 UI: -0.0131 / -0.0134, -0.0079 / -0.0089) passed. The
  two readings differ by 0.010 to 0.011 UI, the injected ring losing more in both directions.
- Found by hand runs of that run's free-ring deck (blocks/carry/free4/deck.sp, ngspice one
  thread, PDK=ihp-sg13g2, 2026-12-22, extracted ring, the bench's own readings):
  - not the ring's phase at the step: with the step at 6.025 ns and a quarter, half and three
    quarters of a ring period later, the windows' reading was -0.0134, -0.0132, -0.0131, -0.0137
    UI; at 16.025 ns, -0.0141 UI;
  - a slow tail: over 60 ns (a control at 63, 63 -> 64 and 64 -> 63 at 6 ns), the phase the step
    loses beyond a step to the frequency it has 40 to 59 ns on grows for some 30 ns: at 63 -> 64
    -0.0150, -0.0203, -0.0264, -0.0302, -0.0384, -0.0461, -0.0552, -0.0595, -0.0603 UI at 1, 2,
    3.76, 5, 8, 12, 20, 30 and 40 ns after the step; at 64 -> 63 -0.0100, -0.0154, -0.0215,
    -0.0254, -0.0335, -0.0413, -0.0506, -0.0552, -0.0563 UI. At 3.76 ns (the injected ring's
    first edge) the free ring has lost -0.0264 and -0.0215 UI, within 0.003 UI of the injected
    readings (-0.0245, -0.0188).
- Cause: a 7-bit step slows the ring for some 30 ns (a time constant of some 10 ns, two reference
  periods: the settling of the DAC's local rail or its reference after the charge that a 7-bit
  step draws; not told apart here). Within the free reading's windows the ring still loses phase
  at a nearly steady rate, so each window's straight line takes that rate for the new frequency,
  both windows agree, and the extrapolation back to the step leaves out what is lost after 1.5 ns.
  The free-ring reading understates the kick by half, and its "transient ended" check cannot see a
  tail that is slow against its windows.
- Fix (benches/model.py, meas/freekick.py move_at): the free ring is read as the injected ring
  is, by the phase it has moved by the first reference edge's time after its step (3.725 ns at
  200 MHz), less the control's move and the ideal step's part on the carry sessions' frequencies;
  the windows' reading is printed beside it, for the record. The kick table comes from the
  injected ring (its first phase after each step): the loop model adds the kick at the step, and
  what the tail loses after the first edge acts on the locked ring as a drift over the next few
  periods, which the model does not carry. On the injected ring that drift is pulled against by
  the injection (kappa 1.21 at tt), and row code_kick, the injected ring's own excursion, holds
  it: 0.0075 UI at 64 -> 63 in that run. Not measured: the tail at slow and fast, and its cause
  (the rail vdl or the DAC's reference mirror).
