# spine: first P/N ratio sweep gave misleading numbers

**What failed.** The first scratch sweep showed the PMOS 13-15 % off at slow and fast, and at tt
the rise delay *grew* as Wp grew.

**Cause.** Two faults in the deck. (1) Delays were measured at a fixed 0.6 V, not at vdd/2:
vdd is 1.14 V at slow and 1.26 V at fast, so the corner numbers were skewed. (2) The fan-out-of-4
loads were single-finger devices up to 224 um wide, well beyond the model's 10 um validity range
for W.

**Fix.** Measure at vdd/2 taken from the supply node, and keep fingers at or below 2.5 um (ng set).
The corrected chains are now in benches/blocks/spine_tb.sp. At Wp/Wn 1.75 they show tpHL/tpLH
within 3 % at every corner.
