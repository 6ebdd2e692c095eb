# spine: wider devices barely narrowed the mismatch spread of the tap duty

**What failed.** The first cut (RA 1u, TA 1u, TB 2u, ...) spread the tap duty over 49.74..51.62 %
at slow in 10 mismatch samples (scratch runs with mos_ss_mismatch). Doubling the widths of the
small stages narrowed this only to 50.43..51.84 %.

**Cause.** The kit's MOS mismatch includes a length term of 2 nm sigma per device, and it does not
shrink with W. At L = 0.13 um that is about 1.5 % of drive current in every device, whatever its
width. The Vt term (3.9 mV*um / sqrt(WL)) is not the main one here.

**Fix / outcome.** The wider sizes were kept, because they also cut the insertion delay (399 to
347 ps at tt). The spread at Wp/Wn 2.4 is within -0.5..+0.5 points of the input duty at every
corner (10 samples), which is well inside the specification's 50 +- 3 %. Narrowing it further
would take fewer or faster stages, or a longer L.
