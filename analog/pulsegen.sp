* pulsegen: CMOS reference buffer and pulse generator for the HBT injector (sg13_lv, vdd 1.2 V)
*
* Ports (order of the specification's block list): vdd vss ref en pp pn reft
*   ref  200 MHz CMOS reference (0/vdd, from off-chip) with edges up to 1.5 ns (10-90 %)
*   en   injection enable from the logic (0/vdd). It passes a latch that is transparent while ref
*        is low and holds while ref is high, so a change of en just after a ref edge (where the
*        logic's flops switch) never cuts a pulse short or makes a runt: a change takes effect at
*        the next rising ref edge
*   pp   high for 30..50 % of a 3.2 GHz ring period (94..156 ps) after each rising ref edge while
*        en = 1, low while en = 0. Its rising edge is the injection timing (the edge that sets
*        the lock phase)
*   pn   complement of pp (high while en = 0); pp and pn drive the bases of the injector's pair
*   reft the buffered reference (true polarity), from its own inverter; it clocks the ref/2
*        divider of the logic clock
*
* Choice (what the injection timing's drift asked for): the rising edge of pp is five CMOS stages
*   from the ref pin (two input inverters, the timing inverter, the inverter / transmission-gate
*   pair, the output gate) and no RC, instead of eight stages and an RC decay in the design before
*   it (543 ps at tt, 732 ps at slow; drift 36.4 ps at slow, Measured). A gate chain's delay moves
*   by a roughly fixed fraction of itself over temperature and supply, so the drift shrinks with
*   the delay: this one moves by 1.2 to 1.9 % per 1 % of vdd, as the old one did (1.8 % at
*   slow), and its temperature term is small (+6.4 to +6.9 ps from 0 to 105 C, where the old
*   path, with its RC decay and slower stages, fell by 22 ps at slow).
*   That meets the 12 ps row inside this block (Measured), so no regulated supply (a
*   bandgap-referenced regulator on vddh: a new block with its own power, and every bench deck
*   that instantiates pulsegen to rewire) was added. The price is the width: it is no longer the
*   difference of two identical RC channels (in which every MOS delay cancelled) but the delay of a
*   second path minus the timing path's, which holds an RC and one receiver's delay that do not
*   cancel; its spread over the seven combinations (Measured) stays inside the window, with 6 ps
*   to spare on pp at fast and 12 ps at slow (pn: 1.5 and 8.7 ps). The attempts are recorded in
*   docs/failures/pulsegen-width-receiver-chain.md, pulsegen-nor-pmos-width.md and
*   pulsegen-slow-ref-edge-width.md.
*
* Principle
*   Input: ref -> i0 -> r0 -> i0b -> r1, the reference with a sharp edge whatever ref's own edge
*   (up to 1.5 ns); both paths below start from r1, so a slow reference edge moves both pulse
*   edges alike.
*   Timing path (the leading edge of both outputs): r1 -> i1 (refi falls) -> the pair
*   rt = INV(refi) (rises) and xi = TG(refi) (an always-on transmission gate, falls), weakly
*   cross-coupled so that their edges coincide -> pp = NOR(xi, x) rises, pn = NAND(rt, y) falls.
*   So pp and pn each take one edge of the pair, of the same stage count.
*   Width path (the trailing edge): dr = NOR(r1, enlb), in parallel with i1, falls on the rising
*   ref edge; it discharges c through the rppd R into the cap_cmim C; u = INV(c) (a copy of i1)
*   rises when c falls through its threshold; the pair y = INV(u) (falls) and x = TG(u) (rises),
*   like the timing pair, ends the pulse: x turns pp's NOR off, y turns pn's NAND off. The width is
*   the RC time plus u's extra delay on the RC ramp (u sees a slow ramp where i1 sees a sharp
*   edge), less the time by which the lightly loaded dr is faster than i1; the pairs and the
*   output gates appear in both edges and largely cancel.
*   Between pulses: on the falling ref edge xi rises and rt falls within the timing path's delay,
*   which forces pp low and pn high before the width path returns (c recharges through R and u,
*   x, y follow later), so no second pulse can form; c is at rest long before the next rising
*   edge (tau well under 0.1 ns against the 2.5 ns low phase).
*   en = 0: enlb = 1 holds dr low, so c stays discharged, x = 1 and y = 0: pp = 0 and pn = 1 at
*   every ref edge. en reaches dr only through the latch (transparent while ref is low), and while
*   ref is low pp and pn are held by xi = 1 and rt = 0 whatever x and y do, so a change of en
*   moves the outputs only at the next rising ref edge, with a whole pulse.
*
* Topology
*   ref -> i0 (3/6 um) -> r0 -> i0b (6/12 um) -> r1
*   r1 -> i1 (4/8 um) -> refi -> pair {rt = INV 3/6 um, xi = TG 3/6 um, keepers 0.5/1 um}
*   ref -> ir (1/2 um) -> refr -> rtr = INV(refr) (latch clock, true) and reft = INV(refr) (port)
*   en -> C2MOS latch (clocks refr / rtr) -> enl -> enlb = INV(enl)
*   r1, enlb -> dr = NOR -> R (rppd 1 x lr) -> c, C (cap_cmim cm x cm) -> u = INV 4/8 um
*   u -> pair {y = INV 3.5/7 um, x = TG 2.5/5 um, keepers 0.5/1 um}
*   pp = NOR(xi, x), pn = NAND(rt, y)
*   Ref to pp: i0, i0b, i1, the transmission gate, the NOR: 5 MOS stages.
*
* TUNE (pulse width): lr, the resistor's length (first .param below), and cm, the square cap's
*   side. The width grows with lr about 1.7 times as fast at slow as at fast (tuning runs of
*   pulsegen_tb.sp, 2026-12-20: the receiver's extra delay on the ramp grows with tau), so the
*   window is centred between those two corners, not at tt. The pn/pp trailing-edge balance is
*   xnd's width (the NAND's y-side PMOS).
*
* Sizes (all L = 0.13 um, the kit's minimum, for speed; PMOS about 2 x NMOS for an inverter's
*   threshold near vdd/2)
*   i0 3/6 um (2 fingers), about 12 fF on ref (50 ohm source: under 1 ps), drives i0b at fan-out
*     2; i0b 6/12 um (2 fingers) drives i1 and dr (about 20 um of gate) at fan-out about 1. With
*     i0 1/2 um and i0b 2.5/5 um, ref to refi took 181 ps at slow, against 126 ps with these sizes
*     (scratch runs of benches/blocks/pulsegen_nodes.sp at slow, 2026-12-20, schematic).
*   i1 4/8 um (2 fingers): drives the timing pair (about 9 um of gate), xi's NOR input through the
*     transmission gate (20 um) and its wire. A 6/12 um i1 (with lr 7.3 um) made ref to pp 223 ps
*     at slow against 239 ps (4/8 um, lr 7.15 um), but the pulse 165 ps wide at slow and 109 ps at
*     fast against 134 and 95 ps: a MOS term in the width that moves more at slow (same scratch
*     runs).
*   timing pair: rt 3/6 um drives pn's NAND (about 20 um of gate); the transmission gate 3/6 um
*     passes refi to the NOR's xi input so that pp's and pn's leading edges coincide (skew_rise in
*     Measured); keepers 0.5/1 um only align the two and hold them.
*   ir 1/2 um drives the latch's clocks (rtr 0.5/1 um), reft's inverter and the latch: off the
*     timing path, so the divider's load and the latch do not move the injection timing; reft 1/2
*     um drives the divider (about 5 fF) and its wire (fan-out about 3).
*   dr: NOR with 3 um NMOS (2 fingers) on r1, so its on-resistance (well under 1 kohm, an
*     estimate) is small against R; PMOS stack 4 um each, only to recharge c within the low
*     phase; enlb's NMOS 1 um only holds dr low.
*   R = rppd 1 x 7.75 um (about 2 kohm; 8.0 um widens pn at fast into the window but costs lock
*   range: see Measured) and C = cap_cmim 2.5 x 2.5 um (9.4 fF) with about 20 fF of
*     u's gate, the rppd's end and wire on c. C is kept small so that the RC's own corner spread
*     (rppd, cap_cmim) and the receiver's slope-dependent delay, both larger at slow than at fast,
*     do not stretch the width's spread past the window.
*   u 4/8 um: the same inverter as i1, driving the width pair as i1 drives the timing pair.
*   width pair: y 3.5/7 um and transmission gate 2.5/5 um (y stronger than in the timing pair, so
*     that x and y come within a few ps of each other: pair_trail in Measured).
*   outputs: NOR NMOS 6 um each (2 fingers), PMOS stack 14 um each (4 fingers): the stack sets
*     pp's rising edge (the injection timing) into the injector's base; xi's PMOS is next to pp
*     (its stack node is precharged through x's PMOS, which is on before every pulse) and x's next
*     to vdd. The stack node jumps only when x falls, after the falling ref edge, while xi is high
*     and its PMOS off, so the kick pushes xi further off and cannot make a runt (ppmax_fall in
*     Measured; compare docs/failures/pulsegen-nor-stack-kick.md). Wider stacks (20 um) did not
*     speed the timing edge and stretched the pulse (docs/failures/pulsegen-nor-pmos-width.md).
*     NAND NMOS stack 8.5 um each (rt's next to pn, y's next to vss, where its source does not
*     move), PMOS 11.5 um (rt) and 11 um (y, the trailing-edge balance).
*   en latch: C2MOS clocked inverter 0.5/0.3 um, output inverter 0.5/1 um, clocked keeper
*     0.3/0.2 um, enlb inverter 0.5/1 um: it only has to settle within a half ref period.
* Junction areas: every MOS is the kit subckt with as/ad/ps/pd left 0 and pre_layout=1, so the kit
*   computes source and drain areas and perimeters from w and ng.
* Wire loads: plain C elements named Cw* (estimated wire, not devices), each a length of Metal1
*   at 0.15 fF/um (the wire table of docs/interfaces.md): ref 10 um (1.5 fF), r0 5 um (0.8 fF),
*   r1 10 um (1.5 fF), refi 20 um (3 fF, it reaches the pair and the transmission gate), refr
*   15 um (2.3 fF), rt, xi, x, y and c 10 um each (1.5 fF), dr 5 um (0.8 fF), u 20 um (3 fF).
*   The pp and pn wires to the injector are emilc_top's (Cwpp, Cwpn), not this block's.
* Devices: 54 MOS, 1 rppd, 1 cap_cmim (plus 12 wire-load capacitors).
*
* Measured (schematic, ngspice 45, the kit's models; loads as benches/blocks/pulsegen_tb.sp gives
* them: today's injector of analog/injector.sp on pp/pn (its two Nx=4 bases are the load), its
* collectors on the ring's stage-1 loads (rppd 2 x 3.7 um) and 60 fF, 8 fF of wire on pp and pn
* (50 um of Metal2 from the wire table), the ref/2 divider and 16 fF of wire on reft; ref 200 MHz
* through 50 ohm with 50 ps edges unless named; widths at vdd/2, edges 20-80 %, delays from ref at
* its half swing to pp at vdd/2):
*   run scripts/devsim benches/blocks/pulsegen_tb.sp CORNER, 2026-12-20, for each of the seven
*   combinations (ss_wcs and ff_bcs carry the sections, temperature and supplies of slow and fast;
*   they gave the same figures as slow and fast to the last digit in a run of this netlist with
*   the deck's pp edges then taken at 20-80 % of vdd, same command and date):
*                           tt     slow   fast   ss_bcs ff_wcs   (ss_wcs = slow, ff_bcs = fast)
*   pp width wpp (ps)       125.6  144.0  101.2  117.6  121.5    limit 94..156 ps
*   pn width wpn (ps)       119.3  147.3  95.5   123.4  115.5
*   pp - pn crossings (ps)  122.0  145.9  97.9   120.8  118.1
*   pp/pn skew rise (ps)    -2.3   1.2    -2.9   0.2    -2.1
*   pp/pn skew fall (ps)    3.9    -2.0   2.8    -5.5   3.9
*   pair_lead / pair_trail  -13/6  -18/7  -9/6   -18/4  -9/6   (ps)
*   pp rise/fall (ps)       38/32  52/41  28/26  45/37  30/27   (20-80 % of pp high)
*   pn 20-80 % rise/fall    30/24  43/34  23/18  40/32  24/20   (ps)
*   pp high / pn low (V)
*                           1.14/-0.02 0.98/-0.01 1.22/-0.02 0.91/-0.01 1.24/-0.02
*   delay ref -> pp (ps)    171    238    130    235    132
*   delay ref -> reft (ps)  96     131    74     131    74
*   vdd power, en = 1 / 0   158/79 140/70 178/92 132/69 186/94   (uW)
*   pulse of edge 6, during which en falls: the same width as edge 4 (within 0.01 ps) everywhere;
*   pp below 17 mV and pn above 1.10 V while en = 0 and after each falling ref edge: no pulse, no
*   runt; the first pulse after en returns has the delay of the others (within 0.02 ps); reft
*   divided by 2: clk's first four periods 9.999..10.017 ns everywhere. pp's swing at ss MOS
*   stays short of vdd (pp high above) because its stacked pull-up is slowest there; pn reaches 0.
* The same runs with the present injector as the load (its predriver's two hv NMOS gates, w=20u
*   l=0.45u, in place of the two Nx=4 HBT bases of the table's runs): scripts/devsim
*   benches/blocks/pulsegen_tb.sp CORNER, 2026-12-20 (tt, slow, fast, ss_bcs, ff_wcs):
*                           tt     slow   fast   ss_bcs ff_wcs
*   pp width wpp (ps)       123.8  143.3  99.8   110.5  122.3    limit 94..156 ps
*   pn width wpn (ps)       115.8  141.3  92.8   116.9  112.9    (pn at fast 1.2 ps under 94; lr 7.75)
*   pp - pn crossings (ps)  119.1  142.0  95.7   114.1  116.9    (what the predriver pair sees)
*   delay ref -> pp (ps)    174    241    133    243    133
*   and the drift deck (pulsegen_coef.sp tt, slow, fast, same date): 9.4, 11.2 and 9.1 ps.
*   pn at fast is 1.2 ps under 30 % of a ring period with lr 7.75 um (the netlist). A trial with lr
*   8.0 um (the same command, 2026-12-20, each corner and combination rerun):
*                           tt     slow   fast   ss_bcs ff_wcs
*   pp width wpp (ps)       127.1  147.5  102.4  114.1  125.3    limit 93.75..156.25 ps
*   pn width wpn (ps)       118.5  144.5  95.0   119.6  115.7
*   pp - pn crossings (ps)  122.1  145.6  98.1   117.1  119.8
*   delay ref -> pp (ps)    174    240    133    243    133
*   drift (pulsegen_coef.sp slow and fast): 11.2 and 9.1 ps (tt not rerun). The window held at
*   every corner and combination, but not at every temperature of the corners' models: slow's
*   at 0 C gave pp 159.8 ps and at 27 C 157.5 ps, fast's at 105 C pn 91.1 ps (pulsegen_coef,
*   nominal vdd). The width spreads over 64 ps across models and temperatures, more than the
*   window's 62.5 ps, so this width path can't hold the window over the whole range. And the
*   wider pulse narrowed the lock range's side above at slow from 1.5 % to 1.4 % (lockrange bench
*   in the CI rehearsal of f78a8ef, 2026-12-20, schematic: +1.5 % unlocked, its periods holding
*   16 and 15 cycles in turn), against the 1.5 % that must be left: so lr stays 7.75 um and pn at
*   fast 1.2 ps under the window (signoff/pending; docs/failures/pulsegen-width-lock-range.md).
* Injection-timing drift (the 12 ps row: for each sign of the 1 % vdd step, max - min of the
*   ref to pp delay over {0, 27, 105 C} x {nominal vdd, the step}; the worse sign), run
*   scripts/devsim benches/blocks/pulsegen_coef.sp CORNER, 2026-12-20 (nine transients a corner,
*   the reference at the corner's nominal vdd):
*                           tt     slow   fast
*   delay 0 / 27 / 105 C    169/171/176  232/233/238  130/131/137   (ps, nominal vdd)
*   105 C minus 0 C (ps)    +6.4   +6.6   +6.9
*   vdd +1 % / -1 % (ps)    -2.4/+2.6    -4.2/+4.5    -1.5/+1.6   (at 27 C)
*   drift (ps)              8.9    11.0   8.5   limit 12 at slow
*   pp width 0 / 105 C      127.3/118.5  156.4/144.0  101.2/95.1   (ps, nominal vdd)
*   The design before this one gave 36.4 ps at slow on the same deck with 6 fF of wire on pp and pn
*   (0 C 754 ps, 105 C 732 ps, -13.2 / +13.8 ps for the steps; same command and date, its netlist
*   as of commit a2bd976).
*   At slow's models the pulse is 156.4 ps wide at 0 C (157.4 ps with vdd -1 %), above the window
*   by 0.4 ps at a temperature the slow corner does not set (slow is 105 C); fast's models at
*   105 C give 95.1 ps (94.5 ps with vdd +1 %).
* Reference edge rate (run scripts/devsim benches/blocks/pulsegen_edge.sp CORNER, 2026-12-20, at
*   tt, slow, fast, ss_bcs, ff_wcs; 10-90 % edges of 0.04, 0.5, 1.0, 1.5 and 2.0 ns, the last a
*   triangle wave): reft is divided by 2 correctly (periods 10.000..10.018 ns) and the pulse is
*   whole at every edge time and corner (pp below 17 mV after each falling edge). pp's width
*   falls as the edge slows: tt 125.6 124.0 121.7 119.6 117.8; slow 144.0 143.0 140.5 138.2 136.0;
*     fast 101.2 99.3 97.2 95.4 93.7; ss_bcs 117.6 116.8 114.5 112.3 110.4; ff_wcs 121.5 119.6
*     117.4 115.6 113.9 ps at 0.04/0.5/1.0/1.5/2.0 ns.
*   At fast the width is 95.4 ps at 1.5 ns edges and 93.7 ps at 2.0 ns (the triangle wave), 0.3 ps
*   under the window there.
*   The delay grows with the edge time (tt: 171, 272, 333, 378, 415 ps; slow: 238, 357, 432, 487,
*     532 ps).
*   The IP therefore needs reference edges of at most 1.5 ns (10-90 %), steady in time, since the
*   injection delay follows them.
* Not simulated: mismatch (the width rests on the RC and on i1 against dr and u; the timing edge
*   on nothing matched), noise and supply ripple on slow reference edges, layout.
.subckt pulsegen vdd vss ref en pp pn reft
.param lr=7.75u rw=1u cm=2.5u

* ---- input buffer: ref -> i0 -> r0 -> i0b -> r1 (true, sharp edges whatever ref's edge);
*      i1 (timing path) r1 -> refi; ir (latch clocks, reft) ref -> refr
xi0n r0 ref vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xi0p r0 ref vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xi0bn r1 r0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xi0bp r1 r0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
Cw_r0 r0 vss 0.8f
Cw_r1 r1 vss 1.5f
xi1n refi r1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xi1p refi r1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xirn refr ref vss vss sg13_lv_nmos w=1u l=0.13u
xirp refr ref vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw_ref ref vss 1.5f
Cw_refi refi vss 3f
Cw_refr refr vss 2.3f
* rtr = INV(refr): true reference for the latch; reft = INV(refr): the port
xrtn rtr refr vss vss sg13_lv_nmos w=0.5u l=0.13u
xrtp rtr refr vdd vdd sg13_lv_pmos w=1u l=0.13u
xitn reft refr vss vss sg13_lv_nmos w=1u l=0.13u
xitp reft refr vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- en latch (C2MOS): transparent while ref is low, holds while ref is high
xl1p l1s en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl2p lx rtr l1s vdd sg13_lv_pmos w=0.5u l=0.13u
xl2n lx refr l1t vss sg13_lv_nmos w=0.3u l=0.13u
xl1n l1t en vss vss sg13_lv_nmos w=0.3u l=0.13u
xl3n enl lx vss vss sg13_lv_nmos w=0.5u l=0.13u
xl3p enl lx vdd vdd sg13_lv_pmos w=1u l=0.13u
xk1p k1s enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk2p lx refr k1s vdd sg13_lv_pmos w=0.3u l=0.13u
xk2n lx rtr k1t vss sg13_lv_nmos w=0.2u l=0.13u
xk1n k1t enl vss vss sg13_lv_nmos w=0.2u l=0.13u

* ---- timing pair from refi: rt = INV(refi) (rises), xi = TG(refi) (falls), cross-coupled
xi2n rt refi vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xi2p rt refi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtgn refi vdd xi vss sg13_lv_nmos w=3u l=0.13u ng=2
xtgp refi vss xi vdd sg13_lv_pmos w=6u l=0.13u ng=2
xkan rt xi vss vss sg13_lv_nmos w=0.5u l=0.13u
xkap rt xi vdd vdd sg13_lv_pmos w=1u l=0.13u
xkbn xi rt vss vss sg13_lv_nmos w=0.5u l=0.13u
xkbp xi rt vdd vdd sg13_lv_pmos w=1u l=0.13u
Cw_rt rt vss 1.5f
Cw_xi xi vss 1.5f

* ---- width path: dr = NOR(r1, enlb) falls on the rising ref edge (in parallel with i1);
*      c = RC of dr
xebn enlb enl vss vss sg13_lv_nmos w=0.5u l=0.13u
xebp enlb enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn1 dr r1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdn2 dr enlb vss vss sg13_lv_nmos w=1u l=0.13u
xdp1 drp enlb vdd vdd sg13_lv_pmos w=4u l=0.13u
xdp2 dr r1 drp vdd sg13_lv_pmos w=4u l=0.13u
Cw_dr dr vss 0.8f
xr1 dr c vss rppd w={rw} l={lr} b=0
xc1 c vss cap_cmim w={cm} l={cm}
Cw_c c vss 1.5f
* receiver u = INV(c) (rises; sized as i1), then the pair y = INV(u) (falls), x = TG(u) (rises)
xun u c vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xup u c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Cw_u u vss 3f
xyn y u vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xyp y u vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xxgn u vdd x vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xxgp u vss x vdd sg13_lv_pmos w=5u l=0.13u ng=2
xkcn y x vss vss sg13_lv_nmos w=0.5u l=0.13u
xkcp y x vdd vdd sg13_lv_pmos w=1u l=0.13u
xkdn x y vss vss sg13_lv_nmos w=0.5u l=0.13u
xkdp x y vdd vdd sg13_lv_pmos w=1u l=0.13u
Cw_x x vss 1.5f
Cw_y y vss 1.5f

* ---- outputs: pp = NOR(xi, x) (xi's PMOS next to pp), pn = NAND(rt, y) (y's NMOS next to vss)
xpa pp xi vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb pp x vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpc ppt x vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xpd pp xi ppt vdd sg13_lv_pmos w=14u l=0.13u ng=4
xna pn rt pnm vss sg13_lv_nmos w=8.5u l=0.13u ng=2
xnb pnm y vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
xnc pn rt vdd vdd sg13_lv_pmos w=11.5u l=0.13u ng=2
xnd pn y vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2
.ends pulsegen
