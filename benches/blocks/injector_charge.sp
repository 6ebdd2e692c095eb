EMILC injector development bench: charge pulled from xp by one reference pulse
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/injector_charge.sp CORNER
*   CORNER: tt, slow, fast, or a cross combination ss_bcs, ff_wcs (benches/dev/corner_*.spice)
*
* The measurement that the drawn injector's locked row describes (inj_charge_extracted): one
* reference pulse from the pulse generator's schematic (pp/pn at the corner's vdd, through the top
* level's 7 fF wires), the injector biased with 50 uA into ib from vddh (the bandgap's nominal;
* ideal here, a bench source outside the block), and xp and xn each held near the ring's stage-1
* mid level through the ring's load resistance and capacitance: the ring's load rppd (w=2u l=3.7u,
* as analog/ring.sp) from a source at vddh - 0.22 V (the middle of the stage's 0.43 V DC swing),
* and 60 fF to vss (an estimate of a stage-1 node: band bank, next stage's bases, wire, as
* benches/blocks/pulsegen_tb.sp takes it).
* Stimulus: ref 0..vdd, 200 MHz, 50 ps linear edges, through 50 ohm; rising edges at 1, 6, 11 ns.
* Printed: q_fc, the charge of q1c's collector current (the current out of xp) over the third
*   reference period (11 to 16 ns); qn_fc the same for the dummy q3c on xn (it must be ~0);
*   wpp_ps, the width of pp at vdd/2; share, that width over one 3.2 GHz ring period (312.5 ps);
*   dxp_mv, the largest dip of xp under its rest level during the pulse; i_vddh the mean
*   vddh current over the third period.
vh vddh 0 {vddh}
vl vdd 0 {vdd}
vm mid 0 {vddh - 0.22}
vrefs refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref refs ref 50
iib vddh ib 50u
xpg vdd 0 ref vdd pp pn reft pulsegen
cwpp pp 0 7f
cwpn pn 0 7f
xinj vddh 0 ib pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp 0 11.2f
cwxxn xn 0 11.2f
xlp mid xp 0 rppd w=2u l=3.7u b=0
xln mid xn 0 rppd w=2u l=3.7u b=0
cnp xp 0 60f
cnn xn 0 60f
xtref vdd 0 reft clk clkb tspc_div2
cwclk clk 0 10f
.save v(ref) v(pp) v(pn) v(xp) v(xn) v(mid) v(vdd) i(vh) v(xinj.ba) v(xinj.bb) v(xinj.e) v(xinj.vtop)
+ v(xinj.sp) v(xinj.boff) v(xinj.et) @q.xinj.xq1c.qnpn13g2[ic] @q.xinj.xq3c.qnpn13g2[ic]
.option method=trap
.control
set noaskquit
tran 1p 16n
set wr_singlescale
set wr_vecnames
wrdata injector_charge.txt v(pp) v(pn) v(xp) v(xn) v(xinj.ba) v(xinj.bb) v(xinj.e) v(xinj.vtop) v(xinj.sp) v(xinj.boff) v(xinj.et) @q.xinj.xq1c.qnpn13g2[ic]
meas tran vdv find v(vdd) at=1n
let hv = vdv / 2
meas tran q integ @q.xinj.xq1c.qnpn13g2[ic] from=11n to=16n
meas tran qn integ @q.xinj.xq3c.qnpn13g2[ic] from=11n to=16n
meas tran wpp trig v(pp) val=$&hv rise=3 targ v(pp) val=$&hv fall=3
meas tran xrest find v(xp) at=10.9n
meas tran xlow min v(xp) from=11n to=12n
meas tran ivddh avg i(vh) from=11n to=16n
let q_fc = q * 1e15
let qn_fc = qn * 1e15
let wpp_ps = wpp * 1e12
let share = wpp / 312.5p
let dxp_mv = (xrest - xlow) * 1e3
let i_vddh_ma = -ivddh * 1e3
print q_fc qn_fc wpp_ps share dxp_mv i_vddh_ma
.endc
.end
