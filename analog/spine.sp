* spine: CMOS repeater clock spine, eight taps on estimated wire and receiver loads (sg13_lv, vdd)
*
* Ports (specification block list order): vdd vss in t0 t1 t2 t3 t4 t5 t6 t7
*   in     fabric clock (ring/4, 600..800 MHz in use, designed to 1.1 GHz), 0/vdd CMOS from the
*          CML-to-CMOS converter (an inverter-like driver)
*   t0..t7 the eight taps: each is the input of its fabric receiver (the far end of the tap's
*          50 um local wire), in phase with `in`
*
* FLOORPLAN ASSUMPTION (an estimate, nothing is drawn): the taps sit 150 um apart on a line,
* t0 at x = 0 um ... t7 at x = 1050 um. The converter sits at the middle (x = 525 um) and reaches
* the root through 50 um of feed wire. Basis: the specification asks for eight taps on estimated
* wire loads and gives no fabric floorplan; this assumes the fabric takes its clock at eight
* entry points in a row along one edge of the fabric block, 150 um apart, the converter at the
* row's middle. A drawn fabric replaces these positions, and with them every Cw/Rw below
* (docs/interfaces.md, "Spine floorplan", says the same). The clock is distributed by a balanced binary tree (a
* one-dimensional H-tree) on Metal3/Metal4, so that every tap sees the same wire lengths and
* the same number and size of repeaters (equal insertion delay; skew is only mismatch):
*   root (x=525) --300 um--> L1 nodes a0 (x=225), a1 (x=825)
*   a_i          --150 um--> L2 nodes b0 (75), b1 (375), b2 (675), b3 (975)
*   b_j          -- 75 um--> tap repeaters at x = 0, 150, ..., 1050 (g0..g7)
*   tap repeater -- 50 um local wire--> tK = receiver input
* Parallel branches of the tree share the line as separate tracks.
*
* TOPOLOGY: root = four inverters (tapered x2 per stage) at the middle; one inverter pair at
* each L1 node, each L2 node and each tap; every path from `in` to a tap has 4+2+2+2 = 10
* inversions (even, so taps are in phase with `in`). Receiver stand-in at each tap: an inverter
* Wn=2u/Wp=4u (the fabric's clock buffer input) whose output drives a 20 fF wire estimate.
*
* SIZES: L = 0.13 um everywhere. Wp = 2.4 Wn in every repeater (the receiver stand-in keeps its
*   given 2u/4u). Why 2.4 and not the delay-matching ratio: in fan-out-of-4 chains (in the bench,
*   DUT Wn 2u, measured at vdd/2) tpHL/tpLH are 58.2/58.9 ps at Wp/Wn 1.75, 59.1/59.4 at 2.0 and
*   60.9/60.8 at 2.4 (tt); at 1.75 slow 79.5/82.0, fast 43.4/44.1. So rise and fall delays match
*   within about 3 % anywhere from 1.75 to 2.4. What the duty cycle also depends on is the
*   inverter's switching threshold against vdd/2, because the first inverter of each pair sees the
*   slower edge at the end of its wire while the second sees a sharp one, so a threshold offset
*   does not cancel inside the pair. The path duty drift (tap minus `in`, 800 MHz, scratch copies of
*   this spine with every PMOS scaled) was, in points at tt/slow/fast: 1.5: +0.53/+0.37/+0.41,
*   1.75: +0.50/-/-, 2.0: +0.38/+0.36/+0.16, 2.25: +0.21/+0.18/-0.01, 2.4: +0.08/+0.04/-0.12,
*   2.5: -0.01/-0.07/-0.20, 2.75: -0.25/-0.38/-0.41. 2.4 gives the smallest drift over the corners.
*   Both inverters of a pair, and successive pairs, are sized to about the same effective fan-out
*   (about 2 to 2.5), so the remaining rise/fall imbalance cancels pair by pair.
*   Wn per stage (Wp = 2.4 Wn; finger width <= 4 um, ng given):
*     root RA 2u, RB 4u, RC 8u, RD 16u      (input about 10 fF of gate plus 8 fF of feed wire;
*                                            RD drives two 300 um L1 wires, 2 x (60 + 20) fF)
*     L1 pair B1A 4u, B1B 10u               (B1B drives two 150 um L2 wires, 2 x (30 + 12) fF)
*     L2 pair B2A 2.5u, B2B 6u              (B2B drives two 75 um L3 wires, 2 x (15 + 10) fF)
*     tap pair TA 2u, TB 3u                 (TB drives 8 fF of local wire + the receiver, ~18 fF)
*     receiver RX Wn 2u / Wp 4u (given) into 20 fF.
*   Widths were raised from a first cut (RA 1u, B1A 3u, B1B 8u, B2A 1.5u, B2B 4u, TA 1u, TB 2u)
*   to shrink the mismatch spread of the tap duty; it narrowed only by about a quarter (slow,
*   10 samples: 49.74..51.62 -> 50.43..51.84 %, both at Wp/Wn 1.75), see MISMATCH below, while
*   the insertion delay fell from 399 to 347 ps at tt.
*   Junction areas: left 0 with the kit's pre_layout=1, so the kit subcircuit computes as/ad/ps/pd
*   from w and ng (shared diffusion for multi-finger devices).
*
* WIRE ESTIMATES (plain wire capacitors Cw... and resistors Rw...; pi segments of at most
* 150 um: C/2 - R - C/2). Origin: the kit's extraction data (libs.tech/parasitics ITF and the
* magic extraction deck): Metal2..Metal5 0.088 ohm/sq typical (0.073..0.103 over corners), Metal3
* area cap 12 aF/um2 to substrate and 67 aF/um2 to Metal2, fringe about 31..50 aF/um per edge,
* sidewall coupling 38 aF/um per neighbour at minimum spacing.
*   Trunk (L1/L2/L3): Metal3/Metal4, 1.0 um wide, neighbours or shields at minimum spacing both
*     sides, about 30 % lower-metal density below: 0.2 fF/um (about 0.1 to ground plus 0.1
*     coupling, rounded up) and 0.10 ohm/sq / 1 um = 0.10 ohm/um (rounded up from 0.088 to cover
*     the slow side; a plain resistor, no TC). 150 um: 30 fF, 15 ohm; 75 um: 15 fF, 7.5 ohm.
*   Feed (50 um) and local tap wires (50 um): Metal2, 0.5 um wide: 0.16 fF/um (18 aF/um2 area,
*     35 aF/um fringe and 41 aF/um sidewall per edge) and 0.2 ohm/um: 8 fF, 10 ohm.
*   Receiver output: 20 fF (the fabric buffer's own wire, as given in the block's brief).
*
* MEASURED (schematic, ngspice 45, `scripts/devsim benches/blocks/spine_tb.sp tt|slow|fast`,
* 2026-12-19, no mismatch; driver: kit inverter pair fed through 50 ohm with 50 ps edges; figures
* at vdd/2):
*                               tt          slow        fast
*   duty at `in` / taps, 800M   49.89/49.98 49.61/49.62 49.81/49.71  %  (same at all 8 taps)
*   tap minus `in`, 450..1100M  +0.05..+0.13 +0.00..+0.01 -0.05..-0.14 points
*   48 % / 52 % input (800M)    +0.09/+0.09 +0.01/+0.01 -0.10/-0.10 points (passed through)
*   skew (nominal)              0           0           0     ps (balanced tree)
*   insertion delay in -> tap   342         477         257   ps
*   20-80 % rise / fall at taps 20.7/20.4   28.1/28.3   16.1/16.0  ps
*   power from vdd, 800 MHz     2.27        2.00        2.57  mW (1.70/1.50/1.92 at 600 MHz,
*                                                                3.12/2.75/3.53 at 1.1 GHz)
*   Load on `in` (scratch deck, charge drawn by a 0 -> vdd step at tt): 20.7 fF, feed wire included.
*   Supply sensitivity (same runs, 800 MHz, the spine's own supply 1 % low and 1 % high, the
*   driver stand-in at vdd; figure vdd_sens_ps_per_pct, and insertion_ps_8009 minus _800): the
*   insertion delay's slope is 5.4 ps per % of vdd at tt, 8.0 at slow, 3.6 at fast (a 1 % drop
*   alone: +5.6, +8.2, +3.7 ps; an earlier scratch probe gave 6.6 ps at tt, a design review
*   6.8 ps, both probably with the driver on the same supply). Supply noise on vdd goes
*   straight into tap timing: the jitter estimate must count it, together with the converter's
*   own (analog/cml2cmos.sp: about 5.8 ps per % at tt).
* MISMATCH (scratch runs only, not a project bench: this file with the header's mos_tt/ss/ff
* replaced by mos_*_mismatch, ngspice setseed 1..10, 10 samples at 800 MHz, input duty 50.57 %
* tt / 50.59 % slow / 50.27 % fast): tap duty over all samples and taps 50.21..51.01 (tt),
* 50.13..51.06 (slow), 49.78..50.47 (fast) %, i.e. within -0.5..+0.5 points of the input;
* tap-to-tap skew at most 4.2 ps (tt), 6.0 ps (slow), 3.3 ps (fast). The spread comes mostly from
* the kit's length mismatch (2 nm sigma, independent of W, about 1.5 % drive current at L = 0.13),
* so wider devices barely help.
*
* Devices: 80 MOS (root 8, L1 2x4, L2 4x4, taps 8x4, receivers 8x2), 83 wire elements
* (592 fF of estimated wire capacitance in all, 160 fF of it the receivers' outputs).
.subckt spine vdd vss in t0 t1 t2 t3 t4 t5 t6 t7
* ---- feed wire from the converter to the root: 50 um Metal2 0.5 um (8 fF, 10 ohm)
CwF1 in vss 4f
RwF in r0 10
CwF2 r0 vss 4f
* ---- root: four tapered inverters at x = 525 um
XRAN r1 r0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRAP r1 r0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XRBN r2 r1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XRBP r2 r1 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=3
XRCN r3 r2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XRCP r3 r2 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=5
XRDN rt r3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XRDP rt r3 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=10
* ---- L1 wires: root to a0 (x=225) and to a1 (x=825), 300 um Metal3 1 um each, two pi of 150 um
Cw1L1 rt vss 15f
Rw1L1 rt l0m 15
Cw1L2 l0m vss 15f
Cw1L3 l0m vss 15f
Rw1L2 l0m a0i 15
Cw1L4 a0i vss 15f
Cw1R1 rt vss 15f
Rw1R1 rt l1m 15
Cw1R2 l1m vss 15f
Cw1R3 l1m vss 15f
Rw1R2 l1m a1i 15
Cw1R4 a1i vss 15f
* ---- L1 repeater pairs
XA0AN a0m a0i vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XA0AP a0m a0i vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=3
XA0BN a0 a0m vss vss sg13_lv_nmos w=10u l=0.13u ng=3
XA0BP a0 a0m vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XA1AN a1m a1i vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XA1AP a1m a1i vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=3
XA1BN a1 a1m vss vss sg13_lv_nmos w=10u l=0.13u ng=3
XA1BP a1 a1m vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
* ---- L2 wires: a0 to b0 (x=75) and b1 (x=375), a1 to b2 (x=675) and b3 (x=975);
*      150 um Metal3 1 um each, one pi
Cw2A1 a0 vss 15f
Rw2A a0 b0i 15
Cw2A2 b0i vss 15f
Cw2B1 a0 vss 15f
Rw2B a0 b1i 15
Cw2B2 b1i vss 15f
Cw2C1 a1 vss 15f
Rw2C a1 b2i 15
Cw2C2 b2i vss 15f
Cw2D1 a1 vss 15f
Rw2D a1 b3i 15
Cw2D2 b3i vss 15f
* ---- L2 repeater pairs
XB0AN b0m b0i vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XB0AP b0m b0i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XB0BN b0 b0m vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XB0BP b0 b0m vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=4
XB1AN b1m b1i vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XB1AP b1m b1i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XB1BN b1 b1m vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XB1BP b1 b1m vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=4
XB2AN b2m b2i vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XB2AP b2m b2i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XB2BN b2 b2m vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XB2BP b2 b2m vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=4
XB3AN b3m b3i vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XB3AP b3m b3i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XB3BN b3 b3m vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XB3BP b3 b3m vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=4
* ---- L3 wires: b_j to its two tap repeaters (g0..g7), 75 um Metal3 1 um each, one pi
Cw30A b0 vss 7.5f
Rw30 b0 g0 7.5
Cw30B g0 vss 7.5f
Cw31A b0 vss 7.5f
Rw31 b0 g1 7.5
Cw31B g1 vss 7.5f
Cw32A b1 vss 7.5f
Rw32 b1 g2 7.5
Cw32B g2 vss 7.5f
Cw33A b1 vss 7.5f
Rw33 b1 g3 7.5
Cw33B g3 vss 7.5f
Cw34A b2 vss 7.5f
Rw34 b2 g4 7.5
Cw34B g4 vss 7.5f
Cw35A b2 vss 7.5f
Rw35 b2 g5 7.5
Cw35B g5 vss 7.5f
Cw36A b3 vss 7.5f
Rw36 b3 g6 7.5
Cw36B g6 vss 7.5f
Cw37A b3 vss 7.5f
Rw37 b3 g7 7.5
Cw37B g7 vss 7.5f
* ---- tap repeater pairs (gK -> hK -> kK)
XT0AN h0 g0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT0AP h0 g0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT0BN k0 h0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT0BP k0 h0 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT1AN h1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT1AP h1 g1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT1BN k1 h1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT1BP k1 h1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT2AN h2 g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT2AP h2 g2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT2BN k2 h2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT2BP k2 h2 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT3AN h3 g3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT3AP h3 g3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT3BN k3 h3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT3BP k3 h3 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT4AN h4 g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT4AP h4 g4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT4BN k4 h4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT4BP k4 h4 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT5AN h5 g5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT5AP h5 g5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT5BN k5 h5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT5BP k5 h5 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT6AN h6 g6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT6AP h6 g6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT6BN k6 h6 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT6BP k6 h6 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
XT7AN h7 g7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XT7AP h7 g7 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XT7BN k7 h7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XT7BP k7 h7 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2
* ---- local tap wires: kK to tK, 50 um Metal2 0.5 um each (8 fF, 10 ohm), one pi
CwL0A k0 vss 4f
RwL0 k0 t0 10
CwL0B t0 vss 4f
CwL1A k1 vss 4f
RwL1 k1 t1 10
CwL1B t1 vss 4f
CwL2A k2 vss 4f
RwL2 k2 t2 10
CwL2B t2 vss 4f
CwL3A k3 vss 4f
RwL3 k3 t3 10
CwL3B t3 vss 4f
CwL4A k4 vss 4f
RwL4 k4 t4 10
CwL4B t4 vss 4f
CwL5A k5 vss 4f
RwL5 k5 t5 10
CwL5B t5 vss 4f
CwL6A k6 vss 4f
RwL6 k6 t6 10
CwL6B t6 vss 4f
CwL7A k7 vss 4f
RwL7 k7 t7 10
CwL7B t7 vss 4f
* ---- receiver stand-ins: the fabric's clock buffer input (Wn 2u / Wp 4u) into 20 fF of its wire
XX0N x0 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX0P x0 t0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX0 x0 vss 20f
XX1N x1 t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX1P x1 t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX1 x1 vss 20f
XX2N x2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX2P x2 t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX2 x2 vss 20f
XX3N x3 t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX3P x3 t3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX3 x3 vss 20f
XX4N x4 t4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX4P x4 t4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX4 x4 vss 20f
XX5N x5 t5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX5P x5 t5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX5 x5 vss 20f
XX6N x6 t6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX6P x6 t6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX6 x6 vss 20f
XX7N x7 t7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XX7P x7 t7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CwX7 x7 vss 20f
.ends spine
