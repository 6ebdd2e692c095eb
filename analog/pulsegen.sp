* pulsegen: CMOS reference buffer and edge-to-pulse generator for the HBT injector (sg13_lv, vdd 1.2 V)
*
* Ports (order of the specification's block list): vdd vss ref en pp pn reft
*   reft the buffered reference (true), which clocks the ref/2 divider of the logic clock
*   ref  200 MHz CMOS reference (0/vdd) from off-block
*   en   injection enable from the logic (0/vdd). It passes a latch that is transparent while ref
*        is low and holds while ref is high, so a change of en just after a ref edge (where the
*        logic's flops switch) never cuts a pulse short or makes a runt: a change takes effect at
*        the next rising ref edge
*   pp   high for about half a ring period after each rising ref edge while en = 1, low while en = 0
*   pn   complement of pp (high while en = 0); pp and pn drive the bases of the injector's pair
*
* Topology
*   ref -> three-inverter buffer (reft true; refb inverted, latch clock only); two paths from reft:
*     delayed path: inverter -> rppd R -> cap_cmim C -> small inverter -> inverter = dlyb
*                   (ref inverted, late by the RC)
*     direct path:  NAND2(reft, latched en) -> four balance inverters -> inverter = dirt
*                   (ref true, early; forced low while the latched en is 0)
*   pulb = NAND2(dirt, dlyb) is low from the ref edge to the delayed edge -> buffer -> split: the pn
*   side through an inverter, the pp side through an always-on transmission gate of matched delay
*   -> two identical two-inverter drivers -> pp, pn, with a weak cross-coupled inverter pair between
*   the drivers' middle nodes that pulls the two sides' edges together.
*
* Pulse width = t(dlyb falls) - t(dirt rises) + (NAND and chain edge asymmetry)
*            = RC delay (with the receiver's response to the RC ramp)
*              + (delayed-path MOS delay - direct-path MOS delay).
*   The RC moves only -19 %..+21 % over the corners (rppd 234..286 ohm/sq, cap_cmim x0.9..x1.1),
*   MOS delays about -28 %..+50 %. The direct path is made slower in MOS delay than the delayed
*   path (the four balance inverters, about 120 ps at tt), so the MOS term is negative and cancels
*   part of the RC's growth at the slow corner. Measured width: tt 152 ps, slow 183 ps (x1.20),
*   fast 119 ps (x0.78); the fast corner stays near the RC's own x0.81, which no MOS term can beat.
*   This cancellation relies on MOS and R/C moving together as the three signed-off corners do; a
*   fast MOS with a slow R/C (not simulated) would give a wider pulse.
*
* TUNE (pulse width): dl_l, the delay resistor's length (first .param below; rppd 0.5 um wide,
*   about 520 ohm per um). Measured widths with only dl_l changed are in "Measured" below. The
*   cap side dl_c is a second knob. Fewer balance inverters (remove pairs) widen the pulse by about
*   60 ps per pair at tt and weaken the corner cancellation.
*
* Sizes (all L = 0.13 um, the kit's minimum, for speed; PMOS 2.5 x NMOS for roughly equal edges)
*   input inverter 0.5/1.25 um: about 2.5 fF on ref, a modest load for the reference net; then
*     2/5 um (reft drives the delay driver, the direct NAND and the latch, about 25 fF, fan-out 2.5)
*     and 0.5/1.25 um for refb, which only clocks the en latch.
*   delay driver 2/5 um: on-resistance well under 1 kohm against the 6.9 kohm rppd (0.5 x 13.3 um,
*     26.6 squares), so R and C set the delay; C = cap_cmim 3.5 x 3.5 um (18 fF) plus 1 fF of wire
*     and the receiver's gate.
*   receiver 0.5/1.25 um: small, so it adds little MOS gate cap to the RC node; then 1.5/3.75 um to
*     give dlyb a sharp edge into the pulse NAND (the NAND must see sharp edges on both inputs or
*     its output becomes a runt at the slow corner, see docs/failures/pulsegen-runt-slow.md).
*   direct path: NAND2 (2 um NMOS stack, 2.5 um PMOS) gating with the latched en, four 1/2.5 um
*     balance inverters, 1.5/3.75 um into the NAND input (matches the delayed path's last stage).
*   pulse NAND2 5 um NMOS stack, 4 um PMOS: pulls its output (the 2.4/6 um buffer) down within
*     about 30 ps at slow; buffer 2.4/6 um drives both sides of the split (about 25 fF).
*   split: inverter 1.4/3.5 um and transmission gate 1.2/2.4 um (NMOS gate at vdd, PMOS at vss),
*     sized so the two sides' edges at pp and pn coincide within 1 ps at tt, slow and fast.
*   drivers 2.5/6.25 um, finals 4/10 um in two fingers: 20-80 % edges about 25 ps at tt into 3 fF
*     of wire plus the injector base (25 fF in the bench); fan-out about 2 per stage.
*   cross-coupled pair 0.5/1.25 um, a fifth of the drivers: a stronger pair (1/2.5 um) fought the
*     drivers and ate narrow pulses at slow (docs/failures/pulsegen-crosscouple-fight.md).
*   en latch: C2MOS clocked inverter 0.5/0.3 um, output inverter 0.5/0.3 um, clocked keeper
*     0.3/0.2 um; it is off the pulse path and only has to settle within a half ref period.
* Junction areas: every MOS is the kit subckt with as/ad/ps/pd left 0 and pre_layout=1, so the kit
*   computes source and drain areas and perimeters from w and ng.
* Wire loads: plain C and R elements named Cw*/Rw* (estimated wire, not devices), each with its
*   estimate beside it (Metal1/Metal2 at about 0.1 fF/um; Metal2 about 0.09 ohm/sq); pp and pn
*   each carry the wire to the injector's base.
* Devices: 58 MOS, 1 rppd, 1 cap_cmim (plus 14 wire-load elements).
*
* Measured (schematic, ngspice, benches/blocks/pulsegen_tb.sp: ref 200 MHz through 50 ohm with
* 50 ps edges, en toggled; each output into an npn13G2 Nx=4 base with 1 kohm rppd emitter load and
* 12 fF; widths at vdd/2, edges 20-80 %, delay from ref at vdd/2 to pp at vdd/2):
*   run scripts/devsim benches/blocks/pulsegen_tb.sp CORNER, 2026-12-18 (signoff's corner headers)
*                              tt      slow    fast
*   pp width (ps)              152     181     120
*   pn width (ps)              153     183     119
*   delay ref -> pp (ps)       482     674     359
*   pp/pn edge skew (ps)       1.0     0.9     0.9     (worst of rising and falling)
*   pp 20-80 % rise/fall (ps)  25/24   37/36   18/18
*   pulse cut by en change     none (edge 6 width equals edge 4 width at every corner)
*   pp while en = 0            below 25 uV at every corner (no pulse)
*   vdd power, en = 1 / 0 (uW) 136/32  122/29  151/34
*
.subckt pulsegen vdd vss ref en pp pn reft
* ==== TUNE: pulse width. Delay-resistor length (longer = wider pulse) ====
.param dl_l=13.3u
* ==== second knob: delay-cap side (square cap_cmim, 1.5 fF/um2) ====
.param dl_c=3.5u

* ---- input buffer: ref -> refi (inverted) -> reft (true) -> refb (inverted, latch clock)
xi1n refi ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p refi ref vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xi2n reft refi vss vss sg13_lv_nmos w=2u l=0.13u
xi2p reft refi vdd vdd sg13_lv_pmos w=5u l=0.13u
xi3n refb reft vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p refb reft vdd vdd sg13_lv_pmos w=1.25u l=0.13u
* reft runs to the delay driver, the direct NAND and the latch: about 15 um of Metal1
Cw_reft reft vss 1.5f

* ---- delayed path: reft -> dld -> R -> dlrc (C) -> dly2 -> dlyb (ref inverted, delayed)
xd1n dld reft vss vss sg13_lv_nmos w=2u l=0.13u
xd1p dld reft vdd vdd sg13_lv_pmos w=5u l=0.13u
xrdl dld dlrc vss rppd w=0.5u l={dl_l} b=0
xcdl dlrc vss cap_cmim w={dl_c} l={dl_c}
* RC node: about 10 um of Metal1 from the resistor to the cap and the receiver
Cw_dlrc dlrc vss 1f
xd2n dly2 dlrc vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p dly2 dlrc vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xd3n dlyb dly2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd3p dlyb dly2 vdd vdd sg13_lv_pmos w=3.75u l=0.13u
* to the pulse NAND: about 10 um of Metal1
Cw_dlyb dlyb vss 1f

* ---- direct path: dir1 = NAND(reft, enl) -> four balance inverters -> dirt (ref true, gated)
xx1n dir1 reft dir1m vss sg13_lv_nmos w=2u l=0.13u
xx1e dir1m enl vss vss sg13_lv_nmos w=2u l=0.13u
xx1p dir1 reft vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xx1q dir1 enl vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xe0n dire0 dir1 vss vss sg13_lv_nmos w=1u l=0.13u
xe0p dire0 dir1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xe1n dire1 dire0 vss vss sg13_lv_nmos w=1u l=0.13u
xe1p dire1 dire0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xe2n dire2 dire1 vss vss sg13_lv_nmos w=1u l=0.13u
xe2p dire2 dire1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xe3n dire3 dire2 vss vss sg13_lv_nmos w=1u l=0.13u
xe3p dire3 dire2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xx2n dirt dire3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xx2p dirt dire3 vdd vdd sg13_lv_pmos w=3.75u l=0.13u
* to the pulse NAND: about 10 um of Metal1
Cw_dirt dirt vss 1f

* ---- en latch (C2MOS): transparent while ref is low (reft = 0, refb = 1), holds while ref is high
* input clocked inverter: en -> lx (inverted)
xl1p l1s en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl2p lx reft l1s vdd sg13_lv_pmos w=0.5u l=0.13u
xl2n lx refb l1t vss sg13_lv_nmos w=0.3u l=0.13u
xl1n l1t en vss vss sg13_lv_nmos w=0.3u l=0.13u
* output inverter: lx -> enl (latched en)
xl3n enl lx vss vss sg13_lv_nmos w=0.3u l=0.13u
xl3p enl lx vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* keeper clocked inverter: enl -> lx, on while ref is high
xk1p k1s enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk2p lx refb k1s vdd sg13_lv_pmos w=0.3u l=0.13u
xk2n lx reft k1t vss sg13_lv_nmos w=0.2u l=0.13u
xk1n k1t enl vss vss sg13_lv_nmos w=0.2u l=0.13u

* ---- pulse gate: pulb = NAND(dirt, dlyb), low from the ref edge until the delayed edge
xn1 pulb dirt n1m vss sg13_lv_nmos w=5u l=0.13u
xn2 n1m dlyb vss vss sg13_lv_nmos w=5u l=0.13u
xp1 pulb dirt vdd vdd sg13_lv_pmos w=4u l=0.13u
xp2 pulb dlyb vdd vdd sg13_lv_pmos w=4u l=0.13u
Cw_pulb pulb vss 1f
* buffer: pul (true pulse); it feeds both sides of the split, about 20 um of Metal1
xb1n pul pulb vss vss sg13_lv_nmos w=2.4u l=0.13u
xb1p pul pulb vdd vdd sg13_lv_pmos w=6u l=0.13u
Cw_pul pul vss 2f

* ---- split: pn side through an inverter (spb, pulse inverted); pp side through an always-on
* transmission gate of matched delay (spt, pulse true)
xsn spb pul vss vss sg13_lv_nmos w=1.4u l=0.13u
xsp spb pul vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xtn pul vdd spt vss sg13_lv_nmos w=1.2u l=0.13u
xtp pul vss spt vdd sg13_lv_pmos w=2.4u l=0.13u
Cw_spb spb vss 1f
Cw_spt spt vss 1f

* ---- two identical drivers: spt -> drb -> ppi (pp); spb -> drt -> pni (pn)
xc1pn drb spt vss vss sg13_lv_nmos w=2.5u l=0.13u
xc1pp drb spt vdd vdd sg13_lv_pmos w=6.25u l=0.13u
xc1nn drt spb vss vss sg13_lv_nmos w=2.5u l=0.13u
xc1np drt spb vdd vdd sg13_lv_pmos w=6.25u l=0.13u
Cw_drb drb vss 1f
Cw_drt drt vss 1f
* weak cross-coupled pair between the complementary middle nodes
xxan drb drt vss vss sg13_lv_nmos w=0.5u l=0.13u
xxap drb drt vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xxbn drt drb vss vss sg13_lv_nmos w=0.5u l=0.13u
xxbp drt drb vdd vdd sg13_lv_pmos w=1.25u l=0.13u
* final inverters, two fingers each
xfpn ppi drb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xfpp ppi drb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xfnn pni drt vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xfnp pni drt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* ---- output wires to the injector's bases, equal on both sides: about 30 um of Metal2, 0.5 um
* wide (60 squares at about 0.09 ohm/sq, 5 ohm) at about 0.1 fF/um (3 fF)
Rw_rpp ppi pp 5
Cw_cpp pp vss 3f
Rw_rpn pni pn 5
Cw_cpn pn vss 3f
.ends pulsegen
