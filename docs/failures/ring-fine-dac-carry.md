# Ring: the tuning curve fell at the fine code's 15-to-16 carry

- What failed: in the first tune run at tt (schematic), every band's frequency dropped by about
  1.5 % from fine code 15 to 16 instead of rising; a binary fine search cannot work on such a curve.
- Cause: every bit's steering pair was one lv NMOS of w=2u, whatever its current. The 16-unit bit
  (160 uA) ran at a large overdrive, its common source rose, and its latch-side device (gate at
  vref = 0.8 V) no longer switched off, so code 16 steered less current into the main pair than
  its weight.
- Fix: the steering pair of bit j is w=1u with m=2^j, the same current density in every bit.
