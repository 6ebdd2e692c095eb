# cmldiv2: clock emitter followers over the project's VCE bound

**What failed.** The whole transistor loop at tt (schematic, loop bench, 2026-12-20) measured the
first dividers' clock emitter followers at VCE 1.501 V (main divider, xdm1.xqfp) and 1.477 V
(replica, xdr1.xqfp), over the project's bound of 1.45 V (npn13G2 BVCEO 1.6 V less 0.15 V kept in
hand). With the divider's bench given the ring's deepest swing at fast (case 9 of
benches/blocks/cmldiv2_tb.sp, 0.75 V peak to peak single-ended), a first fix (a 845 ohm rppd in
each follower's own collector) still left them at 1.59 V, with the base-collector junction
forward-biased by up to 0.47 V during the edges
(`scripts/devsim benches/blocks/cmldiv2_tb.sp fast`, 2026-12-20, schematic).

**Cause.** The followers' collectors sat on vddh and their bases take the ring's outputs, so at
the low of the swing VCE = vddh - v(base) + VBE: the swing plus one VBE, about 1.5 V at tt and
more at fast (cold, larger swing). For any fixed collector level, VCE at the low plus the
base-collector forward bias at the high equals VBE plus the input swing (about 1.65 V at fast), so
the collector must sit a few tenths of a volt under vddh, and stay there through the edges. A
resistor in each follower's own collector does not: the follower's current surges while it charges
the clock pair's base and nearly stops while the current source discharges it, so the collector
rises back to vddh just at the low of the swing (VCE up) and drops at the rising edge (saturation).

**Fix.** Both followers' collectors on one node, fc, fed from vddh through one rppd of 580 ohm
(w 2 um, l 4.2 um) and held by a 100 fF cap_cmim (8.2 x 8.2 um) to vss. The two followers' currents
sum to the two sources' constant 0.6 mA (one's surge is the other's cut-off), so fc sits 0.31 to
0.36 V under vddh (slow to fast), and the capacitor takes the charge of each edge (about 3.5 fC,
a 35 mV step). Followers now at VCE at most 1.30 V at fast with the 0.75 V input, 0.98 V with the
nominal input; the divider's largest HBT VCE at fast with the deepest input is 1.40 V (the first
divider's clock-pair devices, which see the deeper clock); the divider still divides in every case
of its bench (`scripts/devsim benches/blocks/cmldiv2_tb.sp fast`, 2026-12-20, schematic; tt and
slow in the header of analog/cmldiv2.sp).
