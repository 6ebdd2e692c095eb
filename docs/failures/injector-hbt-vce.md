# Injector: HBTs above the kept collector-emitter voltage

- What failed: the loop bench's safe-area figure vce_max_v (every HBT of emilc_top over the
  whole run) against the project's row hbt_vce (at most 1.45 V: the npn13G2's BVCEO of 1.6 V
  less 0.15 V kept in hand). The first 12 ns of the whole-loop deck at tt (schematic,
  `scripts/devsim` on the loop bench's deck cut to 12 ns, 2026-12-20) put 2.295 V on the main
  injector's q2 (xtop.xinjm.xq2), 2.115 V on the replica injector's q2 and 1.698 V on the main
  injector's q1; of the other blocks only the first dividers' input followers came over 1.45 V
  there (xtop.xdm1.xqfp 1.502 V, xtop.xdr1.xqfp 1.477 V; their twins xqfn 1.444 and 1.430 V).
- Cause: q2's collector sits on vddh with nothing between, and its emitter at the tail node e
  (about 0.35 V), so its VCE is vddh less 0.35 V: 2.15 V at tt and more at fast's 2.625 V. q1's
  VCE is set by the cascode base vcas, which its rppd divider holds only once its capacitor has
  charged; the figure is the largest over the run, start included. The dividers' followers
  have their collectors on vddh too; their 1.34 V at fast in the divider's own bench
  (analog/cmldiv2.sp) is a steady figure, not the start of a whole run.
- Fix: not made in this change. The row hbt_vce fails until the injector keeps its steering
  pair under 1.45 V (for example a cascode or a load in q2's path like q1's) and the first
  divider's followers stay under it through the start.
