# Ring: with no latch current at all the ring oscillated in a fast spurious mode

- What failed: a scratch variant of the ring with no fixed latch tail (at fine code 127 the latch
  pairs carried no current at all; schematic, tt, the tune deck, 2026-12-19) read 17.9 GHz at
  band 7, fine 127: the four-stage ring did not run in its fundamental mode.
- Cause: without the latch pair's positive feedback the stages are plain, lightly loaded CML
  amplifiers at band 7, and the kick started a higher mode that the measurement counted.
- Fix: the latch tail keeps a floor of 7 tail units (35 uA) in every stage at every code; the
  fine DAC adds its current on top.
