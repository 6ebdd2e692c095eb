# lockrange bench: no operating point with KLU

- What failed: with `.options klu` in the lockrange circuit (to cut its transients' time, as the
  loop bench does), the first transient of the preset search at slow stopped at once: "Transient
  op failed, timestep too small ... trouble with xbgr.xq1_0" (a bandgap HBT), 2026-12-19, with the
  ring and pulse generator then in the working tree. The same deck without KLU found its
  operating point and ran.
- Cause: not isolated; the default solver converges on this circuit's operating point and KLU
  does not (the loop bench helps its own with an .ic on the converters' outputs). In an earlier
  pair of 20 ns lock runs, KLU took 45 s against 55 s without.
- Fix: the lockrange bench keeps ngspice's default solver; its run time is cut instead by ending
  each lock run as soon as the lock is decided (lockmatch.lock_step).
