# Injector layout: HBTs far from a substrate tie, a mirror row without dummies, its reference at one end

## What failed
A review of layout/injector.py at d164dca (the layout signed off on 2026-12-20: DRC clean, LVS
matched, inj_charge_extracted met at tt, slow and fast):
- The three npn13G2 (q3c, q1c, q2) had no contacted substrate tie near them: the PCell draws its
  p+ ring without contacts, and the block's only ties were the four ptap1 along its bottom edge.
  Each emitter's nearest tie contact was 29.2 um away (the GDS, measured 2026-12-21), next to a
  tail that switches 2 mA at the 200 MHz reference.
- The current mirror (mref, mt, mtp; 1:40:8 units of 10 x 0.5 um) stood as three separate
  actives in the order mref | mt x40 | mtp x8: the reference a lone finger at the row's left end,
  no dummy at any active's edge. A gradient along the row (some 47 um) or the edge fingers'
  different surroundings moves the 1:40:8 ratios, and with them the tail current, which sets
  the injected charge.

## Cause
The floorplan was settled for the current paths and the wiring on xp/xn; matching and the
substrate were not part of the review that signed it off, and the DRC deck asks for neither.

## Fix (layout/injector.py, analog/injector.sp)
- Contacts and Metal1 on each HBT's own p+ ring (all four sides; the bottom sides of q1c and q2
  leave a gap where their base lines cross on Metal1), tied to vss by a 1 um Metal1 line down the
  left of rt to a new vss rail over the mirror row. Each emitter's nearest tie contact is now
  2.88 um away (2.9 um to the ring's sides). The collectors now leave their strips by Via1 1.2 um
  over the e bar and cross the ring's top side on Metal2.
- The mirror is one active of 53 fingers: dummy, mt x20, mtp x4, dummy, mref, dummy, mtp x4,
  mt x20, dummy (common centroid about mref). The dummies' gates are on vss; three are shorted
  (every terminal on vss), the one right of mref shares mref's drain stripe (g). The schematic
  carries them (xmdum m=3, xmdg), so LVS matches.

## Met on the way
- LVS, the first draw of the new row: "sg13_lv_nmos: 4 in the layout, 3 in the schematic": the
  shorted dummies are dropped by the check, the one on g is not. Fix: xmdg in the schematic.
- xp to e: the first collector risers started on Metal2 right on the collector strip, 0.25 um
  above the e bar, and the extraction put 0.93 fF between xp and e (0.41 fF before; xp 2.10 fF of
  wiring against 1.64). The Via1 row now sits 1.2 um over the bar, on the strip carried up on
  Metal1: xp 1.73 fF, xp to e 0.45 fF (`signoff run` of the analog configuration on the new
  GDS, `--only drc,lvs,pex`, 2026-12-21; extracted).
Neither reached a commit.
