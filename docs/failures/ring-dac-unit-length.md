# Ring: a DAC unit longer than the reference spread the fine range over the corners

- What failed: with the fine DAC's unit sinks at w=1.9u l=2u (chosen for matching) and the
  reference and tails at l=1u, the sampled tune bench (`signoff sim signoff/emilc.toml tune
  --corner slow`, `--corner fast`, 2026-12-19, schematic) gave a band-0 fine range of 40 % at
  slow and 21 % at fast: at slow the steps near fine 0 came to 0.27 to 0.29 % of the frequency
  (0.3 % is the limit), and at fast the least band overlap fell to 53.2 % (bands 0 and 1).
- Cause: the DAC current is a mirror of the reference through devices of another length, so its
  ratio to the tail currents moved with the MOS corner (and temperature), on top of the ring's
  own spread of the fine range (slow, hot: wider; fast, cold: narrower).
- Fix: the unit sinks have the reference's length (w=0.85u l=1u, the same current per unit
  width to within the narrow-width effect): 36 % at slow and 26 % at fast, with the least
  overlap 63.1 % (fast) and the largest sampled step 0.245 % (slow). Matching of the smaller unit
  is not simulated.
