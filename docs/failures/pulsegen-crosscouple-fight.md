# pulsegen: cross-coupled pair ate narrow pulses

- What failed: with a 1/2.5 um cross-coupled pair between the pp and pn drivers, narrow pulses
  shrank or vanished at the slow corner.
- Cause: the pair was strong enough to fight the drivers; before a side could flip, its pulse had
  ended.
- Fix: the pair is 0.5/1.25 um, a fifth of the drivers: strong enough to pull the two sides'
  edges together (skew about 1 ps at tt, slow and fast: schematic, `scripts/devsim
  benches/blocks/pulsegen_tb.sp CORNER`, 2026-12-18), too weak to hold a side against its driver.
- Source: taken from the block's design comments in analog/pulsegen.sp; the failing sizes were
  not simulated again for this note.
- Status: this note belongs to the first design (width from an RC delay and a difference of MOS
  delays), which was replaced on 2026-12-19 by the two-channel RC design now in
  analog/pulsegen.sp (docs/failures/pulsegen-width-from-mos-delays.md); the sizes named above
  are no longer in the netlist.
