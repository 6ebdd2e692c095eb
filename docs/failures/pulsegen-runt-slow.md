# pulsegen: runt pulses at the slow corner

- What failed: at the slow corner the pulse NAND's output did not reach the rail; pp became a
  runt that was too small to switch the injector pair fully.
- Cause: the delayed edge reached the pulse NAND straight from the small RC receiver, slow and
  rounded, so the two NAND inputs overlapped for only part of their swing.
- Fix: a 1.5/3.75 um inverter after the receiver sharpens dlyb, and the direct path ends in the
  same inverter, so both NAND inputs have sharp, matched edges (analog/pulsegen.sp, "Sizes").
- Source: taken from the block's design comments in analog/pulsegen.sp; the failing sizes were
  not simulated again for this note.
- Status: this note belongs to the first design (width from an RC delay and a difference of MOS
  delays), which was replaced on 2026-12-19 by the two-channel RC design now in
  analog/pulsegen.sp (docs/failures/pulsegen-width-from-mos-delays.md); the sizes named above
  are no longer in the netlist.
