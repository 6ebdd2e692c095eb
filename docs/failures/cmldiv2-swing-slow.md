# cmldiv2: output swing barely above 0.25 V at slow with the bandgap's current

**What failed.** Biased by the real bandgap (45 uA at slow), the first divider's single-ended
plateau swing was 0.251 V at 5.5 GHz, 0.261 V at 4.4 GHz and 0.271 V at 3.2 GHz input
(schematic, `scripts/devsim benches/blocks/cmldiv2_tb.sp slow`), against the 0.25 V minimum of
docs/interfaces.md; the 5.5 GHz case at 0.25 V input read "divides 0" because its swing was
0.249 V.

**Cause.** The tail current follows ib (vbg over an rppd), the loads follow rppd, so I*R should
hold; but at 105 C the npn mirror's VBE difference and the finite switching of the clock pair at
high input frequency take about 15 % off the swing of the tt corner.

**Fix.** Loads 680 ohm (rppd w 1 um, l 2.35 um; were 584 ohm). Swing at slow 0.295 V at 4.4 GHz,
0.309 V at 3.2 GHz, 0.332 V at 1.2 GHz; 0.38 V at tt and 0.41 V at fast (1.2 GHz). The current,
and so the power, is unchanged.
