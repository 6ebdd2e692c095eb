* EMILC injector: HBT current injector that realigns the ring on each reference edge.
*
* Ports: vddh vss ib pp pn xp xn
*   ib     50 uA from the bandgap into rppd rb and the diode-connected lv NMOS mref (V(ib) about
*          0.52 V, inside the bandgap's 0.4 to 1.8 V compliance; docs/failures/injector-ib-compliance.md)
*   pp/pn  complementary 0 / vdd CMOS pulse from the pulse generator (pp high for 0.33 to 0.46 of a
*          3.2 GHz ring period after each rising ref edge; pp low, pn high while idle), onto the
*          gates of the predriver pair
*   xp/xn  the ring's stage-1 outputs: the injector pulls current out of xp during the pulse and
*          leaves both nodes alone otherwise; xn carries a matched dummy
*
* Choice of method (Section 3.2.1 of the thesis "A Clock Multiplier Based on an Injection Locked
* Ring Oscillator" weighs the integer injection methods by spur, power and PVT immunity):
* - Output shorting (a pass device across xp/xn during a narrow pulse): least power, but its
*   strength follows the pulse width, which needs calibration; the pulse generator's width moves
*   from 98 to 156 ps over the corners and cross combinations.
* - Pulse injection window (the reference drives the stage's nodes during a window): better PVT
*   immunity for more power. A current pulse of a bandgap-referenced tail is this family: its
*   charge is I x width with I set by vbg/R, so the realignment follows the width alone.
* - Edge replacement (a MUX, here: steering stage 1's own tail so that the reference edge replaces
*   the ring's): independent of the width and PVT-robust, but the thesis gives it high reference
*   spurs and power, and it changes the ring's stage 1 and its ports (analog/ring.sp). Weighed,
*   not built here.
* - Switched capacitors: width-insensitive, spurs from switch mismatch.
* Taken: the current-pulse window with a bandgap-referenced tail, trading power (2.7 mA from vddh,
* about 6.7 mW at tt, for each of the two copies) for strength and PVT immunity; the spur is what
* this trade costs (Measured).
* A kick without a common-mode step is not possible within these ports: an npn only sinks, so
* pulling xp and lifting xn at once needs a source above vddh, and a pair that pulls the two
* nodes apart symmetrically needs a standing current in both while idle (at least the kick's
* size: 1 mA would move stage 1's levels by 0.5 V and saturate its HBTs, and the block must
* leave xp and xn alone while idle). The kick therefore stays single-sided on xp, with a
* matched dummy on xn; what is made cleaner is its timing (a CML predriver switches it in about
* 40 ps, its idle leak is a few nA) and the devices' safe area.
*
* Topology:
* - Steering pair: npn13G2 q1c (collector xp, base ba) and q2 (collector vddh, base bb) on a
*   common emitter node e. The tail is the lv NMOS mirror mt (a mirror of ib) under a 400 ohm
*   rppd rt, which takes up about 0.8 V of the 1.5 to 1.7 V at e (a Vbe under vddh), so that
*   mt stays an lv device inside its 1.32 V (its drain at most 0.77 V, Measured) and saturated.
*   (q1c keeps the name the lockrange bench reads for the injected current.)
* - Predriver: an hv NMOS pair mna (gate pn, drain ba) / mnb (gate pp, drain bb) on the lv NMOS
*   tail mtp (8 units of ib: 0.4 mA), rppd loads rla/rlb from vtop; vtop sits a few tens of mV
*   under vddh (rcm carries the predriver's 0.4 mA; cap_cmim cv holds it). While idle (pn high) ba is
*   pulled 0.42 to 0.45 V under vtop and bb sits at vtop, so q2 takes the tail; during the
*   pulse ba rises to vtop and bb falls, and q1c pulls the tail current out of xp.
*   The higher base is at vtop in both states, so e does not step between them (the tail's
*   large drain capacitance is behind rt in any case).
* - Dummy: q3c, the same HBT on xn with its base and emitter on e (off), so that xn carries the
*   collector-base and collector-substrate junctions that q1c puts on xp. The replica ring
*   carries an idle copy of this block (pp = vss, pn = vdd in emilc_top) for equal loading and
*   equal current.
* - Safe area: every HBT's collector-emitter voltage is at most vddh - e, about Vbe plus the few
*   tens of mV across rcm, in both states; no node floats (docs/failures/injector-safe-area.md).
*   The emitter level also bounds the kick's depth: q1c saturates once xp is about 0.1 V over
*   e (in the charge run xp's lowest is about 1.0 V under vddh). A draft with vtop 0.3 V lower
*   let the kick go about 0.1 V deeper for 3 to 5 % more charge; it gave the ring's stage-2 HBTs
*   the same VCE (1.13 V at fast) and the same spur, and its own HBTs up to 1.30 V.
*
* Sizes and why:
* - Tail 2.0 mA at tt (mt: 40 units of the 50 uA reference): 200 to 209 fC a pulse (Measured),
*   about 1.6 times the 122 to 132 fC of the injector of 2026-12-19, whose lock range at slow was
*   1.0 % above and 1.5 % below, aimed at a lock range of at least 2 % on each side; the kick's
*   depth (above) limits how much of the tail's charge reaches xp.
* - mt, mref, mtp: lv NMOS w=10u l=0.5u per unit (about 50 uA each): mref's small Vgs (0.37 V)
*   leaves mtp's drain room under the predriver pair at slow; l=0.5u for ratio accuracy.
* - rt: rppd w=8u l=11.8u (about 400 ohm; 0.25 mA per um of width at 2 mA): 0.8 V at tt.
* - q1c, q2, q3c: npn13G2 Nx=2: 1.0 mA per emitter at 2 mA (under the kit's 3 mA per Nx, near
*   the peak of fT), and half the collector junctions on xp of the earlier Nx=4 cascode (every
*   fF on xp/xn costs the ring top frequency).
* - Predriver loads rla, rlb: rppd w=1u l=4.7u (about 1.25 kohm): 0.4 mA x 1.25 kohm gives the
*   0.45 V swing that keeps q1c's idle leak at a few nA at 105 C (exp(-0.42 V / 32.6 mV) of the
*   tail) and an RC of about 40 ps on ba.
* - mna, mnb: hv NMOS (their drains sit near vddh) w=20u l=0.45u, wide so that their Vgs at
*   0.4 mA leaves mtp some drain voltage at slow (vdd 1.14 V at 105 C; there mtp still runs near
*   triode, with its drain at 0.11 V: the swing is 0.42 V there, 0.45 V at fast).
* - rcm: rppd w=4u l=1u (about 0.1 kohm with its heads): a few tens of mV from vddh to vtop, so
*   that e sits a Vbe under vddh: the kick stops near vddh - 0.8 V (Safe area above) and no HBT
*   sees more than about 1 V. It is kept (rather than vtop on vddh) so that the predriver's
*   current has its own path with cv (cap_cmim 12 x 12 um, 216 fF) across it.
* - Junction areas: the kit's MOS subcircuit computes them from w and ng (pre_layout=1).
* - Wire loads: none in the block, which is drawn (layout/injector.py) and extracted: the
*   estimated wire from the injector to the ring's stage 1 (80 um of Metal3 at 0.14 fF/um, the wire
*   table of docs/interfaces.md: 11.2 fF on each of xp and xn, Cwp/Cwn until 2026-12-20) lies
*   between blocks and belongs to the top level.
*
* Measured (schematic, ngspice 45 with the kit's models and the 11.2 fF wire loads Cwp/Cwn then in
* the block):
* Charge per pulse (scripts/devsim benches/blocks/injector_charge.sp CORNER, 2026-12-20; the
*   locked row's measurement: one pulse of the pulse generator's schematic, xp/xn held near the
*   stage-1 mid level through the ring's load rppd and 60 fF):
*                          tt      slow    fast
*   charge out of xp (fC)  208.9   206.1   200.4
*   pp width (ps)          121.4   144.0   104.2
*   share of a 3.2 GHz ring period (312.5 ps)
*                          0.388   0.461   0.334
*   xp's dip under its rest level (mV)
*                          810     755     825
*   vddh current (mA)      2.69    2.48    2.93   (50 uA into ib included): 6.7 mW at tt
*   The cross combinations were run on the draft with vtop 0.3 V lower (same date): ss_bcs
*   157.2 fC with a 92.3 ps pulse (0.295 of a ring period), ff_wcs 268.0 fC with 146.4 ps.
* Pull-in and spur (scripts/devsim benches/blocks/injector_pull.sp slow, 2026-12-20): the ring at
*   the slow preset codes of the injector of 2026-12-19 (band 5, fine 86). An earlier version of
*   that deck set the reference from the free-running frequency over 5 to 15 ns (3.2401 GHz), but
*   the ring runs 0.45 % faster by 40 ns, where lock is judged; its runs below marked "earlier
*   deck" were therefore detuned by about +1.55 % and -2.45 %, not +-2 %, and its spur estimates
*   take a 200 MHz base against a reference near 203.5 MHz (rough figures only).
*   Earlier deck: det = 0 locked; spur estimate at ring/4 -24.8 dBc at slow, -26.8 dBc at tt
*   (harmonic 5). "+2 %" (+1.55 %): 16 ring cycles in every period, the phase alternating from
*   period to period (0.861 / 0.905 UI in periods 14 and 15); "-2 %" (-2.45 %): locked.
*   The deck as it is now (the free-running frequency over 120 cycles from 40 ns, 3.2556 GHz;
*   same date): det = 0 locked at 0.073 UI; -2 % locked (0.586 UI, 0.0015 to 0.0022 UI a period);
*   +2 % not held: the phase alternates 0.27 / 0.35 UI and only every other period holds 16
*   cycles. The lockrange bench at slow: 1.5 % above, 1.6 % below (README). What bounds the side
*   above (a half-cycle of stage 1 shortened below what stage 2 passes) is in
*   docs/failures/injector-lock-range.md, with two kick shapes tried on scratch copies.
* Ring top frequency (band 7, fine 127 at slow; the circuit of benches/blocks/ring_tb.sp at that
*   code, a scratch copy of the deck, 2026-12-20, on the draft with vtop 0.3 V lower, whose
*   junctions on xp/xn are the same): 4.185 GHz at 105 C, against 4.132 GHz with the injector of
*   2026-12-19.
* Safe area (scripts/devsim benches/blocks/injector_soa.sp CORNER, then python3 meas/cml_meas.py
*   safe-area on its deck.sp and injector_soa.txt from 20 ns, instances xinj xinji xring;
*   2026-12-20): the injector pulsing on the main ring (injected at 200 MHz, which with this
*   injector is about 1 % under the ring's free-running frequency / 16, so every reference period
*   realigns it hard) and its idle copy on the free-running replica; out_of_rating 0 at every
*   corner:
*                                    tt      slow    fast
*   injector VCE max, pulsing (V)    1.081   1.001   1.125   (q2; q1c 0.912 / 0.855 / 0.919)
*   injector VCE max, idle copy (V)  0.921   0.873   0.934   (q2)
*   injector Ic per Nx max (mA)      1.33    1.12    1.59    (q2, pulsing)
*   ring VCE max (V)                 1.119   1.078   1.127   (stage 2's q2m1, whose base is xp)
*   charge out of xp in the last period (fC)
*                                    228.2   222.6   230.2   (idle copy 0.06 / 0.63 / 0.05)
*   q1c saturates softly at the bottom of each kick (VCE down to 0.09 V, VBC up to 0.85 V at
*   fast). MOS: hv at most 2.79 V (mnb, drain to bulk, fast; rating 3.3 V), lv at most 0.77 V (mt,
*   drain to source, fast; rating 1.32 V). Not met: the ring's own HBTs, at most 0.95 V when it
*   runs free, reach 1.08 to 1.13 V here: the kick's common-mode step pulls both stage-1 nodes
*   low at once and stage 2's tail node with them (docs/failures/injector-safe-area.md).
*
.subckt injector vddh vss ib pp pn xp xn
xrb ib g vss rppd w=1u l=11.5u b=0
xmref g g vss vss sg13_lv_nmos w=10u l=0.5u m=1
* HBT steering pair and its tail
xmt et g vss vss sg13_lv_nmos w=10u l=0.5u m=40
xrt e et vss rppd w=8u l=11.8u b=0
xq1c xp ba e vss npn13G2 Nx=2
xq2 vddh bb e vss npn13G2 Nx=2
xq3c xn e e vss npn13G2 Nx=2
* predriver: hv NMOS pair on pp/pn, rppd loads from vtop
xrcm vddh vtop vss rppd w=4u l=1u b=0
xcv vtop vss cap_cmim w=12u l=12u
xrla vtop ba vss rppd w=1u l=4.7u b=0
xrlb vtop bb vss rppd w=1u l=4.7u b=0
xmna ba pn sp vss sg13_hv_nmos w=20u l=0.45u
xmnb bb pp sp vss sg13_hv_nmos w=20u l=0.45u
xmtp sp g vss vss sg13_lv_nmos w=10u l=0.5u m=8
* the mirror row's dummies (layout/injector.py): one finger at each end of the row and one left of
* mref, gate, source, drain and body on vss; one right of mref, which shares mref's drain stripe
* (g), its gate, source and body on vss. All are off (gate at vss) and carry no current but the
* last one's leak out of g: 3.9 nA at tt, 23.9 nA at slow, 4.6 nA at fast with 0.4 V on its drain,
* at most 0.05 % of ib (scripts/devsim on a scratch deck of that device alone, 2026-12-21, model).
* Why dummies: every finger of the mirror then has a gate finger on both sides (the same
* surroundings), so that the 1:40:8 ratios do not depend on where a finger sits in the row.
xmdum vss vss vss vss sg13_lv_nmos w=10u l=0.5u m=3
xmdg g vss vss vss sg13_lv_nmos w=10u l=0.5u m=1
.ends injector
