# cmldiv2: the divider's DC point is the balanced (metastable) state

What failed: the operating point of a divider with a static clock came out with mp = mn and
op = on (a latch balanced at its metastable point); the circuit is exactly symmetric, so the
transient could stay there with no mismatch or noise to tip it.

Cause: Newton finds the symmetric solution of a cross-coupled pair as readily as a latched one.

Fix (bench): `.ic` on the slave outputs of both dividers (op high, on low), which holds them
during the transient's initial point; the divider then starts toggling on the first clock edge.
A `.nodeset` alone was not enough: the solver still settled at the balanced point.
