* pulsegen: CMOS reference buffer and pulse generator for the HBT injector (sg13_lv, vdd 1.2 V)
*
* Ports (order of the specification's block list): vdd vss ref en pp pn reft
*   ref  200 MHz CMOS reference (0/vdd) from off-block
*   en   injection enable from the logic (0/vdd). It passes a latch that is transparent while ref
*        is low and holds while ref is high, so a change of en just after a ref edge (where the
*        logic's flops switch) never cuts a pulse short or makes a runt: a change takes effect at
*        the next rising ref edge
*   pp   high for about 40 % of a 3.2 GHz ring period after each rising ref edge while en = 1,
*        low while en = 0
*   pn   complement of pp (high while en = 0); pp and pn drive the bases of the injector's pair
*   reft the buffered reference (true polarity), from its own inverter; it clocks the ref/2
*        divider of the logic clock
*
* Principle: the width is the time shift between two identical RC exponentials, so that every
* MOS delay appears in both pulse edges and cancels.
*   One driver dr (NAND of the buffered reference and the latched en) falls on the rising ref edge
*   and feeds two RC networks built from the same two rppd resistors R1, R2 and the same cap_cmim C:
*     channel 1: c1 = R1 from dr, R2 to vss, C to vss: rests at a = R2 / (R1 + R2) = 2/3 of dr's
*                high level and decays to 0
*     channel 2: c2 = R1 and R2 both from dr, C to vss: rests at dr's high level, decays to 0
*   Both have the time constant tau = (R1 || R2) C and the same parasitic capacitance (each node
*   carries one end of R1 and one end of R2), so c1(t) = a c2(t) at every instant, and c2 reaches
*   any voltage tau ln(1/a) later than c1 does, whatever the voltage. Two identical receiver
*   chains (inverter, NAND, inverter, buffer) fire when c1 and c2 cross their thresholds; their
*   delays, thresholds and the slope-dependent lag of the receivers are the same in both channels
*   (same devices, same slope at the crossing), so the two steps they produce are
*   width = tau ln((R1 + R2) / R2) apart, to first order independent of MOS corner, supply and
*   temperature; the RC time moves -17 %..+21 % over the seven combinations (w_rc in Measured:
*   rppd 234..286 ohm/sq, cap_cmim x0.9..x1.1 on about three quarters of the node capacitance,
*   rppd TC1 170 ppm/K).
*   The pulse is formed only at the two output gates; before them every signal is a step held until
*   ref falls, so slow edges inside the channels cannot shrink the pulse.
*   Polarity: the two channels give steps of the same sign, and a pulse needs one of them inverted.
*   Each channel therefore makes both polarities at once: an inverter (y) and an always-on
*   transmission gate (x) from the same node g, weakly cross-coupled so that their edges coincide,
*   each followed by an equal inverter (fy falls, fz rises). Then
*     pp = NOR(fy1, fz2): high from channel 1's step to channel 2's
*     pn = NAND(fz1, fy2): low over the same time
*   so each output takes one inverter-path edge and one gate-path edge, of opposite sides. The
*   remaining MOS terms are the inverter-to-gate mismatch of the pair and the rise/fall asymmetry of
*   the two output gates; the Measured table gives them (wpp - w_rc, wpn - w_rc).
*   The stacked inputs are placed so that the node inside each output gate's stack cannot kick a
*   switching input: the transmission-gate-side input of the NOR is on the PMOS next to vdd (see
*   docs/failures/pulsegen-nor-stack-kick.md).
*   Falling ref edge: the channels recharge and channel 2 would return before channel 1 (a wrong
*   pulse); channel 1's NAND takes the buffered reference as its second input, so channel 1 returns
*   to rest as soon as ref falls, before either RC node has moved. Channel 2's NAND has the same
*   device with its gate tied to vdd, so both channels are loaded alike.
*   en = 0: dr stays high, c1 and c2 stay at rest, pp = 0 and pn = 1. dr is high during every ref
*   low phase whatever en is, so the RC nodes are always settled at the next rising edge.
*
* Topology
*   ref -> inverter refi -> inverter rtp (internal true reference) and, from refi, a separate
*   inverter -> reft (the port, so that the divider's load does not move the pulse timing);
*   rtp -> inverter refb (latch clock); C2MOS en latch (enl); dr = NAND(rtp, enl);
*   two RC channels; per channel u = INV(c), g = NAND(u, rtp | vdd), y = INV(g), x = TG(g), y/x
*   cross-coupled, fy = INV(y), fz = INV(x); outputs pp = NOR(fy1, fz2), pn = NAND(fz1, fy2).
*   Ref to pp: refi, rtp, dr, the RC, u, g, y or x, fy or fz, the output gate: 8 MOS stages.
*
* TUNE (pulse width): ln1 and ln2, the two resistor lengths (first .param below); scale both by the
*   same factor (the width goes nearly as R; their ratio 1:2 sets a = 2/3). cm, the square cap's
*   side, is a second knob (C = 1.5 fF/um2 x cm^2 plus about 13 fF of fixed parasitics).
*
* Sizes (all L = 0.13 um, the kit's minimum, for speed; PMOS about 2 x NMOS)
*   input inverter 1.5/3 um (about 9 fF on ref); rtp 3/6 um drives dr's NAND (8 um NMOS stack),
*     refb, the latch and channel 1's NAND; reft 1/2 um drives the divider (about 5 fF) and its
*     wire (fan-out about 3).
*   dr: NAND with 8 um NMOS in the stack (2 fingers): its on-resistance (a few hundred ohm, an
*     estimate) is small against R1 || R2 (5.8 kohm) and common to both channels; PMOS 2 um only
*     recharge the nodes within the 2.5 ns low phase (8 tau).
*   R1 = rppd 1 x 33.39 um (about 8.7 kohm), R2 = rppd 1 x 66.79 um (about 17.3 kohm), twice R1, in
*     both channels; 1 um wide for a small width error; C = cap_cmim 5 x 5 um (37.5 fF). With about
*     13 fF of rppd end, receiver gate and wire capacitance, tau is about 0.30 ns and
*     width = 0.405 tau is about 122 ps at tt.
*   a = 2/3 keeps c1's rest level at least 0.33 V above the level where its receiver switches
*     at every corner (Measured), and a larger a would need a longer tau (ln(1/a) smaller) for
*     the same width.
*   receiver u 1/1.5 um: small, so it adds little MOS capacitance to the RC nodes (about 4 fF);
*     it sees the RC ramp (about 2 mV/ps at its threshold) and is followed by g, NAND 3/3 um, and
*     the pair y (inverter 2/4 um) / x (transmission gate 1.7/3.4 um, sized so that the two steps
*     after fy and fz come within 3 ps of each other at every corner: pair1, pair2 in
*     pulsegen_tb.sp), cross-coupled by 0.5/1 um inverters; fy, fz 5/10 um drive the output
*     gates' inputs (about 20 um of gate each, the same on all four).
*   outputs: NOR NMOS 6 um, PMOS stack 14 um each; NAND NMOS stack 8.5 um each, PMOS 11.5 um:
*     balanced so that wpp and wpn stay within a few ps of w_rc at every corner, with 20-80 % edges
*     of 17..47 ps into the injector's bases (Measured).
*   en latch: C2MOS clocked inverter 0.5/0.3 um, output inverter 0.5/1 um (it drives dr's NAND),
*     clocked keeper 0.3/0.2 um; it only has to settle within a half ref period.
* Junction areas: every MOS is the kit subckt with as/ad/ps/pd left 0 and pre_layout=1, so the kit
*   computes source and drain areas and perimeters from w and ng.
* Wire loads: plain C elements named Cw* (estimated wire, not devices): refi and rtp about 10 and
*   20 um of Metal1, dr and each RC node about 10 um (0.1 fF/um). The pp and pn wires to the
*   injector are emilc_top's (Cwpp, Cwpn), not this block's.
* Devices: 66 MOS, 4 rppd, 2 cap_cmim (plus 5 wire-load capacitors).
*
* Measured (schematic, ngspice 45, the kit's models; loads as benches/blocks/pulsegen_tb.sp gives
* them: the injector of analog/injector.sp on pp/pn with emilc_top's 6 fF wires, the ref/2 divider
* on reft; ref 200 MHz through 50 ohm with 50 ps edges unless named; widths at vdd/2, edges
* 20-80 %, delays from ref at vdd/2):
*   run scripts/devsim benches/blocks/pulsegen_tb.sp CORNER, 2026-12-19, for each of the seven
*   combinations (ss_wcs and ff_bcs have the sections, temperature and supplies of slow and fast,
*   and gave the same figures):
*                           tt     slow   fast   ss_bcs ff_wcs   (ss_wcs = slow, ff_bcs = fast)
*   RC time w_rc (ps)       122.1  147.4  101.8  105.1  143.2
*   pp width (ps)           121.8  144.3  104.4   97.9  145.5    limit 94..156 (30..50 % of 312.5 ps)
*   pn width (ps)           123.5  149.8  101.1  104.1  142.3
*   pp - pn crossings (ps)  122.8  147.4  102.7  101.1  143.9
*   pp/pn skew rise/fall    2.1/0.5  4.7/-0.7  -1.0/2.2  3.1/-3.1  -0.6/2.6   (ps)
*   pp 20-80 % rise/fall    30/23  47/32  21/18  42/33  23/19    (ps)
*   pn 20-80 % rise/fall    26/22  38/31  19/17  35/29  20/18    (ps)
*   delay ref -> pp (ps)    543    732    411    667    460
*   delay ref -> reft (ps)  92     125    72     125    72
*   c1 at rest / c1 where its receiver switches (V)
*                           0.77/0.40  0.72/0.35  0.81/0.45  0.72/0.32  0.81/0.48
*   vdd power, en = 1 / 0   240/100  210/86  279/122  202/91  285/116   (uW)
*   pulse of edge 6, during which en falls: the same width as edge 4 (within 0.01 ps) everywhere;
*   pp below 31 mV (its low level) and pn above 1.11 V while en = 0 and after each falling ref
*   edge: no pulse, no runt; the first pulse after en returns has the delay of the others;
*   reft divided by 2: clk's first four periods 10.000..10.016 ns everywhere.
*   So the MOS stages add -7.2..+2.6 ps to the RC time on pp and -1.0..+2.3 ps on pn (the worst
*   is pp at ss MOS with bcs passives: the NOR's PMOS stack is slowest there and the pulse
*   shortest).
*   Delay and width coefficients at tt (run scripts/devsim benches/blocks/pulsegen_coef.sp tt,
*   2026-12-19; five runs in one deck):
*     vdd +1 % (1.212 V): delay 534.4 ps (-8.9 ps); vdd -1 % (1.188 V): 552.5 ps (+9.3 ps);
*       about -9.1 ps per +1 % of vdd; pp width 121.7 / 122.0 ps, crossings 122.85 / 122.80 ps.
*     0 C: delay 544.7 ps, pp width 121.6 ps; 105 C: delay 539.7 ps, pp width 125.2 ps: the delay
*       falls by 5.0 ps from 0 to 105 C, the width rises by 3.6 ps (the rppd's TC1 and the MOS).
*   Reference edge rate (run scripts/devsim benches/blocks/pulsegen_edge.sp CORNER, 2026-12-19, at
*   tt, slow, fast, ss_bcs, ff_wcs; 10-90 % edges of 0.04, 0.5, 1.0, 1.5 and 2.0 ns, the last a
*   triangle wave, the slowest a 200 MHz reference can have): reft is divided by 2 correctly
*   (periods 10.000..10.017 ns) and the pulse is whole at every edge time and corner. Up to 1.5 ns
*   the pp width moves by 0.2 ps at most; at 2.0 ns it grows by up to 3.8 ps (slow: 148.1 ps).
*   The delay grows with the edge time (tt: 543, 659, 729, 781, 817 ps; slow: 732 .. 1053 ps),
*   reft's rise (20-80 %) from 52 to 105 ps at tt. The IP therefore needs reference edges of at
*   most 1.5 ns (10-90 %), steady in time, since the injection delay follows them.
*   Not simulated: mismatch (the width rests on the R1/R2 ratio, the two capacitors and the two
*   receivers' thresholds matching: a threshold offset of 5 mV moves it by about 2.5 ps at the
*   ramp's 2 mV/ps, an estimate), noise and supply ripple on slow reference edges, layout.
.subckt pulsegen vdd vss ref en pp pn reft
.param ln1=33.39u ln2=66.79u rw=1u cm=5u

* ---- input buffer: ref -> refi; refi -> rtp (internal), refi -> reft (port, own inverter)
xi1n refi ref vss vss sg13_lv_nmos w=1.5u l=0.13u
xi1p refi ref vdd vdd sg13_lv_pmos w=3u l=0.13u
xi2n rtp refi vss vss sg13_lv_nmos w=3u l=0.13u
xi2p rtp refi vdd vdd sg13_lv_pmos w=6u l=0.13u
xitn reft refi vss vss sg13_lv_nmos w=1u l=0.13u
xitp reft refi vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw_refi refi vss 1f
Cw_rtp rtp vss 2f
* refb = INV(rtp): the latch clock
xi3n refb rtp vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p refb rtp vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- en latch (C2MOS): transparent while ref is low, holds while ref is high
xl1p l1s en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl2p lx rtp l1s vdd sg13_lv_pmos w=0.5u l=0.13u
xl2n lx refb l1t vss sg13_lv_nmos w=0.3u l=0.13u
xl1n l1t en vss vss sg13_lv_nmos w=0.3u l=0.13u
xl3n enl lx vss vss sg13_lv_nmos w=0.5u l=0.13u
xl3p enl lx vdd vdd sg13_lv_pmos w=1u l=0.13u
xk1p k1s enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk2p lx refb k1s vdd sg13_lv_pmos w=0.3u l=0.13u
xk2n lx rtp k1t vss sg13_lv_nmos w=0.2u l=0.13u
xk1n k1t enl vss vss sg13_lv_nmos w=0.2u l=0.13u

* ---- common driver dr = NAND(rtp, enl): falls on the rising ref edge when enl = 1
xdn1 dr rtp drm vss sg13_lv_nmos w=8u l=0.13u ng=2
xdn2 drm enl vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdp1 dr rtp vdd vdd sg13_lv_pmos w=2u l=0.13u
xdp2 dr enl vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw_dr dr vss 2f

* ---- channel 1: c1 = divider R1 (dr) / R2 (vss), C; channel 2: c2 = R1 || R2 from dr, C
xr1a dr c1 vss rppd w={rw} l={ln1} b=0
xr2a c1 vss vss rppd w={rw} l={ln2} b=0
xc1 c1 vss cap_cmim w={cm} l={cm}
Cw_c1 c1 vss 1f
xr1b dr c2 vss rppd w={rw} l={ln1} b=0
xr2b dr c2 vss rppd w={rw} l={ln2} b=0
xc2 c2 vss cap_cmim w={cm} l={cm}
Cw_c2 c2 vss 1f

* ---- each channel (steps only, the pulse is formed at the outputs): u = INV(c),
*      g = NAND(u, gate) (1 while ref is low), then the pair y = INV(g), x = TG(g),
*      cross-coupled; then equal buffers fy = INV(y) (falls), fz = INV(x) (rises)
*      (channel 2's gate input is tied high)
xu1n u1 c1 vss vss sg13_lv_nmos w=1u l=0.13u
xu1p u1 c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu2n u2 c2 vss vss sg13_lv_nmos w=1u l=0.13u
xu2p u2 c2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xh1a g1 u1 g1m vss sg13_lv_nmos w=3u l=0.13u
xh1b g1m rtp vss vss sg13_lv_nmos w=3u l=0.13u
xh1p g1 u1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xh1q g1 rtp vdd vdd sg13_lv_pmos w=3u l=0.13u
xh2a g2 u2 g2m vss sg13_lv_nmos w=3u l=0.13u
xh2b g2m vdd vss vss sg13_lv_nmos w=3u l=0.13u
xh2p g2 u2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xh2q g2 vdd vdd vdd sg13_lv_pmos w=3u l=0.13u
xy1n y1 g1 vss vss sg13_lv_nmos w=2u l=0.13u
xy1p y1 g1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xx1n g1 vdd x1 vss sg13_lv_nmos w=1.7u l=0.13u
xx1p g1 vss x1 vdd sg13_lv_pmos w=3.4u l=0.13u
xk1an y1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1ap y1 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk1bn x1 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1bp x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xy2n y2 g2 vss vss sg13_lv_nmos w=2u l=0.13u
xy2p y2 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xx2n g2 vdd x2 vss sg13_lv_nmos w=1.7u l=0.13u
xx2p g2 vss x2 vdd sg13_lv_pmos w=3.4u l=0.13u
xk2an y2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2ap y2 x2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xk2bn x2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2bp x2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfy1n fy1 y1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xfy1p fy1 y1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xfz1n fz1 x1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xfz1p fz1 x1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xfy2n fy2 y2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xfy2p fy2 y2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xfz2n fz2 x2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xfz2p fz2 x2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* ---- outputs, where the pulse is formed: pp = NOR(fy1, fz2) (high from the first crossing to
*      the second), pn = NAND(fz1, fy2) (low over the same time)
xpa pp fy1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb pp fz2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpc ppt fz2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xpd pp fy1 ppt vdd sg13_lv_pmos w=14u l=0.13u ng=4
xna pn fz1 pnm vss sg13_lv_nmos w=8.5u l=0.13u ng=2
xnb pnm fy2 vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
xnc pn fz1 vdd vdd sg13_lv_pmos w=11.5u l=0.13u ng=2
xnd pn fy2 vdd vdd sg13_lv_pmos w=11.5u l=0.13u ng=2
.ends pulsegen
