# pulsegen: the NOR's stack node kicked a weakly driven input

- What failed: with pp = NOR of channel 1's inverter step and channel 2's transmission-gate step,
  the gate step driving the PMOS next to the output and the pair's outputs driving the output
  gates directly, pp peaked at 0.69 V at the slow corner (a runt) and had no pulse at ss MOS with
  bcs passives; at tt the two channels' steps came 8 ps apart from their RC crossings' spacing
  (schematic, scratch deck built from benches/blocks/pulsegen_tb.sp, `scripts/devsim DECK
  CORNER`, 2026-12-19).
- Cause: when channel 1's step turned the upper PMOS on, the node inside the stack jumped from
  0.3 V to 1.05 V and, through the 12 um lower PMOS's gate-source capacitance, lifted the
  transmission gate's output (weakly driven) by 0.4 V before channel 2 had fired; the NOR then
  pulled pp down early. The same kick loaded the two channels differently.
- Fix: the input from the transmission-gate side is on the PMOS next to vdd (its source does not
  move), and each channel's pair is followed by two equal inverters (fy, fz), so all four inputs of
  the output gates are inverter-driven and carry the same load.
