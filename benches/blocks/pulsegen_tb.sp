pulsegen bench: 200 MHz reference through 50 ohm, en toggled, pp/pn into the injector, reft into ref/2
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/pulsegen_tb.sp CORNER
*   CORNER: tt, slow, fast (the specification's corners) or one of the cross combinations
*   ss_wcs, ss_bcs, ff_wcs, ff_bcs (benches/dev/corner_*.spice). ss_wcs and ff_bcs carry the same
*   model sections, temperature and supplies as slow and fast.
*
* Stimulus (sources outside the block only):
*   ref  0..vdd, 200 MHz, linear edges of tedge (0..100 %, so 10-90 % = 0.8 tedge), through 50 ohm.
*        Rising edges at 1 ns + k * 5 ns (k = 0..10).
*   en   as the logic drives it, changing 150..250 ps after a rising ref edge, through 100 ohm:
*        1 for edges 0..6, falls during the pulse of edge 6 (31 ns), so edges 7 and 8 (36, 41 ns)
*        must give no pulse; rises again during edge 8 (41.15 ns), so the next pulse is at edge 9.
* Loads (each block loaded with its next stage):
*   pp/pn  the injector (analog/injector.sp as it is: steering pair bases), biased with 50 uA into
*          its ib pin from vddh (the bandgap's nominal), its collectors xp/xn on the ring's stage-1
*          load (rppd w=2u l=3.7u to vddh, as in analog/ring.sp) and 60 fF each (an estimate of a
*          ring node: band bank, next stage's bases, wire); plus Cwpp/Cwpn 8 fF, the pulse
*          generator to injector wire (50 um of Metal2 at 0.16 fF/um, the wire table of
*          docs/interfaces.md; emilc_top carries 6 fF there).
*   reft   the ref/2 divider (analog/tspc_div2.sp) and 16 fF of wire (about 100 um of Metal2 at
*          0.16 fF/um, the wire table of docs/interfaces.md; emilc_top carries no wire load on
*          reft); clk carries Cwclk 10 fF as in emilc_top.
*
* Figures (printed after RESULTS), all on the pulse of edge 4 (21 ns) unless named otherwise:
*   dly_ref_pp  ref at vdd/2 (rising) to pp at vdd/2 (rising)
*   wpp, wpn    pp high width and pn low width at vdd/2
*   wdiff       time between the two zero crossings of pp - pn (what the injector pair sees)
*   t_c         ref at vdd/2 to the width path's RC node c (inside the block) falling through vdd/2
*   c_sw        the voltage of c when its receiver's output u rises through vdd/2 (the receiver's
*               effective threshold on the ramp)
*   pair_lead   in the timing pair, the gate-path step (xi falling) minus the inverter-path step
*               (rt rising) at vdd/2; pair_trail the same in the width pair (y falling minus x
*               rising)
*   skew_rise/skew_fall  pp rising minus pn falling, pp falling minus pn rising, at vdd/2
*   tr_pp, tf_pp, tr_pn, tf_pn  20-80 % edges: pn's of vdd, pp's of its own peak pp_hi (pp does
*               not reach 80 % of vdd within the pulse at ss MOS with bcs passives)
*   pp_hi, pn_lo  pp maximum and pn minimum during the pulse
*   ppmax_fall, pnmin_fall  pp maximum and pn minimum after the falling ref edge (23.5..25.9 ns)
*   wpp6        width of the pulse of edge 6, during which en falls (must equal wpp)
*   ppmax_off, pnmin_off  pp maximum and pn minimum while en = 0 (33..45 ns, edges 7 and 8)
*   dly9        delay of the first pulse after en returns (edge 9)
*   dly_ref_reft  ref to reft at vdd/2 (rising edge 4)
*   clk_per_min, clk_per_max  shortest and longest of the four periods between clk's first five
*               rising edges (10 ns each when reft is divided by 2)
*   p_on_uw, p_off_uw  vdd power of the block with en = 1 (11..31 ns) and en = 0 (34..44 ns)
.param tedge=50p
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {2.5n-tedge} 5n)
rref refs ref 50
ven ens 0 pwl(0 {vdd} 31.15n {vdd} 31.25n 0 41.15n 0 41.25n {vdd})
ren ens en 100
xdut vdd vss ref en pp pn reft pulsegen
Cwpp pp vss 8f
Cwpn pn vss 8f
* injector load, as in emilc_top's main path
vhi vhi 0 {vddh}
iib vhi ib 50u
xinj vh vss ib pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp vss 11.2f
cwxxn xn vss 11.2f
xrlp vh xp vss rppd w=2u l=3.7u b=0
xrln vh xn vss rppd w=2u l=3.7u b=0
cxp xp vss 60f
cxn xn vss 60f
* the ref/2 divider on its own supply source, so that vdd's current is the block's alone
vdv dvdd 0 {vdd}
Cw_reft reft vss 16f
xdiv dvdd vss reft clk clkb tspc_div2
Cwclk clk vss 10f
.tran 1p 55n 0 1p
.control
run
meas tran vdv find v(vdd) at=1n
let hv = vdv/2
let l20 = 0.2*vdv
let l80 = 0.8*vdv
meas tran dly_ref_pp trig v(ref) val=$&hv rise=5 targ v(pp) val=$&hv rise=5
meas tran wpp trig v(pp) val=$&hv rise=5 targ v(pp) val=$&hv fall=5
meas tran wpn trig v(pn) val=$&hv fall=5 targ v(pn) val=$&hv rise=5
meas tran t_c trig v(ref) val=$&hv rise=5 targ v(xdut.c) val=$&hv fall=5
meas tran c_sw find v(xdut.c) when v(xdut.u)=$&hv rise=5
meas tran t_rt when v(xdut.rt)=$&hv rise=5
meas tran t_xi when v(xdut.xi)=$&hv fall=5
meas tran t_x when v(xdut.x)=$&hv rise=5
meas tran t_y when v(xdut.y)=$&hv fall=5
let pair_lead = t_xi - t_rt
let pair_trail = t_y - t_x
let dpn = v(pp)-v(pn)
meas tran wdiff trig dpn val=0 rise=5 targ dpn val=0 fall=5
meas tran tppr when v(pp)=$&hv rise=5
meas tran tpnf when v(pn)=$&hv fall=5
meas tran tppf when v(pp)=$&hv fall=5
meas tran tpnr when v(pn)=$&hv rise=5
meas tran tr_pn trig v(pn) val=$&l20 rise=5 targ v(pn) val=$&l80 rise=5
meas tran tf_pn trig v(pn) val=$&l80 fall=5 targ v(pn) val=$&l20 fall=5
meas tran pp_hi max v(pp) from=21n to=22.5n
meas tran pn_lo min v(pn) from=21n to=22.5n
let p20 = 0.2*pp_hi
let p80 = 0.8*pp_hi
meas tran tr_pp trig v(pp) val=$&p20 rise=5 targ v(pp) val=$&p80 rise=5
meas tran tf_pp trig v(pp) val=$&p80 fall=5 targ v(pp) val=$&p20 fall=5
meas tran ppmax_fall max v(pp) from=23.4n to=25.9n
meas tran pnmin_fall min v(pn) from=23.4n to=25.9n
meas tran wpp6 trig v(pp) val=$&hv rise=7 targ v(pp) val=$&hv fall=7
meas tran ppmax_off max v(pp) from=33n to=45n
meas tran pnmin_off min v(pn) from=33n to=45n
meas tran dly9 trig v(ref) val=$&hv rise=10 targ v(pp) val=$&hv rise=8
meas tran dly_ref_reft trig v(ref) val=$&hv rise=5 targ v(reft) val=$&hv rise=5
meas tran tclk1 when v(clk)=$&hv rise=1
meas tran tclk2 when v(clk)=$&hv rise=2
meas tran tclk3 when v(clk)=$&hv rise=3
meas tran tclk4 when v(clk)=$&hv rise=4
meas tran tclk5 when v(clk)=$&hv rise=5
let clk_per_min = min(min(tclk2-tclk1, tclk3-tclk2), min(tclk4-tclk3, tclk5-tclk4))
let clk_per_max = max(max(tclk2-tclk1, tclk3-tclk2), max(tclk4-tclk3, tclk5-tclk4))
meas tran ion avg i(vdd) from=11n to=31n
meas tran ioff avg i(vdd) from=34n to=44n
let skew_rise = tppr - tpnf
let skew_fall = tppf - tpnr
let p_on_uw = -ion*vdv*1e6
let p_off_uw = -ioff*vdv*1e6
echo "RESULTS"
print vdv dly_ref_pp t_c c_sw pair_lead pair_trail wpp wpn wdiff skew_rise skew_fall tr_pp tf_pp tr_pn tf_pn pp_hi pn_lo ppmax_fall pnmin_fall wpp6 ppmax_off pnmin_off dly9 dly_ref_reft clk_per_min clk_per_max p_on_uw p_off_uw
.endc
.end
