pulsegen node timing: the stage delays of the timing path and the width path, one pulse
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/pulsegen_nodes.sp CORNER   (tt slow fast ss_wcs ss_bcs ff_wcs ff_bcs)
* Loads and reference as in pulsegen_coef.sp (en tied to vdd). One transient of 8 ns; on the
* pulse of the second rising ref edge (6 ns) it prints, after RESULTS, each stage's delay between
* the vdd/2 crossings of its input and output (s):
*   dly             ref to pp rising (the injection timing); wpp, wpn the pp and pn widths
*   d_refi          ref -> refi (i1);  d_rt, d_xi  refi -> rt (inverter), refi -> xi (gate)
*   d_pp, d_pn      xi -> pp rising, rt -> pn falling (the output gates)
*   d_dr            ref -> dr falling (the width path's NOR);  d_c  dr -> c (the RC)
*   d_u             c -> u rising (the receiver on the RC ramp)
*   d_x, d_y        u -> x rising (gate), u -> y falling (inverter)
*   d_ppf, d_pnr    x -> pp falling, y -> pn rising
* The width is d_dr + d_c + d_u + d_x + d_ppf - (d_refi + d_xi + d_pp) for pp.
.param tedge=50p
.param vref0=vdd
.csparam vnom={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
vref refs 0 pulse(0 {vref0} 1n {tedge} {tedge} {2.5n-tedge} 5n)
rref refs ref 50
xdut vdd vss ref vdd pp pn reft pulsegen
Cwpp pp vss 8f
Cwpn pn vss 8f
vhi vhi 0 {vddh}
iib vhi ib 50u
xinj vh vss ib pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp vss 11.2f
cwxxn xn vss 11.2f
* the injector's collectors on the ring's stage-1 loads (analog/ring.sp: rppd w=2u l=3.7u) and
* 60 fF each (an estimate of a ring node: band bank, next stage's bases, wire)
xrlp vh xp vss rppd w=2u l=3.7u b=0
xrln vh xn vss rppd w=2u l=3.7u b=0
cxp xp vss 60f
cxn xn vss 60f
Cw_reft reft vss 16f
xdiv vdd vss reft clk clkb tspc_div2
Cwclk clk vss 10f
.tran 1p 8n 0 1p
.control
run
let hv = 0.5*v(vdd)[0]
meas tran t_ref when v(ref)=$&hv rise=2
meas tran t_refi when v(xdut.refi)=$&hv fall=2
meas tran t_rt when v(xdut.rt)=$&hv rise=2
meas tran t_xi when v(xdut.xi)=$&hv fall=2
meas tran t_pp when v(pp)=$&hv rise=2
meas tran t_pn when v(pn)=$&hv fall=2
meas tran t_dr when v(xdut.dr)=$&hv fall=2
meas tran t_c when v(xdut.c)=$&hv fall=2
meas tran t_u when v(xdut.u)=$&hv rise=2
meas tran t_x when v(xdut.x)=$&hv rise=2
meas tran t_y when v(xdut.y)=$&hv fall=2
meas tran t_ppf when v(pp)=$&hv fall=2
meas tran t_pnr when v(pn)=$&hv rise=2
let d_refi = t_refi - t_ref
let d_rt = t_rt - t_refi
let d_xi = t_xi - t_refi
let d_pp = t_pp - t_xi
let d_pn = t_pn - t_rt
let d_dr = t_dr - t_ref
let d_c = t_c - t_dr
let d_u = t_u - t_c
let d_x = t_x - t_u
let d_y = t_y - t_u
let d_ppf = t_ppf - t_x
let d_pnr = t_pnr - t_y
let dly = t_pp - t_ref
let wpp = t_ppf - t_pp
let wpn = t_pnr - t_pn
echo "RESULTS"
print dly wpp wpn d_refi d_rt d_xi d_pp d_pn d_dr d_c d_u d_x d_y d_ppf d_pnr
.endc
.end
