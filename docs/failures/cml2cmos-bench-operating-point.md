# cml2cmos: the bench's operating point failed with start values on the divider and bias nodes

**What failed.** The converter bench with the real bandgap, divider, spine and TSPC stage (and
earlier scratch decks with ideal bias sources and the first level-shift variants) stopped at the
operating point: "The temperature limiting function received NaN", then gmin and source
stepping failed and "Transient op failed, timestep too small" (tt and slow).

**Cause.** An npn13G2 self-heating node goes NaN during Newton iterations (as in
cmldiv2-dc-selfheat-nan.md). Here the start values were the trigger: `.ic` on the divider's
outputs together with `.nodeset` on the bias pins (0.9 V) or on the followers' emitters. Without
them the same deck converged at once.

**Fix.** The bench keeps only `.ic v(out)=0` (the converter's output low, so that the spine's
and the TSPC stage's inverters do not sit at their trip points). The divider leaves its balanced
point by itself, driven by its clock. Scratch decks without the bandgap start instead from 0 V
with the supplies ramped (`uic`).

**Still open.** In the scratch mismatch runs of the converter bench at slow (kit mismatch
sections, `.option seed=N`), seeds 4 and 9 of 10 stopped the same way, at the bandgap's Q1
(`xbgr.xq1_0`). Seed 4 fails with the former converter too; seed 9 passes with it. Those two
samples give no duty figure; the failure is the kit HBT's, the cure (start values, selft=0 in a
stand-in) belongs to the bench that meets it.
