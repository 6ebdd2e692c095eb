# spine bench: operating point failed with the ring stand-in and the start conditions

**What failed.** The spine bench's transient stopped at its operating point ("Transient op failed,
timestep too small ... trouble with xqa", the ring output-stage stand-in's pair, with "The
temperature limiting function received NaN") in three versions: (1) with an ideal 1.1 mA tail
current under the stand-in's pair, at tt; (2) with `.ic` on the outputs of both dividers (any
levels that latched the second divider against the first), at tt; (3) in 2 of 10 mismatch
samples at slow (seeds 1 and 8 in the first try, seed 8 in the second), with the stand-in's bases
at full CML levels at t = 0 and the converter's gates held at vdd/2 by `.ic`. Runs:
`signoff sim signoff/emilc.toml spine --corner tt|slow`, 2026-12-19, and copies of the failing
decks with one change each.

**Cause.** Newton iterates of the operating point that pass through extreme pair currents drive
the npn13G2's self-heating node to NaN (the same kit trap as
docs/failures/cmldiv2-tran-timestep-selfheat.md), and forced node voltages that disagree with the
divider's latch state leave no consistent solution.

**Fix.** The stand-in's tail is a kit rppd (about 1.45 kohm), its bases start balanced at the
middle level and take their CML levels in the first edge, and self-heating is off in the
stand-in's two HBTs only (selft=0; the blocks keep the kit default): the failing sample-8 deck
converged with selft=0 alone. The dividers get no `.ic`: they start from their balanced
operating point and a 50 ps push on their outputs at t = 0 tips them into toggling.

**Later.** Two samples at tt (2 and 6) still stopped at the operating point, from the start with
the converter's gates held and from the plain one alike. The cause was a TSPC node with no DC
path while the converter's output is held low. Cause and fix are in
docs/failures/spine-bench-tspc-floating-node.md.
