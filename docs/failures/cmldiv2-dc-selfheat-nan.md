# cmldiv2: DC operating point, HBT self-heating node went NaN

What failed: the bench's operating point (and each transient's initial point) printed "The
temperature limiting function received NaN" and needed dynamic, then true gmin stepping; in some
variants gmin stepping failed outright. A single divider driven by ideal sources did the same
until its ib node was given a start value.

Cause: plain Newton from 0 V on every node. With 50 uA forced into ib (a diode at 0 V) and the
divider input fed through the stand-in's 584 ohm loads, the first iterates put huge junction
voltages on npn13G2 devices; the kit's VBIC self-heating (selft=1) node then computes NaN.

Fix (bench only): `.nodeset` start values for ib1/ib2 (0.9 V), the stand-in's mirror and tail
nodes and its outputs. The plain `op` now converges without gmin stepping at tt; the
transient's initial point, which also carries the `.ic` of the slave outputs, still prints the
NaN line once at tt and slow and recovers through gmin stepping (results are unaffected).
Risk for the top-level decks: give bias nodes start values there too.
