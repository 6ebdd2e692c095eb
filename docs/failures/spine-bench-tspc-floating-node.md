# spine bench: no operating point in some mismatch samples (a TSPC node with no DC path)

**What failed.** In `signoff sim signoff/emilc.toml spine --corner tt` (schematic, 2026-12-19),
mismatch samples 2 and 6 stopped at the transient's operating point in both runs of each frequency:
the one with the converter's gates held at vdd/2 and the second one from the plain operating point.
The log showed "The temperature limiting function received NaN", then dynamic gmin stepping, true
gmin stepping, source stepping and the transient operating point all failed ("Timestep too small
... trouble with xqa", the ring stand-in's HBT, where the solver gave up; every node was nan). At
slow, sample 1 had failed the same way in the last CI rehearsal. Scratch copies of the tt sample 2
deck with one change each also failed: the transient with a `.nodeset` of every node at the nominal
sample's operating point; and, as plain `op` analyses, the deck without the stand-in's `.nodeset`,
and the deck with self-heating off in every HBT (selft=0, a diagnostic copy only; nan without the
temperature message). Each copy took 0.3 to 2 CPU-minutes to give up.

**Cause.** For the operating point, the bench holds the converter's output ck4 low, and ck4 is the
first TSPC divider's clock. With its clock low, the divider's output node z (the third stage's
output, analog/tspc_div2.sp) lies between MP4, off because y is precharged high, and MN4, off
because the clock is low. Nothing drives it, and only the leakage of those two off devices sets its
voltage. q = not z is the next stage's clock, so the chain's operating point rests on leakage
balances, a nearly singular system. Whether Newton's iterates stay finite then depends on the
mismatch draw. Evidence: the tt sample 2 deck converged at once with the three TSPC stages removed.
The other blocks keep their mismatch draws when later elements are removed: their expanded device
lines, such as the bandgap's HBT areas, were the same.

**Fix.** The bench holds each TSPC stage's z at vdd for the operating point only (`.ic`), so that
its q is low and the next stage's clock is low too. Every node of the chain is then driven. A
divide-by-2 has only two states, both on its cycle, so it toggles from the first rising clock edge
whatever z holds at t = 0. With the hold, samples 2 and 6 at tt converged in both kinds of start,
each in under 0.1 CPU-minutes (scratch copies: the operating point and a 20 ps transient). In the
whole runs of tt, slow and fast that followed (`signoff sim ... spine --corner tt|slow|fast`,
schematic, 2026-12-19), every operating point of every sample converged and none needed the second
run from the plain operating point. The direct Newton step still prints the NaN line in every run,
and dynamic gmin stepping completes the operating point. The hold finds z by name in the divider's
netlist, and the bench says so and leaves the hold out if the divider has no node z.
