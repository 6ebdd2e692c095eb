# lockrange bench: the ring's free-running frequency drifts after its start

- What failed: a free-running run of the lockrange circuit at slow (development deck, injection
  off, band 7 fine 76, 2026-12-19) gave 3.1646 GHz 0.7 ns after the start, 3.1707 GHz at 20 ns,
  3.1738 GHz at 50 ns and 3.1753 GHz at 85 ns: 0.35 % in all, still moving by 0.005 % every 5 ns at
  the end. A reference set from a short transient's frequency is then already 0.2 to 0.3 % off the
  ring where a lock run judges it, and the test detunings would be wrong by as much.
- Cause: the ring's bias settles slowly once it oscillates: its ib pin (the mirror gate of every
  tail, a large gate area fed by 50 uA) moved from 0.7554 V at 1 ns to 0.7494 V at 40 ns, and the
  HBTs' self-heating (time constant about 5 ns in the kit's model) adds to it.
- Fix: the bench measures f_free in a free-running run of 12 reference periods, over its last 4
  (40 to 60 ns after the start), in the middle of the span that its lock runs judge, and sets
  every test frequency from it. The match bench compares its two rings at the same moment
  after the start; in a 40 ns development run (tt, seed 2) their difference moved from -0.042 %
  (0.7 to 2.2 ns) to -0.078 % (30 to 40 ns), which its docstring states as a limit of the method.
