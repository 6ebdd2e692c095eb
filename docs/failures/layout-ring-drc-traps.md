# Ring layout: the kit's DRC and LVS traps met while drawing layout/ring.py

The ring is drawn on KLayout's module with the kit's PCells (sg13g2_pycell_lib: nmosHV, pmosHV,
rppd, cmim, npn13G2) and judged by signoff's KLayout DRC and Magic/netgen LVS. What failed on the
way, its cause and its fix:

- A PCell's `w` is the total width: `nmosHV w=0.5u ng=2` draws two 0.25 um fingers (dog-bone
  actives). Fix: w = finger width x ng everywhere (mosrow, the drivers, the decoder).
- A PCell of several fingers joins nothing: its source and drain strips are separate Metal1
  strips and its gates separate poly fingers with no contact. Fix: every row joins its strips
  (Metal1 down to a rail or up to a 0.2 um Metal2 track) and its gates (poly bars with a contact
  at the row's end) itself. Magic extracts each finger as a device and netgen merges parallel
  ones (m=4 in the schematic against four fingers: LVS passed).
- A poly contact's Metal1 pad of 0.26 um fails M1.d (area 0.09 um2): pads are 0.31 um. A Metal2
  pad of 0.38 um lands a via at 0.42 um track pitch too close to the next track (M2.b): vias on a
  track use the 0.2 um track as their Metal2 (enclosure 0.005 um across it), and a via at the end
  of a wire needs 0.05 um of wire beyond it (M2.c1).
- npn13G2 cells at a 6.4 um pitch failed Act.b: their substrate-ring Activ lies 0.1 um apart.
  At 6.3 um the rings abut and merge, and DRC passes.
- In the driver strip the gate polys first ran down across the vss rail to contacts below it,
  over the rail's p+ tie: each crossing made a gate over Activ (Cnt.j, Cnt.f, Cnt.d, pSD.i).
  Fix: the fine-bit inputs' contacts sit between the NMOS and the rail, and the decoder's code
  inputs run on Metal2 over its NMOS, above the actives.
- Separate hv PCells close together failed TGO.e (ThickGateOx space 0.86 um); one ThickGateOx
  region covers the whole driver strip. pmosHV's pSD reaches 0.4 um beyond its active in y (0.18
  in x): two inverters of one driver left pSD notches (pSD.b); one pSD region covers the PMOS row.
- ntap1 from the PCell carries nBuLay (NBL.c, NBL.d next to an NWell); the strip's n-taps are
  drawn by the script (Activ, contacts, Metal1) inside the PMOS row's NWell.
- The rppd PCell gives EXTBlock itself (Magic's generator does not); a 380 um pull-up is two
  190 um PCells in series, joined on Metal1 at the top: netgen merges series rppd (l added) and
  LVS matched.
- cap_cmim: its top plate (TopMetal1, first terminal) is reached only through TopMetal1 (1.64 um
  minimum width and space; TopVia1 enclosure 0.42 um), so each band bank's seven top plates are
  joined by one TopMetal1 bar and come down by TopVia1 beside the bank onto Metal5, outside the
  bottom plates (0.21 um from them).

None of these reached a committed layout: the first commit of each part passed the kit's deck.

## Met on 2026-12-21 (ties, mirror images, the new DAC; `signoff run signoff/ring.toml --only
drc,lvs,pex` on each draw, none reached a commit)
- M1.b: the Metal1 of the HBT rings' side contacts stopped 0.07 um short of the 0.5 um vss strap
  under the row (a notch); the sides' Metal1 now runs the ring's full height.
- M2.b: tl's second via at its strap's foot lay 0.035 um under tm's 0.8 um run; tl's two vias
  sit one above the other below its run. Three via stacks a load head at 0.41 um pitch left
  0.03 um between their pads (M1.b to M4.b): each level's pads are one bar.
- TM1.b: a bank's TopMetal1 drop box in the 1.8 um gap between two units lay 0.66 um from the
  next unit's plate; drop boxes lie under a unit.
- LVS, the new DAC: with the tiles 80 um taller the strip's vertical lines, which ran from the
  drivers' bus up, no longer reached the lower half's lines (every f and gd line and the tails'
  ib of tiles 3 and 4 unmatched); they now run over both halves. The reference row under tile 4
  moved below the end of the tile's vss spine: its rail reached vss only through the substrate
  ("reaches the rest of its net only through the well or substrate"); the spine runs down to it.
- DRC, the bias block: an n-tap in a thick-oxide n-well needs 0.62 um of well around it (NW.e1);
  the block's substrate ties first ran under the rppd bodies (Sal.e, pSD.b) and out of the
  thick-oxide region (TGO.b); they start inside the region, east of the resistors.
