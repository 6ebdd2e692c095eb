# jitter: the ring's stage could not be held at DC along its cycle

**What failed.** The stage noise of the jitter estimate was to come from `.noise` of the ring
with stage 1's inputs (the ring's ports op/on) held by bench voltage sources at several points of
the cycle. With the ring of 2026-12-19 (seven-unit band bank, 0.84 mA stages), every operating
point with the inputs held (0, 20, 50, 100, 200, 275 and 450 mV apart) failed ("Transient op
failed, timestep too small", NaN in the kit HBTs' self-heating nodes, the bandgap's first), also
with a `.nodeset` of the ports, with a `.nodeset` of every node from a transient snapshot at the
same input, with `rshunt=1e10`, `gmin=1e-10`, more gmin and source steps, `itl1=2000`, `optran`
with supply ramping, 1 ohm between the sources and the ports, and without the first divider on
op/on. ngspice starts every `op` from scratch, so stepping the input from a converged point did
not help. An earlier version of the ring converged at a 0 V input only, latched to one side. The
free ring's own `.noise` (no hold) is no substitute: its closed loop takes the port impedance to
almost zero below the GHz range and folds the other stages' noise into stage 1's. Runs: scratch
decks built from the jitter bench's noise deck at tt, 2026-12-19.

**Cause.** Held at its inputs, the ring is a chain of latching stages whose DC solution Newton
does not reach from ngspice's initial guess before an HBT's thermal node diverges.

**Fix / outcome.** The ring keeps its DC loop, so its operating point is the free ring's balanced
one (which converges in every ring transient), and 1 F bench capacitors from op/on to ground hold
stage 1's inputs at the noise frequencies (from 1 kHz; 1 mF still let the loop through below
100 kHz). A DC current pushed into xp and out of xn moves the operating point along the cycle:
the DC loop keeps stage 1's output at its crossing and steers its input, up to 45 mV for 160 uA
at tt (400 uA did not converge). The white level matched the held-source result of the earlier
ring (12.9 against 12.7 pA/rtHz at 3.2 GHz), and so did the flicker below 100 kHz. Further
along the cycle the largest reached point's noise stands in; the estimate says so.
