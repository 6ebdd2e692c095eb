* EMILC ring: four-stage differential HBT CML ring oscillator with a band bank of seven switched
* cap_cmim units (a 3-bit band code, thermometer-decoded) and a 7-bit current-steering fine DAC.
* Main ring and replica are two instances.
*
* Ports: vddh vss ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on
*   ib      50 uA from the bandgap, into the diode-connected hv NMOS mref (V(ib) 0.758 V at tt,
*           0.747 V at slow, 0.731 V at fast: inside the bandgap's 0.4 to 1.8 V compliance)
*   c0..c2  band code, 1.2 V CMOS, c0 LSB; code 0 = all seven band units in = lowest frequency
*   f0..f6  fine code, 1.2 V CMOS, f0 LSB; code 0 = all DAC current in the latch pairs = lowest
*   xp/xn   stage-1 outputs (the injection nodes); op/on stage-4 outputs
*
* Topology of each stage k (k = 1..4, input a, output s):
*   qkm1/qkm2  npn13G2 Nx=1 differential pair, collectors on rppd loads rkp/rkn (513 ohm at tt)
*              to vddh, emitters on the main tail tmk.
*   qkl1/qkl2  npn13G2 Nx=1 cross-coupled latch pair on the same loads, emitters on tlk. Its
*              positive feedback slows the stage: the share of the stage current that flows in
*              the latch sets the delay, and the fine DAC moves current between the two tails.
*   mkt        hv NMOS main tail, 126 units (0.60 mA at tt); mkl latch tail, 10 units (48 uA);
*              each under an hv NMOS cascode, gate on vdl: mktc (drain tmk, source ctmk, the
*              tail's drain) and mklc (tlk over ctlk). The DAC's steering drains stay on tmk
*              and tlk.
*   fine DAC   bit j: 2^j unit sinks mkuj (hv NMOS, gates on the DAC's own reference gd) into
*              the common node ukj of an hv NMOS steering pair, mkaj (gate fjp) to the main tail
*              tmk and mkbj (gate fjn) to the latch tail tlk. fjp and fjn are complementary
*              0 / vdl levels (vdl, a local rail of about 1.2 V), so the conducting side always
*              has its gate at vdl and, in saturation, holds ukj at vdl - Vgs (0.36 V at tt, op)
*              in either state: a unit's drain voltage does not depend on the code, and bit j
*              steers exactly 2^j units wherever it goes. The off side has its gate at 0 V and
*              its source at ukj: off by some 0.35 V more than it needs. The tails see the
*              steering drains (saturated, fixed capacitance), no longer the u nodes. Code 127:
*              all DAC current in the main pair; code 0: all of it in the latch.
*   band bank  on each output: seven units, cap_cmim ck0..ck6 to vss through hv NMOS switches;
*              unit i is in while the band code is i or less (band 7 none, band 6 unit 6, ...,
*              band 0 all seven).
* Shared by the four stages: the reference mref; the DAC's bias and its rail (mcp, a copy of three
* tail units, 16.3 uA at tt, into the hv PMOS mirror pd / po1 / po2: po1 feeds the DAC reference
* diode mdr, twelve units of the sinks' own geometry; po2 feeds the replica mrp on rppd rpr, whose
* gate vgr is the gate of the follower mfl, biased by mbl: vdl = the replica's I*R, about 1.2 V,
* a bandgap voltage over an rppd ratio, since ib is one); the fine-bit drivers, lv CMOS on vdl
* with no level shifter (fj -> aj = not fj -> fjp; aj -> bj -> fjn = not fj), whose inverters
* scale with each line's load; the band decoder (btk = vddh while the code is k or less: hv NMOS
* pull-down networks that conduct when the code exceeds k, under rppd pull-ups).
*
* Why this DAC (docs/failures/ring-fine-dac-local-domain.md): a DAC with one line a bit (the pin
* itself) and a fixed vr on the other gate of each pair needs vr near vdd/2 for its rising and
* falling lines to cross vr together, and vr at 0.75 V (lv switches) or over 1 V (hv) to keep a
* unit's drain at 0.3 V while its bit is 0 (lv Vgs at 1.6 uA 0.44 to 0.56 V over the corners, hv
* 0.64 to 0.83 V): not both. Complementary lines from a local 1.2 V domain hold the drain at
* vdl - Vgs in both states and cross at the middle of their swing whatever the logic's vdd.
*
* Sizes and why:
* - Loads rppd w=2u l=3.7u (1.85 squares: 481 ohm of body, 513 ohm with the model's contact heads
*   at tt, op of the resistor alone): with the stage's 0.84 mA the DC swing is about 0.43 V;
*   oscillating, v(op) swings 0.50 to 0.64 V peak to peak at tt (band 0 to 7), 0.43 to 0.57 V at
*   slow, 0.54 to 0.68 V at fast (scratch runs of the tune deck), enough for the first divider (at
*   least 0.25 V a side). The load and the current were set together: 0.84 mA on 513 ohm puts the
*   tuning range where the band plan below needs it (a scratch variant with 14 % more current on a
*   12 % smaller load ran 12 % faster at band 7, too fast for the band plan without a fixed
*   capacitor).
* - Main and latch pairs npn13G2 Nx=1: the main tail's 0.80 mA in one emitter unit, 1.63 mA at the
*   switching peaks (under the kit's 3 mA per Nx; see Safe area below). Against Nx=2 main pairs
*   (the earlier ring), Nx=1 halves the pair's capacitance on every node, and the fine range
*   becomes nearly the same share of the frequency in every band (a scratch run with the same
*   currents: Nx=2 gave fine ranges of 40 % at band 7 and 50 % at band 0, Nx=1 49 % and 53 %),
*   which lets the band steps be equal.
* - Tail unit: hv NMOS w=4u l=1u, 4.7 uA at tt (a mirror of mref, 10 units: 50 uA, at a drain of
*   0.39 V against mref's 0.76 V), hv as every device on ib. 126 and 10 units (112 and 7 before
*   the cascodes; the latch's 10 for the band plan, see Latch floor): with its drain at 0.39 V in
*   place of 1.45 V a unit carries 11 % less (112
*   units: 532.1 uA at tt, 476.9 at slow, 600.6 at fast, against 600.1, 532.6, 678.9 uncascoded;
*   op, `python3 benches/dev/ring_settle.py --op --ring analog/ring.sp --corner C`, and the
*   same circuit on the uncascoded ring of d164dca, 2026-12-21), and the units are counted up so
*   that the main tail keeps its current: 597.7 uA at tt, 535.5 at slow (0.60 mA uncascoded at
*   tt; the latch at 8 units 38.06 and 34.13 uA).
* - Cascodes (the start's bias kick, docs/failures/ring-start-bias-kick.md): hv NMOS w=4u
*   l=0.45u, m=50 on the main tail and m=4 on the latch tail (0.60 mA on 200 um, 48 uA on 16 um:
*   3.0 uA/um each), gate on vdl. Why: when the pairs start to switch, the tail node's mean
*   rises by some 0.13 V; through the gate-drain capacitance of 476 tail units it kicked ib by
*   +9 mV, which the fine DAC's reference gd carried on for some 180 ns, so the free ring's
*   frequency moved by up to 0.17 % over 400 ns. The cascode holds the tails' drains at
*   vdl - Vgs, so the step no longer reaches ib (the scratch variant: +1.8 mV). Why vdl: a
*   stiff 1.2 V node already there (108 pF, a bandgap voltage over an rppd ratio); the step now
*   reaches vdl through the cascodes' own gate-drain capacitance (about 0.2 pF a stage), on its
*   108 pF. Why these widths: the tails' drains must stay above their saturation voltage at
*   every corner and temperature, which sets the cascode's Vgs (a wider one has a lower Vgs but
*   more capacitance on tmk, where the ring switches); l=0.45u, the hv minimum, for the least
*   gate. The latch cascode at about the main one's current density (at w=2u, 19 uA/um, the
*   latch tails' drains sat at 0.173 V at slow). Headroom at the operating point (op of
*   ring_settle's circuit, band 6 fine 66, the PSP model's vdss; `--op --temp T`, 2026-12-21,
*   schematic, 8eb280a): Vds - Vdsat of the tails / of the cascodes, least over the eight:
*     tt 27 C 0.222 / 0.913 V (main tail's drain 0.389 V, Vdsat 0.167 V); slow 0 C 0.149 /
*     0.864, slow 105 C 0.141 / 0.878 (drain 0.334 V, Vdsat 0.193 V); fast 0 C 0.297 / 0.953,
*     fast 105 C 0.264 / 0.996 V. The latch tails (the same current density) sit 1.5 to 2 mV
*     higher. The least, 0.14 V, is the slow corner hot: the cascodes have some 0.86 V to spare
*     and the tails 0.14 V, so a wider cascode (lower Vgs) is where more tail headroom would come
*     from.
*     Oscillating, the main tail's drain sits within 5 mV of its op (ctm1 0.393 / 0.338 /
*     0.462 V at tt / slow / fast over the last 20 ns of the settling runs of the failure note
*     above, extracted).
* - DAC unit sink: hv NMOS w=3.4u l=4u, about 1.35 uA (one LSB; 1.6 uA with mdr m=10), for
* matching: 100 copies with the
*   kit's mismatch models (tt, DC) gave a current sigma of 1.72 % (the landed w=0.85u l=1u unit:
*   7.97 %), so the step at the 63/64 carry has a sigma of about 0.10 LSB over the four stages
*   (estimate, not a mismatch run of the ring). Its current is a copy of the tails' (mcp: three
*   tail units, the tails' geometry, through a 1:1 hv PMOS mirror into twelve units of its own
*   geometry), so the DAC keeps its ratio to the tails over the MOS corners: with l=2u units
*   mirrored from the l=1u reference the fine range was 40 % of the frequency at slow and 21 % at
*   fast (docs/failures/ring-dac-unit-length.md). It needs its drain at 0.3 V or more (1.2 %
*   less current at 0.3 V than at 0.5 V, 3.5 % at 0.2 V).
* - Steering switches: hv NMOS w=0.3u l=0.45u per unit, m=2^j, the same current density in every
*   bit, so every uk node sits at the same voltage (Vgs 0.78 V at tt, 0.83 V at slow at 1.6 uA);
*   w=0.3u, not 0.5u, for less charge on the lines.
* - Fine-bit drivers: lv, l=0.13u, PMOS bodies on vdl; in bit j every inverter is k_j times a unit
*   (input inverter and second inverter NMOS 0.48u / PMOS 0.96u, line drivers NMOS 1.25u / PMOS
*   2.5u; each width rounded to a 10 nm finger as the layout draws it), k = 3.2, 3.2, 3.2, 3.2,
*   3.7, 5.0, 8 for bits 0..6.
*   Why k: k_j in proportion to the whole load of the drawn line
*   (docs/failures/ring-fine-line-coupling.md), so that every line of the drawn ring crosses at
*   the same time. Estimated loads a line (the drawn ring's extraction, fF, p / n; not in this
*   file, which holds no wire): wire 103 / 105 (bit 0), 104 / 106, 108 / 109, 112 / 112, 127 /
*   125, 144 / 149, 214 / 221 (bit 6), of which the line's coupling to its own complement (9 fF
*   at bit 0 to 58 fF at bit 6) counts twice at each step; the steering gates about 0.45 fF each
*   (0.65 of a grounded gate, since a conducting switch's source follows it), 4 x 2^j of them; the
*   line loads below. With the wire, a line carries 42 to 47 fF a unit of k. The wire of bits
*   0..3 is nearly the same (every line runs the strip's whole height and across all four
*   tiles), so their drivers are equal and bits 0..2 carry square or near-square cap_cmim line
*   loads (3.4u x 4.43u, 3.4u x 3.71u, 2.75u x 2.75u, on fjp and fjn each: about 23, 20 and 12
*   fF) up to bit 3's 32 gates.
*   Why the unit: at a crossing both gates of a pair sit near vdl / 2, the unit's drain falls
*   (the pair cannot hold it at vdl - Vgs) and the tails lose the DAC's current for as long as the
*   lines take; with the first unit (line driver 0.5u / 1u) the drawn lines took about three
*   times the schematic's edge, the drains of the units fell from 0.31 to 0.18 V at slow and the
*   kick bench gave 0.035 UI at slow even with vdl held by an ideal source (diagnosis). At 2.5
*   times that unit (the input and second inverters 1.6 times, so the inner nodes keep a fan-out
*   of about 3) the drains dip to 0.24 V (the schematic's 0.25 V with the first unit).
*   Bits 0..5 carry a cap_cmim on the pin (2.41u for bits 0..3, 2.26u, 1.84u) so that every pin
*   sees about the input load of bit 6 (its pin wire 1.4 fF, the others' 2.5 fF; one input unit
*   about 2.1 fF) and crosses vdd/2 at the same time (37 to 40 ps after its edge starts with the
*   bench's 1 kohm, extracted). No dummies on the inner nodes: they held most of a step's charge
*   (docs/failures/ring-fine-dac-local-domain.md, 3a). Before these sizes (k = 1, 1, 1, 1, 2, 4, 8
*   of the first unit, sized on the gates alone), the drawn ring's bit 6 crossed 50 to 180 ps
*   before the others and the kick bench gave 0.0479 / 0.0862 / 0.0294 UI at tt / slow / fast
*   (63 -> 64).
* - DAC bias and rail: mcp hv NMOS 4u/1u m=3; mirror pd, po1, po2 hv PMOS w=16u l=2u (wide, so that
*   pd stays high at slow); mdr hv NMOS 3.4u/4u m=12 (10 before the cascodes: one LSB 1/12 of po1's
*   current, so that
*   the cascoded ring's fine step stays under 0.3 %: docs/failures/ring-start-bias-kick.md) with
*   150 fF on gd; mrp and mfl hv NMOS
*   w=10u l=0.45u, m=6 and m=12, at 16.3 and 32.6 uA (the same current density, so vdl = the
*   voltage on rpr); rpr rppd w=0.5u l=146u (vdl 1.20 V at tt, op); 0.94 pF of cap_cmim on vgr;
*   some 108 pF on vdl from one lv NMOS gate (w=10u l=2u m=450, 9000 um2; drain, source and body
*   on vss; 1.2 V on a thin oxide, the kit's lv rating), where the same from cap_cmim would take
*   72000 um2. On the drawn ring a 63 -> 64 step draws about 1.6 pC from vdl (the rising lines'
*   wire, some 1.1 pF, their gates, loads and drivers): with m=150 (36 pF, sized on the
*   schematic's 0.45 pC, 12 mV at tt) the extracted rail fell 47 mV a step at slow (1.175 ->
*   1.129 V, and 1.087 V after the next step: the follower recovers over some 40 ns), with m=450
*   16 mV (1.174 -> 1.157 -> 1.142 V; scripts/devsim of ring_step_x_tb with vdl measured, slow,
*   extracted, 2026-12-21). The follower sources little more than its bias quickly, so
*   the decoupling carries the step: with 9.6 pF of cap_cmim the rail dropped 45 mV, every unit's
*   drain followed it down and back over some ns, and the free ring's phase moved 3.5 to 6.5 ps
*   beyond its settled shift at 63 <-> 64 (1.6 ps and less with the lv gate; with an ideal rail
*   0.2 to 1.5 ps; docs/failures/ring-fine-dac-local-domain.md).
* - Latch floor (10 units at every code, 7 before the cascodes; 10 so that the cascoded ring's
*   lowest code stays under 2.4 GHz at fast with the smaller DAC unit): with none, the ring ran in
*   a fast spurious mode at
*   band 7 (docs/failures/ring-latch-floor.md).
* - Band units: square cap_cmim of side cb0..cb6 = 5.3, 3.87, 3.68, 3.26, 3.04, 2.88, 2.85 um
*   (43.0, 23.1, 20.9, 16.5, 14.4, 13.0, 12.6 fF at 1.5 fF/um2 plus 40 aF/um of edge), each
*   through an hv NMOS switch of width wb0..wb6 = 3.9 .. 1.4 um, l=0.45u (the width in proportion
*   to the unit, so every switched branch has the same R*C: 438 ohm * 26.5 fF for a 4.15 um unit,
*   a corner near 14 GHz; op of the switch alone at tt with its gate at 2.5 V; unit 0 at 5.3 um
*   keeps the 3.9 um switch, a corner near 8.5 GHz at band 0's 2.4 GHz and less: the bank's
*   layout has no room for a wider switch under it). cb0 and cb6 were 4.15 and 2.47 um before
*   the tails were cascoded: the cascoded ring ran 13 to 18 % faster, its lowest code at fast
*   reached 2.425 GHz (over the 2.4 GHz of the range row) and its top band step (6 -> 7) fell
*   to 4.93 / 5.13 / 4.96 % at slow / tt / fast (the row needs 5): cb0 lowers band 0 only, cb6
*   widens the step into band 7 (docs/failures/ring-start-bias-kick.md). The first unit in
*   below band 7 is the smallest and each further one is larger, so that every band step is
*   about 10 to 11 % of the frequency at every band: a binary
*   bank of equal units would step 27 % at the top (docs/failures/ring-band-step-top.md). No
*   fixed capacitor: the top band runs on the nodes' own capacitance (the earlier ring's 26 fF
*   fixed capacitor held it to 4.2 GHz at tt). The switch gates btk are 0 / vddh.
* - Decoder pull-ups: rppd w=0.5u l=380u, hv NMOS w=1u l=0.45u in the pull-down networks (at most
*   three in series, on at vdd = 1.14 V at slow against 198 kohm). The decoder draws at most 7 x
*   12.6 uA = 88 uA; the DAC's bias and rail about 65 uA (mcp 16.3, mbl 32.6, po outputs).
* - Junction areas: the kit's MOS subcircuit computes as/ad/ps/pd from w and ng (pre_layout=1),
*   the cascodes' as every other device's (one finger a unit, m fingers).
* - Wire loads: none here (the fine lines' estimates are above, in the drivers' item). The ring is
*   drawn (layout/ring.py) and its wiring comes from the
*   extraction of that layout (signoff/ring.toml, bench ringx); the estimates that stood for it,
*   8.4 fF (a plain capacitor Cw) on each stage output, left this file, which is the layout's LVS
*   reference and holds no ideal element. The wire to the first divider is outside the ring:
*   cw_ring_div in analog/emilc_top.sp, which the tune bench's deck uses too. The drawn ring holds
*   this DAC (LVS matched against this file); a figure below is of the schematic (--schematic, no
*   wire on the lines or on vdl) unless it says extracted.
*
* Measured with this fine DAC at its first driver sizes (k = 1, 1, 1, 1, 2, 4, 8; line loads 2.85u,
* 2.63u, 2.14u square, pin loads 2.46u, 2.28u, 1.86u; schematic, ngspice, 2026-12-21; no wire on
* its lines; the operating points and DC figures hold for the present sizes, which change only
* the drivers' widths and the cap_cmim loads; the present sizes' figures follow this block):
*   Operating point with no .nodeset: scripts/devsim benches/blocks/ring_op_tb.sp at band/fine
*   0/0, 4/63, 5/86, 3/60, 7/127, sparse and KLU: 10 of 10 decks at each of tt, slow, fast;
*   benches/blocks/ring_session_tb.sp (eight codes in one session): 8 of 8 at each corner,
*   sparse and KLU. Op at band 4 fine 63 (ring_op_tb's circuit, the 9.6 pF rail decoupling of
*   then): vdl 1.202 / 1.174 / 1.231 V and ukj 0.36 / 0.30 / 0.44 V at tt / slow / fast; one unit
*   1.59 / 1.40 / 1.81 uA (ib, a bandgap voltage over rppd, is 50 / 45 / 55.7 uA there).
*   Line crossings at a code step (scripts/devsim benches/blocks/ring_step_tb.sp CORNER; latest
*   off-crossing minus earliest on-crossing, and earliest off minus latest on, ps; 63 -> 64,
*   64 -> 63, 79 -> 81, 81 -> 79): tt +5/+3, +2/-1, +5/+4, +4/+3; slow +8/-1, -4/-15, +5/+1,
*   -4/-6; fast +2/-2, +8/+4, +4/+1, +8/+5; ss MOS with bcs res/cap +6/-1, +3/-6, +5/-2, +8/+1;
*   ff MOS with wcs res/cap +5/+1, +1/-2, +4/+2, +3/+1 (the line and pin loads are cap_cmim, the
*   loads they stand for gates). The crossings come 142 to 240 ps after the step's edge starts
*   (pin RC, two inverters and the line).
*   Bench tune at tt (`signoff sim signoff/emilc.toml tune --corner tt --schematic --out
*   build/tune-tt`, the 40 sampled codes, every band monotonic at them): fmin 1.9944 GHz, fmax
*   5.4885 GHz, least overlap 57.3 % (bands 5/6; 69.2 68.1 64.4 65.6 62.8 57.3 58.5), least band
*   step 10.84 %, largest fine step 0.262 % (band 0, 31 -> 32; 0.192 to 0.230 % at 63 -> 64):
*   every row met. Against the DAC of 61ce66c the ring runs 10 to 16 % faster and its fine range
*   is 28.1 to 37.2 % of a band's lowest frequency (31.0 % at band 0 before): the tails no longer
*   carry the u nodes. The band ends (GHz): 0:1.994..2.736 1:2.223..3.010 2:2.474..3.303
*   3:2.769..3.643 4:3.069..3.989 5:3.411..4.396 6:3.831..4.924 7:4.285..5.489.
*   At slow, bands 0 and 1 only (the same bench at --corner slow, their transients read the way
*   the bench reads them by a scratch script; the rest of that run did not finish): band 0
*   1.6682 .. 2.3970 GHz (a fine range of 43.7 %), 31 -> 32 0.289 %, 63 -> 64 0.254 %; band 1
*   1.8759 .. 2.6839 GHz (43.1 %), 63 -> 64 0.271 %: under 0.3 % at the codes run, with little
*   margin for the steps between them and for mismatch. A smaller unit current (mdr m=11 in
*   place of 10) would trade that margin against the least overlap (57.3 % at tt).
*   Code kick (kick bench, `signoff sim build/kick/emilc_kick.toml kick --corner C --schematic`,
*   the configuration `make kick` writes; injected ring, pulse generator, injector, bandgap):
*   fast, band 4 (free ring 4.224 / 4.102 / 4.041 GHz at fine 80 / 64 / 56): code_kick_ui 0.0032
*   UI (80 <-> 79: 0.0014, 0; 64 <-> 63: 0.0015, 0.0005; 56 <-> 55: 0.0032, 0); settled shifts
*   0.024 to 0.040 UI a code. slow, band 7 (4.451 / 4.416 / 4.211 GHz at fine 92 / 88 / 64):
*   0.0029 UI (92 <-> 91: 0.0029, 0; 88 <-> 87: 0.0029, 0; 64 <-> 63: 0.0008, 0). tt, band 6
*   (4.358 / 4.291 GHz at fine 64 / 56): 0.0021 UI (64 <-> 63: 0.0006, 0.0001; 56 <-> 55: 0.0021,
*   0); on the 9.6 pF rail decoupling of before it was 0.0172 UI (63 -> 64). The bound is 0.02.
*   With tests/faults/ring_dac_bit6_driver.patch (on that earlier rail, tt): 0.1648 UI.
*
* Measured with the present sizes on the drawn ring (extracted: `make layout` of b9f7ec5, Magic,
* capacitance only, parallel fingers merged; ngspice, 2026-12-21):
*   Line crossings (`scripts/devsim benches/blocks/ring_step_x_tb.sp CORNER`, ps after the step's
*   start; 63 -> 64 and 64 -> 63, bits 0..6): tt 197..200 and 191 (bit 6), 198..200 and 197;
*   slow 244..249 and 241, 253..255 and 244; fast 163..166 and 158, 161..163 and 165; at 79 <-> 81
*   bit 4 up to 9 ps before and 10 ps after bits 1..3. Pins cross vdd/2 37 to 40 ps after the edge.
*   Rail and drains at slow (the same deck with vdl and u16 measured): vdl 1.174 V, 18 mV less
*   after a 7-bit step; u16 0.306 V, 0.239 V at its lowest during the crossing.
*   Code kick (`make kick KICK_CORNERS=C`, the kick bench on the configuration `make kick` writes;
*   extracted ring and injector): slow, band 7: code_kick_ui 0.0011 UI (92 <-> 91: 0.0011, 0;
*   88 <-> 87: 0.0010, 0; 64 <-> 63: 0, 0.0005); fast, band 4: 0.0012 UI (80 <-> 79: 0.0012,
*   0.0007; 64 <-> 63: 0, 0; 56 <-> 55: 0.0004, 0.0009); tt, band 6: 0.0004 UI (64 <-> 63: 0,
*   0; 56 <-> 55: 0.0004, 0). The bound is 0.02.
*   The DAC's mismatch (`signoff sim signoff/emilc.toml dacmm --corner tt`, its DC part on this
*   schematic): dac_match 0.2793 %, 0 of 100 samples non-monotonic. ringx (`signoff sim
*   signoff/ring.toml ringx --corner C`): slow 3.395 GHz (this layout), tt 3.8143 and fast 4.3642
*   GHz (the layout of c4aa8a8, the same stages; fine 127 holds the lines still).
*   Not run with these sizes: the kick bench on the schematic, the kick at 0 C and 105 C and with
*   mismatch, bench tune (the stages, their loads and the DAC's DC currents did not change).
*
* Measured with the fine DAC of 61ce66c (rppd level shifters), kept for the band plan:
* Measured (schematic, ngspice; bench tune: the ring in its loop loads, biased by the bandgap, at
* the sampled codes that bench runs in CI, every band monotonic at them; runs signoff sim
* signoff/emilc.toml tune --corner tt, --corner slow, --corner fast, 2026-12-19):
*   tt:   fmin 1.8183 GHz (band 0 fine 0), fmax 4.7146 GHz (band 7 fine 127); band ends (GHz)
*         0:1.818..2.382 1:2.008..2.641 2:2.215..2.916 3:2.454..3.227 4:2.696..3.535
*         5:2.967..3.881 6:3.290..4.300 7:3.613..4.715; adjacent-band overlaps 66.3 67.3 65.9
*         68.7 67.7 64.7 68.0 % of the lower band's fine range (bands 0/1 .. 6/7).
*   slow: fmin 1.5797 GHz, fmax 4.1332 GHz (8.8 % over the 3.8 GHz kept for the drawn ring);
*         overlaps 68.1 69.4 68.4 71.4 70.4 67.2 69.9 %.
*   fast: fmin 2.1190 GHz (11.7 % under 2.4 GHz), fmax 5.4030 GHz; overlaps 63.1 64.3 63.3
*         66.9 66.5 64.3 68.7 %.
*   Fine range of a band: 26 to 36 % of its lowest frequency (fast band 0 to slow band 0).
*   Fine steps between the sampled adjacent codes (12 of the 1016 pairs): 0.194..0.226 % at
*   tt, 0.190..0.245 % at slow, 0.184..0.214 % at fast; the curve of each band is slightly
*   convex, so its largest relative step is near fine 0 of band 0. Every code of every band
*   (`make tune`, 2026-12-19, docs/sweeps/tune_tt.md and tune_slow.md): monotonic over all 128
*   codes of every band; one LSB 0.191 % (band 7, fine 98 to 99) to 0.244 % (band 0, fine 0 to 1)
*   at tt, 0.186 % (band 7, fine 75 to 76) to 0.279 % (band 2, fine 126 to 127) at slow, where the
*   sampled codes had missed the largest step; fast has not been swept code by code yet.
*   Preset codes nearest 3.2 GHz (the band nearest at fine 64, then the fine code nearest;
*   scratch runs of the tune deck, seven codes around the interpolated one, 2026-12-19): tt band 4
*   fine 79 (3.1991 GHz), slow band 5 fine 86 (3.1991 GHz), fast band 3 fine 60 (3.1977 GHz);
*   one step there 6.4, 7.0 and 6.4 MHz (0.20, 0.22 and 0.20 %).
*   Operating point (op with an ideal 50 uA into ib, tt, band 7): the stage carries 0.84 mA at
*   every code (main 0.60 mA and latch 0.24 mA at fine 0, 0.80 and 0.04 mA at fine 127: one LSB
*   is 1.6 uA); the ring draws 3.5 to 3.6 mA from vddh (about 9 mW), decoder and drivers included.
*   Safe area (bench tune's deck at fast, band 7, fine 0 and 127, scratch runs, 2026-12-19): VCE
*   at most 0.95 V (BVCEO 1.6 V); collector current at most 1.63 mA in one Nx=1 HBT (main pair,
*   fine 127: the tail node's capacitance adds to the tail current at each switching; the kit's
*   limit 3 mA); at the swing's extremes the on-side HBT's base-collector junction reaches
*   +0.69 V (VCE down to 0.17 V), a soft saturation the model covers.
*
* Temperature coefficient (the tune bench's deck, band and fine fixed, at 0, 27 and 105 C with
* each corner's process and supplies, codes 0, 64 and 127 of every band; scratch runs of that
* deck, 2026-12-19, and scripts/devsim benches/blocks/ring_tb.sp tt for one code): the ring runs
* faster when hot, by +50 to +690 ppm/K averaged over 0..105 C (tt +110..+550, slow +50..+480,
* fast +200..+690; largest at the top codes of the lower bands, smallest at band 7 fine 127).
* ring_tb at tt, band 4 fine 64: 3.0581, 3.1020, 3.1896 GHz at 0, 27, 105 C (+410 ppm/K).
* At a fixed code, from the corner's own temperature to the far ends of 0..105 C:
*   tt (27 C): -0.5..-1.8 % at 0 C, +0.7..+4.1 % at 105 C; slow (105 C): -0.6..-5.0 % at 0 C;
*   fast (0 C): +2.1..+7.3 % at 105 C.
* Fine range against that drift: tracking holds the band and moves the fine code, so the band
* found at the corner's temperature must still hold the target at 0 C and 105 C. The band search
* (nearest band at fine 64) leaves the target within half a band step of the band's fine-64
* frequency (band steps at fine 64: 8.6 to 11.4 %, so at most 5.7 %); that frequency lies 13.2 to
* 16.9 % above the band's fine-0 frequency and 11.6 to 16.7 % below its fine-127 one (the three
* corners' sampled runs). So a trim point has at least 13.2 - 5.7 = 7.5 % of its band below it,
* against at most 7.3 % of drift that way (fast, heated to 105 C), and at least 11.6 - 5.7 = 5.9 %
* above it, against at most 5.0 % (slow, cooled to 0 C; tt needs 4.1 % below and 1.8 % above).
* The worst drift (the top codes) and the worst position (a target half a step off) do not meet
* at one code, and measured at the trim points:
*   tt   3.2 GHz: band 4 fine 78 at 27 C -> fine 85 at 0 C, fine 65 at 105 C;
*        2.4 GHz: band 1 fine 80 -> 88 at 0 C, 68 at 105 C;
*   slow 3.2 GHz: band 5 fine 84 at 105 C -> fine 103 at 0 C; 2.4 GHz: band 2 fine 84 -> 102;
*   fast 3.2 GHz: band 3 fine 60 at 0 C -> fine 35 at 105 C; 2.4 GHz: band 0 fine 64 -> 41;
*   least margin to a band end over every target from 3.0 to 3.4 GHz and from 2.25 to 2.55 GHz
*   (5 MHz apart): 24 codes at slow (3.205 GHz, band 5, 0 C), 30 at tt, 11 at fast (2.25 GHz,
*   band 0, 105 C: the bottom of the lowest band; 16 codes near 3.2 GHz).
* (Codes from the sampled curves at the corner's temperature and the 0/64/127 curves at the
* other temperatures, interpolated; the presets above, run code by code, lie 0 to 2 codes above
* that interpolation.)
*
.subckt ring vddh vss ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on
.param wu=4u lu=1u wc=4u lc=0.45u wd=3.4u ld=4u ws=0.3u ls=0.45u
.param cb0=5.3u cb1=3.87u cb2=3.68u cb3=3.26u cb4=3.04u cb5=2.88u cb6=2.85u
.param wb0=3.9u wb1=3.4u wb2=3.1u wb3=2.4u wb4=2.1u wb5=1.9u wb6=1.4u
*
* ---- bias: the 50 uA reference (10 tail units)
xmref ib ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
*
* ---- DAC bias and the local 1.2 V rail, from ib: a copy of the tails' reference (3 tail units,
* 16.3 uA at tt) into an hv PMOS mirror; one output feeds the DAC's reference diode (the units' own
* geometry, so every unit carries 1/12 of it); the other sets the rail: 16.3 uA into rpr (rppd)
* under
* the replica diode mrp gives vgr = 1.2 V + Vgs, and the follower mfl (same current density as mrp,
* its source biased by mbl) holds vdl at about I*R = 1.2 V, a bandgap voltage over an rppd ratio
xmcp pd ib vss vss sg13_hv_nmos w={wu} l={lu} m=3
xpd pd pd vddh vddh sg13_hv_pmos w=16u l=2u
xpo1 gd pd vddh vddh sg13_hv_pmos w=16u l=2u
xmdr gd gd vss vss sg13_hv_nmos w={wd} l={ld} m=12
xcgd gd vss cap_cmim w=10u l=10u
xpo2 vgr pd vddh vddh sg13_hv_pmos w=16u l=2u
xmrp vgr vgr nr vss sg13_hv_nmos w=10u l=0.45u m=6
xrpr nr vss vss rppd w=0.5u l=146u b=0
xcgr vgr vss cap_cmim w=25u l=25u
xmfl vddh vgr vdl vss sg13_hv_nmos w=10u l=0.45u m=12
xmbl vdl ib vss vss sg13_hv_nmos w={wu} l={lu} m=6
xcdl vss vdl vss vss sg13_lv_nmos w=10u l=2u m=450
*
* ---- fine-bit drivers in the 1.2 V domain (lv CMOS on vdl, no level shifter): fj -> aj (= not fj)
* -> fjp (= fj); aj -> bj (= fj) -> fjn (= not fj). Every inverter of bit j is k_j times a unit
* (k = 3.2, 3.2, 3.2, 3.2, 3.7, 5.0, 8), in proportion to the drawn line's load (its wire and
* 4 x 2^j steering gates), so every node of every bit has about the same fan-out; bits 0..2
* carry cap_cmim line loads up to bit 3's, and bits 0..5 cap_cmim on the pin up to bit 6's input
* load (each pin sees the same RC)
xi1n0 a0 f0 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi1p0 a0 f0 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xi2n0 b0 a0 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi2p0 b0 a0 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xdpn0 f0p a0 vss vss sg13_lv_nmos w=4u l=0.13u
xdpp0 f0p a0 vdl vdl sg13_lv_pmos w=8u l=0.13u
xdnn0 f0n b0 vss vss sg13_lv_nmos w=4u l=0.13u
xdnp0 f0n b0 vdl vdl sg13_lv_pmos w=8u l=0.13u
xcl0p f0p vss cap_cmim w=3.4u l=4.43u
xcl0n f0n vss cap_cmim w=3.4u l=4.43u
xci0 f0 vss cap_cmim w=2.41u l=2.41u
xi1n1 a1 f1 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi1p1 a1 f1 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xi2n1 b1 a1 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi2p1 b1 a1 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xdpn1 f1p a1 vss vss sg13_lv_nmos w=4u l=0.13u
xdpp1 f1p a1 vdl vdl sg13_lv_pmos w=8u l=0.13u
xdnn1 f1n b1 vss vss sg13_lv_nmos w=4u l=0.13u
xdnp1 f1n b1 vdl vdl sg13_lv_pmos w=8u l=0.13u
xcl1p f1p vss cap_cmim w=3.4u l=3.71u
xcl1n f1n vss cap_cmim w=3.4u l=3.71u
xci1 f1 vss cap_cmim w=2.41u l=2.41u
xi1n2 a2 f2 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi1p2 a2 f2 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xi2n2 b2 a2 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi2p2 b2 a2 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xdpn2 f2p a2 vss vss sg13_lv_nmos w=4u l=0.13u
xdpp2 f2p a2 vdl vdl sg13_lv_pmos w=8u l=0.13u
xdnn2 f2n b2 vss vss sg13_lv_nmos w=4u l=0.13u
xdnp2 f2n b2 vdl vdl sg13_lv_pmos w=8u l=0.13u
xcl2p f2p vss cap_cmim w=2.75u l=2.75u
xcl2n f2n vss cap_cmim w=2.75u l=2.75u
xci2 f2 vss cap_cmim w=2.41u l=2.41u
xi1n3 a3 f3 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi1p3 a3 f3 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xi2n3 b3 a3 vss vss sg13_lv_nmos w=1.54u l=0.13u
xi2p3 b3 a3 vdl vdl sg13_lv_pmos w=3.07u l=0.13u
xdpn3 f3p a3 vss vss sg13_lv_nmos w=4u l=0.13u
xdpp3 f3p a3 vdl vdl sg13_lv_pmos w=8u l=0.13u
xdnn3 f3n b3 vss vss sg13_lv_nmos w=4u l=0.13u
xdnp3 f3n b3 vdl vdl sg13_lv_pmos w=8u l=0.13u
xci3 f3 vss cap_cmim w=2.41u l=2.41u
xi1n4 a4 f4 vss vss sg13_lv_nmos w=1.78u l=0.13u
xi1p4 a4 f4 vdl vdl sg13_lv_pmos w=3.55u l=0.13u
xi2n4 b4 a4 vss vss sg13_lv_nmos w=1.78u l=0.13u
xi2p4 b4 a4 vdl vdl sg13_lv_pmos w=3.55u l=0.13u
xdpn4 f4p a4 vss vss sg13_lv_nmos w=4.62u l=0.13u
xdpp4 f4p a4 vdl vdl sg13_lv_pmos w=9.24u l=0.13u
xdnn4 f4n b4 vss vss sg13_lv_nmos w=4.62u l=0.13u
xdnp4 f4n b4 vdl vdl sg13_lv_pmos w=9.24u l=0.13u
xci4 f4 vss cap_cmim w=2.26u l=2.26u
xi1n5 a5 f5 vss vss sg13_lv_nmos w=2.4u l=0.13u
xi1p5 a5 f5 vdl vdl sg13_lv_pmos w=4.8u l=0.13u
xi2n5 b5 a5 vss vss sg13_lv_nmos w=2.4u l=0.13u
xi2p5 b5 a5 vdl vdl sg13_lv_pmos w=4.8u l=0.13u
xdpn5 f5p a5 vss vss sg13_lv_nmos w=6.24u l=0.13u
xdpp5 f5p a5 vdl vdl sg13_lv_pmos w=12.48u l=0.13u
xdnn5 f5n b5 vss vss sg13_lv_nmos w=6.24u l=0.13u
xdnp5 f5n b5 vdl vdl sg13_lv_pmos w=12.48u l=0.13u
xci5 f5 vss cap_cmim w=1.84u l=1.84u
xi1n6 a6 f6 vss vss sg13_lv_nmos w=3.84u l=0.13u
xi1p6 a6 f6 vdl vdl sg13_lv_pmos w=7.68u l=0.13u
xi2n6 b6 a6 vss vss sg13_lv_nmos w=3.84u l=0.13u
xi2p6 b6 a6 vdl vdl sg13_lv_pmos w=7.68u l=0.13u
xdpn6 f6p a6 vss vss sg13_lv_nmos w=10u l=0.13u
xdpp6 f6p a6 vdl vdl sg13_lv_pmos w=20u l=0.13u
xdnn6 f6n b6 vss vss sg13_lv_nmos w=10u l=0.13u
xdnp6 f6n b6 vdl vdl sg13_lv_pmos w=20u l=0.13u
*
* ---- band decoder: btk = vddh (unit k switched in) while the band code is k or less; each gate is
* an hv NMOS pull-down network (conducts when the code exceeds k) under an rppd pull-up
xrt0 vddh bt0 vss rppd w=0.5u l=380u b=0
xmt0a0 bt0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xmt0b0 bt0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt0c0 bt0 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt1 vddh bt1 vss rppd w=0.5u l=380u b=0
xmt1a0 bt1 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt1b0 bt1 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt2 vddh bt2 vss rppd w=0.5u l=380u b=0
xmt2a0 bt2 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xmt2b0 bt2 c1 bt2b0 vss sg13_hv_nmos w=1u l=0.45u
xmt2b1 bt2b0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xrt3 vddh bt3 vss rppd w=0.5u l=380u b=0
xmt3a0 bt3 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt4 vddh bt4 vss rppd w=0.5u l=380u b=0
xmt4a0 bt4 c2 bt4a0 vss sg13_hv_nmos w=1u l=0.45u
xmt4a1 bt4a0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt4b0 bt4 c2 bt4b0 vss sg13_hv_nmos w=1u l=0.45u
xmt4b1 bt4b0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xrt5 vddh bt5 vss rppd w=0.5u l=380u b=0
xmt5a0 bt5 c2 bt5a0 vss sg13_hv_nmos w=1u l=0.45u
xmt5a1 bt5a0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xrt6 vddh bt6 vss rppd w=0.5u l=380u b=0
xmt6a0 bt6 c2 bt6a0 vss sg13_hv_nmos w=1u l=0.45u
xmt6a1 bt6a0 c1 bt6a1 vss sg13_hv_nmos w=1u l=0.45u
xmt6a2 bt6a1 c0 vss vss sg13_hv_nmos w=1u l=0.45u
*
* ---- stage 1: input (on, op), crossed; output (xp, xn)
xr1p vddh xp vss rppd w=2u l=3.7u b=0
xr1n vddh xn vss rppd w=2u l=3.7u b=0
xq1m1 xn on tm1 vss npn13G2 Nx=1
xq1m2 xp op tm1 vss npn13G2 Nx=1
xq1l1 xn xp tl1 vss npn13G2 Nx=1
xq1l2 xp xn tl1 vss npn13G2 Nx=1
xm1t ctm1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=126
xm1l ctl1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm1tc tm1 vdl ctm1 vss sg13_hv_nmos w={wc} l={lc} m=50
xm1lc tl1 vdl ctl1 vss sg13_hv_nmos w={wc} l={lc} m=4
xm1a0 tm1 f0p u10 vss sg13_hv_nmos w={ws} l={ls} m=1
xm1b0 tl1 f0n u10 vss sg13_hv_nmos w={ws} l={ls} m=1
xm1u0 u10 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm1a1 tm1 f1p u11 vss sg13_hv_nmos w={ws} l={ls} m=2
xm1b1 tl1 f1n u11 vss sg13_hv_nmos w={ws} l={ls} m=2
xm1u1 u11 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm1a2 tm1 f2p u12 vss sg13_hv_nmos w={ws} l={ls} m=4
xm1b2 tl1 f2n u12 vss sg13_hv_nmos w={ws} l={ls} m=4
xm1u2 u12 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm1a3 tm1 f3p u13 vss sg13_hv_nmos w={ws} l={ls} m=8
xm1b3 tl1 f3n u13 vss sg13_hv_nmos w={ws} l={ls} m=8
xm1u3 u13 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm1a4 tm1 f4p u14 vss sg13_hv_nmos w={ws} l={ls} m=16
xm1b4 tl1 f4n u14 vss sg13_hv_nmos w={ws} l={ls} m=16
xm1u4 u14 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm1a5 tm1 f5p u15 vss sg13_hv_nmos w={ws} l={ls} m=32
xm1b5 tl1 f5n u15 vss sg13_hv_nmos w={ws} l={ls} m=32
xm1u5 u15 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm1a6 tm1 f6p u16 vss sg13_hv_nmos w={ws} l={ls} m=64
xm1b6 tl1 f6n u16 vss sg13_hv_nmos w={ws} l={ls} m=64
xm1u6 u16 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc1p0 xp b1p0 cap_cmim w={cb0} l={cb0}
xs1p0 b1p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc1p1 xp b1p1 cap_cmim w={cb1} l={cb1}
xs1p1 b1p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc1p2 xp b1p2 cap_cmim w={cb2} l={cb2}
xs1p2 b1p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc1p3 xp b1p3 cap_cmim w={cb3} l={cb3}
xs1p3 b1p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc1p4 xp b1p4 cap_cmim w={cb4} l={cb4}
xs1p4 b1p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc1p5 xp b1p5 cap_cmim w={cb5} l={cb5}
xs1p5 b1p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc1p6 xp b1p6 cap_cmim w={cb6} l={cb6}
xs1p6 b1p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc1n0 xn b1n0 cap_cmim w={cb0} l={cb0}
xs1n0 b1n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc1n1 xn b1n1 cap_cmim w={cb1} l={cb1}
xs1n1 b1n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc1n2 xn b1n2 cap_cmim w={cb2} l={cb2}
xs1n2 b1n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc1n3 xn b1n3 cap_cmim w={cb3} l={cb3}
xs1n3 b1n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc1n4 xn b1n4 cap_cmim w={cb4} l={cb4}
xs1n4 b1n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc1n5 xn b1n5 cap_cmim w={cb5} l={cb5}
xs1n5 b1n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc1n6 xn b1n6 cap_cmim w={cb6} l={cb6}
xs1n6 b1n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
*
* ---- stage 2: input (xp, xn); output (s2p, s2n)
xr2p vddh s2p vss rppd w=2u l=3.7u b=0
xr2n vddh s2n vss rppd w=2u l=3.7u b=0
xq2m1 s2n xp tm2 vss npn13G2 Nx=1
xq2m2 s2p xn tm2 vss npn13G2 Nx=1
xq2l1 s2n s2p tl2 vss npn13G2 Nx=1
xq2l2 s2p s2n tl2 vss npn13G2 Nx=1
xm2t ctm2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=126
xm2l ctl2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm2tc tm2 vdl ctm2 vss sg13_hv_nmos w={wc} l={lc} m=50
xm2lc tl2 vdl ctl2 vss sg13_hv_nmos w={wc} l={lc} m=4
xm2a0 tm2 f0p u20 vss sg13_hv_nmos w={ws} l={ls} m=1
xm2b0 tl2 f0n u20 vss sg13_hv_nmos w={ws} l={ls} m=1
xm2u0 u20 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm2a1 tm2 f1p u21 vss sg13_hv_nmos w={ws} l={ls} m=2
xm2b1 tl2 f1n u21 vss sg13_hv_nmos w={ws} l={ls} m=2
xm2u1 u21 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm2a2 tm2 f2p u22 vss sg13_hv_nmos w={ws} l={ls} m=4
xm2b2 tl2 f2n u22 vss sg13_hv_nmos w={ws} l={ls} m=4
xm2u2 u22 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm2a3 tm2 f3p u23 vss sg13_hv_nmos w={ws} l={ls} m=8
xm2b3 tl2 f3n u23 vss sg13_hv_nmos w={ws} l={ls} m=8
xm2u3 u23 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm2a4 tm2 f4p u24 vss sg13_hv_nmos w={ws} l={ls} m=16
xm2b4 tl2 f4n u24 vss sg13_hv_nmos w={ws} l={ls} m=16
xm2u4 u24 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm2a5 tm2 f5p u25 vss sg13_hv_nmos w={ws} l={ls} m=32
xm2b5 tl2 f5n u25 vss sg13_hv_nmos w={ws} l={ls} m=32
xm2u5 u25 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm2a6 tm2 f6p u26 vss sg13_hv_nmos w={ws} l={ls} m=64
xm2b6 tl2 f6n u26 vss sg13_hv_nmos w={ws} l={ls} m=64
xm2u6 u26 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc2p0 s2p b2p0 cap_cmim w={cb0} l={cb0}
xs2p0 b2p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc2p1 s2p b2p1 cap_cmim w={cb1} l={cb1}
xs2p1 b2p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc2p2 s2p b2p2 cap_cmim w={cb2} l={cb2}
xs2p2 b2p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc2p3 s2p b2p3 cap_cmim w={cb3} l={cb3}
xs2p3 b2p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc2p4 s2p b2p4 cap_cmim w={cb4} l={cb4}
xs2p4 b2p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc2p5 s2p b2p5 cap_cmim w={cb5} l={cb5}
xs2p5 b2p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc2p6 s2p b2p6 cap_cmim w={cb6} l={cb6}
xs2p6 b2p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc2n0 s2n b2n0 cap_cmim w={cb0} l={cb0}
xs2n0 b2n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc2n1 s2n b2n1 cap_cmim w={cb1} l={cb1}
xs2n1 b2n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc2n2 s2n b2n2 cap_cmim w={cb2} l={cb2}
xs2n2 b2n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc2n3 s2n b2n3 cap_cmim w={cb3} l={cb3}
xs2n3 b2n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc2n4 s2n b2n4 cap_cmim w={cb4} l={cb4}
xs2n4 b2n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc2n5 s2n b2n5 cap_cmim w={cb5} l={cb5}
xs2n5 b2n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc2n6 s2n b2n6 cap_cmim w={cb6} l={cb6}
xs2n6 b2n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
*
* ---- stage 3: input (s2p, s2n); output (s3p, s3n)
xr3p vddh s3p vss rppd w=2u l=3.7u b=0
xr3n vddh s3n vss rppd w=2u l=3.7u b=0
xq3m1 s3n s2p tm3 vss npn13G2 Nx=1
xq3m2 s3p s2n tm3 vss npn13G2 Nx=1
xq3l1 s3n s3p tl3 vss npn13G2 Nx=1
xq3l2 s3p s3n tl3 vss npn13G2 Nx=1
xm3t ctm3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=126
xm3l ctl3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm3tc tm3 vdl ctm3 vss sg13_hv_nmos w={wc} l={lc} m=50
xm3lc tl3 vdl ctl3 vss sg13_hv_nmos w={wc} l={lc} m=4
xm3a0 tm3 f0p u30 vss sg13_hv_nmos w={ws} l={ls} m=1
xm3b0 tl3 f0n u30 vss sg13_hv_nmos w={ws} l={ls} m=1
xm3u0 u30 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm3a1 tm3 f1p u31 vss sg13_hv_nmos w={ws} l={ls} m=2
xm3b1 tl3 f1n u31 vss sg13_hv_nmos w={ws} l={ls} m=2
xm3u1 u31 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm3a2 tm3 f2p u32 vss sg13_hv_nmos w={ws} l={ls} m=4
xm3b2 tl3 f2n u32 vss sg13_hv_nmos w={ws} l={ls} m=4
xm3u2 u32 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm3a3 tm3 f3p u33 vss sg13_hv_nmos w={ws} l={ls} m=8
xm3b3 tl3 f3n u33 vss sg13_hv_nmos w={ws} l={ls} m=8
xm3u3 u33 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm3a4 tm3 f4p u34 vss sg13_hv_nmos w={ws} l={ls} m=16
xm3b4 tl3 f4n u34 vss sg13_hv_nmos w={ws} l={ls} m=16
xm3u4 u34 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm3a5 tm3 f5p u35 vss sg13_hv_nmos w={ws} l={ls} m=32
xm3b5 tl3 f5n u35 vss sg13_hv_nmos w={ws} l={ls} m=32
xm3u5 u35 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm3a6 tm3 f6p u36 vss sg13_hv_nmos w={ws} l={ls} m=64
xm3b6 tl3 f6n u36 vss sg13_hv_nmos w={ws} l={ls} m=64
xm3u6 u36 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc3p0 s3p b3p0 cap_cmim w={cb0} l={cb0}
xs3p0 b3p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc3p1 s3p b3p1 cap_cmim w={cb1} l={cb1}
xs3p1 b3p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc3p2 s3p b3p2 cap_cmim w={cb2} l={cb2}
xs3p2 b3p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc3p3 s3p b3p3 cap_cmim w={cb3} l={cb3}
xs3p3 b3p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc3p4 s3p b3p4 cap_cmim w={cb4} l={cb4}
xs3p4 b3p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc3p5 s3p b3p5 cap_cmim w={cb5} l={cb5}
xs3p5 b3p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc3p6 s3p b3p6 cap_cmim w={cb6} l={cb6}
xs3p6 b3p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc3n0 s3n b3n0 cap_cmim w={cb0} l={cb0}
xs3n0 b3n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc3n1 s3n b3n1 cap_cmim w={cb1} l={cb1}
xs3n1 b3n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc3n2 s3n b3n2 cap_cmim w={cb2} l={cb2}
xs3n2 b3n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc3n3 s3n b3n3 cap_cmim w={cb3} l={cb3}
xs3n3 b3n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc3n4 s3n b3n4 cap_cmim w={cb4} l={cb4}
xs3n4 b3n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc3n5 s3n b3n5 cap_cmim w={cb5} l={cb5}
xs3n5 b3n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc3n6 s3n b3n6 cap_cmim w={cb6} l={cb6}
xs3n6 b3n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
*
* ---- stage 4: input (s3p, s3n); output (op, on)
xr4p vddh op vss rppd w=2u l=3.7u b=0
xr4n vddh on vss rppd w=2u l=3.7u b=0
xq4m1 on s3p tm4 vss npn13G2 Nx=1
xq4m2 op s3n tm4 vss npn13G2 Nx=1
xq4l1 on op tl4 vss npn13G2 Nx=1
xq4l2 op on tl4 vss npn13G2 Nx=1
xm4t ctm4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=126
xm4l ctl4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm4tc tm4 vdl ctm4 vss sg13_hv_nmos w={wc} l={lc} m=50
xm4lc tl4 vdl ctl4 vss sg13_hv_nmos w={wc} l={lc} m=4
xm4a0 tm4 f0p u40 vss sg13_hv_nmos w={ws} l={ls} m=1
xm4b0 tl4 f0n u40 vss sg13_hv_nmos w={ws} l={ls} m=1
xm4u0 u40 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm4a1 tm4 f1p u41 vss sg13_hv_nmos w={ws} l={ls} m=2
xm4b1 tl4 f1n u41 vss sg13_hv_nmos w={ws} l={ls} m=2
xm4u1 u41 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm4a2 tm4 f2p u42 vss sg13_hv_nmos w={ws} l={ls} m=4
xm4b2 tl4 f2n u42 vss sg13_hv_nmos w={ws} l={ls} m=4
xm4u2 u42 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm4a3 tm4 f3p u43 vss sg13_hv_nmos w={ws} l={ls} m=8
xm4b3 tl4 f3n u43 vss sg13_hv_nmos w={ws} l={ls} m=8
xm4u3 u43 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm4a4 tm4 f4p u44 vss sg13_hv_nmos w={ws} l={ls} m=16
xm4b4 tl4 f4n u44 vss sg13_hv_nmos w={ws} l={ls} m=16
xm4u4 u44 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm4a5 tm4 f5p u45 vss sg13_hv_nmos w={ws} l={ls} m=32
xm4b5 tl4 f5n u45 vss sg13_hv_nmos w={ws} l={ls} m=32
xm4u5 u45 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm4a6 tm4 f6p u46 vss sg13_hv_nmos w={ws} l={ls} m=64
xm4b6 tl4 f6n u46 vss sg13_hv_nmos w={ws} l={ls} m=64
xm4u6 u46 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc4p0 op b4p0 cap_cmim w={cb0} l={cb0}
xs4p0 b4p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc4p1 op b4p1 cap_cmim w={cb1} l={cb1}
xs4p1 b4p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc4p2 op b4p2 cap_cmim w={cb2} l={cb2}
xs4p2 b4p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc4p3 op b4p3 cap_cmim w={cb3} l={cb3}
xs4p3 b4p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc4p4 op b4p4 cap_cmim w={cb4} l={cb4}
xs4p4 b4p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc4p5 op b4p5 cap_cmim w={cb5} l={cb5}
xs4p5 b4p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc4p6 op b4p6 cap_cmim w={cb6} l={cb6}
xs4p6 b4p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc4n0 on b4n0 cap_cmim w={cb0} l={cb0}
xs4n0 b4n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc4n1 on b4n1 cap_cmim w={cb1} l={cb1}
xs4n1 b4n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc4n2 on b4n2 cap_cmim w={cb2} l={cb2}
xs4n2 b4n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc4n3 on b4n3 cap_cmim w={cb3} l={cb3}
xs4n3 b4n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc4n4 on b4n4 cap_cmim w={cb4} l={cb4}
xs4n4 b4n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc4n5 on b4n5 cap_cmim w={cb5} l={cb5}
xs4n5 b4n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc4n6 on b4n6 cap_cmim w={cb6} l={cb6}
xs4n6 b4n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
.ends ring
