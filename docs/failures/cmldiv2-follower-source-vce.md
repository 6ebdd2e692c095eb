# cmldiv2: follower current sources close to BVCEO

**What failed.** The clock followers' current sources (Xqsp, Xqsn, npn13G2 Nx=2) reached VCE
1.574 V at fast (design review), against BVCEO 1.6 V; the project keeps every HBT 0.15 V under it
(VCE at most 1.45 V). The safe-area check of the converter bench measured 1.565 V at fast and
1.469 V at tt (schematic, meas/cml_meas.py safe-area).

**Cause.** Each source's collector is the follower's emitter: one VBE under the input level, so
at fast (vddh 2.625 V) about 1.7 V above the source's 0.16 V emitter.

**Fix.** 1.1 kohm of rppd (w 1 um, l 4 um) in each source's collector drops about 0.33 V and
leaves the follower's output node as it was. Worst HBT VCE over both dividers now 1.34 V at fast
(the second divider's followers), 1.29 V at tt, 1.16 V at slow
(`scripts/devsim benches/blocks/cmldiv2_tb.sp fast|tt|slow`, 5.5 and 1.2 GHz cases).
