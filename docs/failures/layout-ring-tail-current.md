# Ring layout: tail wires and vias narrower than their current

## What failed
A review of layout/ring.py at 7cc673d against the project's own rule of 1 mA per um of thin
metal (the rule the vddh and vss rails were sized by): each main tail tm carries 0.60 to 0.80 mA
(fine 0 to 127, schematic op at tt) from the HBT pair's emitters to its 112 tail fingers, on a
Metal2 bar, riser and run 0.4 um wide and a Metal4 strap 0.3 um wide, with one via a level at
the strap's foot; each collector (a main HBT's average 0.40 mA, half its tail) went up one via a
level; each load head (0.42 mA) two. The HBTs' own p+ rings had no contacts: the nearest
substrate tie was 7.5 to 7.9 um away (the vss spine and the bank's tie).

## Cause
The wires were drawn at signal widths while the floorplan was settled; the rule was applied to
the rails only. The npn13G2 PCell draws its substrate ring without contacts (known-here.md).

## Fix (layout/ring.py, 384dfe8 and 5dc2bf8)
- tm 0.8 um of Metal2 and Metal4 all the way, six vias a level at the strap's foot (a via counted
  as its 0.19 um side: 1.14 mA); tl (0.04 to 0.24 mA) 0.3 to 0.4 um, two vias a level.
- Each collector: three Via1 along its strip and 2 x 2 vias a level above (0.76 mA); each load
  head three stacks (0.57 mA); bases (under 10 uA) one via a level.
- Contacts and Metal1 on the PCells' rings (2.7 um from each emitter's centre line), tied to the
  vss spine on Metal1.
DRC clean and LVS matched after each (`signoff run signoff/ring.toml --only drc,lvs,pex`,
2026-12-21). The vias and wider wires added about 0.7 fF to each stage output (xp 14.39 ->
15.05 fF, extracted) and ringx at tt fell from 3.9742 to 3.9237 GHz (`signoff sim
signoff/ring.toml ringx --corner tt`, layout of df4f7b1; the 3.9742 GHz from the layout of
aeb01b4 with the same bench).
