# spine: P/N ratio chosen for equal delays left a duty drift

**What failed.** With Wp/Wn = 1.75, the ratio at which an sg13_lv inverter's rise and fall delays
match at tt, the spine still added +0.50 points of duty cycle from `in` to every tap at 800 MHz
(tt, benches/blocks/spine_tb.sp), growing stage by stage along the ten inversions.

**Cause.** The first inverter of each repeater pair sees the slow edge at the end of its wire, the
second a sharp one. At 1.75 the switching threshold sits below vdd/2. A threshold offset moves
the edges by offset/slope, so the moves are unequal in the two inverters and do not cancel inside
the pair. Matching the delays does not remove this.

**Fix.** The ratio was picked by the path's duty drift, sweeping scaled copies of the spine at
tt/slow/fast: 2.0 gave +0.38/+0.36/+0.16, 2.4 gave +0.08/+0.04/-0.12, 2.5 gave -0.01/-0.07/-0.20.
Wp = 2.4 Wn is now used in every repeater.
