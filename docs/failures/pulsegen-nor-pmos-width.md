# pulsegen: a wider NOR pull-up stretched the pulse past the window at slow

- What failed: to speed up pp's rising edge at ss MOS (20-80 % rise 80 ps at slow and ss_bcs, pp
  reaching only 1.01 V and 0.95 V of 1.14 V within the pulse), the output NOR's two stacked PMOS
  were widened from 14 to 20 um each (in the same run the resistor went from 7.1 to 7.0 um and the
  NAND's y-side PMOS from 12.5 to 11 um, both of which shorten pp's pulse). pp's rise became 59 ps, but the injection timing did not
  move (153.1 against 154.0 ps at slow) and pp's width grew from 149.7 to 173.6 ps at slow (limit
  156 ps) and 125.7 to 149.6 ps at ss_bcs, with pp's fall now 19 ps after pn's rise (schematic,
  `scripts/devsim benches/blocks/pulsegen_tb.sp CORNER`, 2026-12-20).
- Cause: x, the width pair's transmission-gate output, drives the upper PMOS of the stack as well
  as the NOR's pull-down; 6 um more gate on it slowed x's rise and so the end of the pulse, while
  the timing edge gained nothing at vdd/2 (the faster tail of the rise lies above half swing).
- Fix: the stack stays at 14 um each. pp's swing at ss MOS is therefore short of vdd by about
  10 % (pp_hi in the block's Measured table); the injector's pair is steered by pp - pn, and pn
  falls to about 0 V within the same time.
