# cmldiv2: "Timestep too small" at the slow corner, 0.9 GHz case

What failed: at slow, the 0.9 GHz case (maximum step 11.1 ps, one hundredth of the period)
stopped at 0.346 ns with "Timestep too small ... trouble with xqb1" (an npn13G2 of the bench's
ring stand-in; with a tighter reltol it named the divider's follower instead). A maximum step
of 8 ps failed the same way, 5 ps did not. Replacing the stand-in's ideal tail current by an
npn mirror, method=gear, itl4, abstol/vntol or gmin options did not help.

Cause: the kit HBT's self-heating network: with selft=0 on every npn13G2 (a diagnostic copy
only, not kept) the same deck ran clean at 11.1 ps. A large step lets a Newton iterate reach a
point where the thermal node goes NaN, and the step then collapses.

Fix: the bench caps the maximum step at 4 ps (and one hundredth of the input period below
that). The block keeps the kit default selft=1. Risk: other decks with these HBTs and coarse
steps can meet the same stop.
