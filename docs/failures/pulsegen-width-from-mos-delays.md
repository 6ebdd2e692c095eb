# pulsegen: the first design's width was a difference of MOS delays

- What failed: the first pulse generator (pulse = NAND of a direct path and an RC-delayed path,
  width = RC delay + delayed-path MOS delay - direct-path MOS delay) gave no pulse with ss MOS and
  bcs resistors/capacitors (105 C, 1.14 V: the NAND's inputs overlapped by 81 ps, pp peaked at
  2 mV), a runt with ss MOS and typical passives, and 0 to 183 ps over the four cross
  combinations; at the slow corner it was 59 % of a 3.2 GHz ring period (schematic; runs of the
  first design made before the present one, not repeated for this note).
- Cause: the MOS term was set negative on purpose to cancel the RC's growth at the slow corner,
  which works only while MOS and passives move together. The kit's MOS and passive corners are
  independent, and the signed corners never pair a slow MOS with a fast RC.
- Fix: a width generator with no MOS term to first order: two identical RC channels driven by one
  edge, whose nodes are scaled copies (c1 = 2/3 c2 at every instant), so the second crosses any
  threshold tau ln(3/2) after the first; identical receivers turn the two crossings into two steps
  and the pulse is formed only at the output gates (analog/pulsegen.sp, "Principle"). The
  development deck benches/blocks/pulsegen_tb.sp now runs all seven combinations (three signed
  corners, four crosses: benches/dev/corner_{ss,ff}_{wcs,bcs}.spice).
