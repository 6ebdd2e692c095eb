* EMILC top level: every analog block wired as the specification's block diagram shows.
* Included by decks (never listed as a cell); the logic drives the codes and inj_en from outside.
*
* Ports: vddh vdd vss ref inj_en cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 cr0 cr1 cr2 fr0 fr1 fr2 fr3 fr4 fr5 fr6
*        t0 t1 t2 t3 t4 t5 t6 t7 ckm ckr clk vbg
*
* Main path:    ref -> pulsegen (en = inj_en) -> injector -> main ring (codes cm, fm)
*               ring -> cmldiv2 -> cmldiv2 -> cml2cmos -> spine (t0..t7)
*                                               cml2cmos -> tspc_div2 x3 -> ckm (ring/32)
* Replica path: replica ring (codes cr, fr), free-running, with an idle injector (pp low, pn high)
*               for the same loading and the same current -> cmldiv2 -> cmldiv2 -> cml2cmos
*               -> tspc_div2 x3 -> ckr (ring/32)
* Logic clock:  pulsegen reft (the buffered reference) -> tspc_div2 -> clk (ref/2)
* Bias:         bgr ib0 main ring, ib1 replica ring, ib2 main injector, ib3 replica injector,
*               ib4/ib5 main dividers, ib6/ib7 replica dividers, ib8 main converter,
*               ib9 replica converter, ib10/ib11 spare into diode-connected dummy loads.
*
* Estimated wire loads between blocks (plain capacitors, named Cw...), each a length times its
* layer's figure in the wire table of docs/interfaces.md (Metal2 0.16 fF/um, Metal3 0.14 fF/um):
* ring outputs to the first divider, 60 um of Metal3 = 8.4 fF a side, the parameter cw_ring_div
* below; divider to divider and divider to converter, 40 um of Metal3 = 5.6 fF a side; converter
* to spine and first TSPC stage, 60 um of Metal3 = 8.4 fF; pulse generator to injector, 50 um of
* Metal3 = 7 fF a line; TSPC chain, 20 um of Metal2 = 3.2 fF a link; ckm, ckr and clk to the
* logic's edge, 100 um of Metal2 = 16 fF each. (These were 5, 7, 6, 2.5 and 10 fF, from figures
* of 0.1 to 0.125 fF/um, 10 to 40 % under the table, before the table was made the one source.)
*
* The ring's output wire is one parameter, defined here outside the subcircuit: every deck that
* includes this file (benches/benchlib.py RING_CIRCUIT for the tune bench and the loop's code
* search, and this top level) loads the ring's op/on with the same estimate. Benches that copy a
* part of the top level read the other estimates from here (benchlib.top_wire_load).
.param cw_ring_div=8.4f
* The wire from each injector to its ring's stage 1 (xp, xn), 80 um of Metal3 at 0.14 fF/um =
* 11.2 fF a side, also one parameter defined here: the injector is drawn and extracted (its own
* wires are in its extracted netlist), and this wire lies between the two blocks. Every deck that
* holds an injector and a ring loads xp/xn with it (benches/benchlib.py RING_CIRCUIT and
* INJECTED_RING_CIRCUIT, the match and lockrange benches' decks, bench ringx).
.param cw_inj_ring=11.2f
*
.subckt emilc_top vddh vdd vss ref inj_en cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 cr0 cr1 cr2
+ fr0 fr1 fr2 fr3 fr4 fr5 fr6 t0 t1 t2 t3 t4 t5 t6 t7 ckm ckr clk vbg
xbgr vddh vss vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* spare bias outputs: diode-connected hv NMOS dummies, so the bandgap's outputs all carry 50 uA
xd10 ib10 ib10 vss vss sg13_hv_nmos w=4u l=1u m=10
xd11 ib11 ib11 vss vss sg13_hv_nmos w=4u l=1u m=10
*
* ---- main path
xpg vdd vss ref inj_en pp pn reft pulsegen
Cwpp pp vss 7f
Cwpn pn vss 7f
xinjm vddh vss ib2 pp pn xpm xnm injector
Cwxpm xpm vss {cw_inj_ring}
Cwxnm xnm vss {cw_inj_ring}
xringm vddh vss ib0 cm0 cm1 cm2 fm0 fm1 fm2 fm3 fm4 fm5 fm6 xpm xnm opm onm ring
Cwopm opm vss {cw_ring_div}
Cwonm onm vss {cw_ring_div}
xdm1 vddh vss ib4 opm onm d1pm d1nm cmldiv2
Cwd1pm d1pm vss 5.6f
Cwd1nm d1nm vss 5.6f
xdm2 vddh vss ib5 d1pm d1nm d2pm d2nm cmldiv2
Cwd2pm d2pm vss 5.6f
Cwd2nm d2nm vss 5.6f
xcvm vddh vdd vss ib8 d2pm d2nm ck4m cml2cmos
Cwck4m ck4m vss 8.4f
xspine vdd vss ck4m t0 t1 t2 t3 t4 t5 t6 t7 spine
xtm1 vdd vss ck4m q1m q1mb tspc_div2
Cwq1m q1m vss 3.2f
xtm2 vdd vss q1m q2m q2mb tspc_div2
Cwq2m q2m vss 3.2f
xtm3 vdd vss q2m ckm ckmb tspc_div2
Cwckm ckm vss 16f
*
* ---- replica path (free-running; its injector idles with pp low and pn high)
xinjr vddh vss ib3 vss vdd xpr xnr injector
Cwxpr xpr vss {cw_inj_ring}
Cwxnr xnr vss {cw_inj_ring}
xringr vddh vss ib1 cr0 cr1 cr2 fr0 fr1 fr2 fr3 fr4 fr5 fr6 xpr xnr opr onr ring
Cwopr opr vss {cw_ring_div}
Cwonr onr vss {cw_ring_div}
xdr1 vddh vss ib6 opr onr d1pr d1nr cmldiv2
Cwd1pr d1pr vss 5.6f
Cwd1nr d1nr vss 5.6f
xdr2 vddh vss ib7 d1pr d1nr d2pr d2nr cmldiv2
Cwd2pr d2pr vss 5.6f
Cwd2nr d2nr vss 5.6f
xcvr vddh vdd vss ib9 d2pr d2nr ck4r cml2cmos
Cwck4r ck4r vss 8.4f
xtr1 vdd vss ck4r q1r q1rb tspc_div2
Cwq1r q1r vss 3.2f
xtr2 vdd vss q1r q2r q2rb tspc_div2
Cwq2r q2r vss 3.2f
xtr3 vdd vss q2r ckr ckrb tspc_div2
Cwckr ckr vss 16f
*
* ---- logic clock: ref / 2
xtref vdd vss reft clk clkb tspc_div2
Cwclk clk vss 16f
.ends emilc_top
