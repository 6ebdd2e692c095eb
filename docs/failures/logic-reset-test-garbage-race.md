# Logic: the reset test's garbage process wrote after the running phase began

- What failed: after the register address was widened to 5 bits, the Icarus reset test ran for
  ever: `clk` stayed X through the running phase, so no clock edge came and the test never
  reached its end (2026-12-21).
- Cause: the process that drives garbage in phases C and D waits a random time and then writes
  one random input; its last wait ended just after the running phase had set the inputs to
  known values, and it wrote X into `clk`, which the clock generator's `clk = ~clk` keeps X. The
  race was there before; one more random call a garbage event (the fifth address bit) moved
  the event onto `clk`.
- Fix: the process leaves its loop when the running phase has begun during its wait, before it
  writes anything.
