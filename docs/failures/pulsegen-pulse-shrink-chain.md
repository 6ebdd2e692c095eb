# pulsegen: a pulse formed early shrank through the output chain

- What failed: in a development version of the two-channel generator, the pulse was formed by one
  NAND of the two channel steps and then split into pp and pn by an inverter / transmission gate
  pair and two more inverters each, with weak cross-coupled pairs between the two sides. At tt the
  NAND's 124 ps pulse came out as 62 ps on pp and 85 ps on pn; at slow and at ss MOS with bcs
  passives pp and pn had no pulse (schematic, scratch deck built from
  benches/blocks/pulsegen_tb.sp with node dumps, `scripts/devsim DECK CORNER`, 2026-12-19).
- Cause: in this process an inverter with a fan-out of two has 60..100 ps edges at tt, close to the
  pulse width, so a node did not reach its rail before the pulse's second edge came and each stage
  returned early: about 14 ps lost per stage at tt, more at slow. The cross-coupled pairs held each
  pulse node against its driver and made it worse (pp stayed low with 0.3/0.6 um pairs against
  1/2 um drivers).
- Fix: every signal before the outputs is a step that stays until ref falls; the pulse is formed
  only by the two output gates (pp = NOR, pn = NAND of the channel steps), so no chain carries a
  pulse. Cross-coupling is used only between the two steps of a channel's pair, where holding a
  step cannot eat anything.
