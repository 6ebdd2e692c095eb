# lockrange bench: the weak side of the lock never settles in a short run

- What failed: the first lockrange bench bisected each side with runs that started locked at the
  free-running frequency, stepped the reference to the test frequency and judged the last 4 of a
  few periods at it (`signoff sim signoff/emilc.toml lockrange --corner slow`, 2026-12-19, the
  ring and pulse generator then in the working tree). Above the free-running frequency the ring
  settled within 3 periods; below it the runs at -0.4 % and -0.8 % ended with 16 cycles in every
  period but a phase still moving by 0.016 and 0.011 UI a period after 10 periods at the test
  frequency, so both were judged not locked, and -0.8 % came nearer to settling than -0.4 %: the
  bisection's figure on that side (0.2 %) told more about the runs' length than about the lock.
- Cause: the ring's phase response to one injection is steep on one side of its centre phase and
  flat on the other. Below the free-running frequency the lock's phase lies far from the centre
  (about 0.3 UI away at -0.8 %), across the flat part, where the phase creeps by 0.015 UI a
  period: more than 10 periods of crossing before it can settle. A fixed run length long enough
  for that (30 periods and more) does not fit the bench's CPU budget.
- Fix: the bench first measures the phase response itself (every period of two runs at +-1.6 %
  gives one sample g(phi) = phi_k+1 - phi_k + d), predicts both ends of the range from its
  largest and smallest value and the lock's phase at each test frequency, and starts each lock run
  at that phase with one period of the right length; each run pauses after every reference
  period and ends as soon as it is decided. The lock criterion is unchanged.
