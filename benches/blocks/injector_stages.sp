EMILC injector development bench: every ring stage's output while injected at +2 %, one run
*
* Usage: scripts/devsim benches/blocks/injector_stages.sp CORNER   (written for slow)
*
* The circuit of benches/blocks/injector_pull.sp (every block of analog/ is read), with the
* reference at f_free / 16 x 1.02 for the f_free that injector_pull.sp printed at slow with
* analog/injector.sp of 2026-12-20 (3.2556092791 GHz, over 120 cycles from 40 ns): one transient
* of 12 reference periods, no free-running run first. Written: diag.txt (wrdata) with ref, pp,
* the four stage outputs (xp/xn, xring.s2p/s2n, xring.s3p/s3n, op/on) and q1c's collector
* current, from which the rising and falling zero crossings of each stage's difference are read
* (how short a half-cycle the kick leaves at stage 1, and whether stages 2 to 4 pass it). The
* period-two orbit of the pull deck's +2 % run shows in periods 10 and 11 (44 to 54 ns, inside
* the span that f_free was taken from). Another design or corner needs its own f_free here.
.param per=5n
.param band={vddh > 2.55 ? 3 : (vddh < 2.45 ? 5 : 4)}
.param fine={vddh > 2.55 ? 60 : (vddh < 2.45 ? 86 : 79)}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param f0={fine-2*floor(fine/2)} f1={floor(fine/2)-2*floor(fine/4)} f2={floor(fine/4)-2*floor(fine/8)}
.param f3={floor(fine/8)-2*floor(fine/16)} f4={floor(fine/16)-2*floor(fine/32)}
.param f5={floor(fine/32)-2*floor(fine/64)} f6={floor(fine/64)}
vh vddh 0 {vddh}
vl vdd 0 {vdd}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}
vf5 f5 0 {f5*vdd}
vf6 f6 0 {f6*vdd}
vrefs refs 0 pulse(0 {vdd} 1n 50p 50p {per/2 - 50p} {per})
rref refs ref 50
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
ven en 0 {vdd}
xpg vdd 0 ref en pp pn reft pulsegen
cwpp pp 0 7f
cwpn pn 0 7f
xinj vddh 0 ib2 pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp 0 11.2f
cwxxn xn 0 11.2f
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
cwop op 0 {cw_ring_div}
cwon on 0 {cw_ring_div}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cwd1p d1p 0 5f
cwd1n d1n 0 5f
xd2 vddh 0 ib5 d1p d1n d2p d2n cmldiv2
cwd2p d2p 0 8f
cwd2n d2n 0 8f
xtref vdd 0 reft clk clkb tspc_div2
cwclk clk 0 10f
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
.save v(op) v(on) v(ref) v(pp) v(xp) v(xn) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n) @q.xinj.xq1c.qnpn13g2[ic]
.option method=trap
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* f_free of the run injector_pull.slow of 2026-12-20 (3.2556092791 GHz), det = +2 %
let perv = 16 / (3.2556092791e9 * 1.02)
alterparam per=$&perv
reset
let tstop = 1n + 12 * perv
tran 5p $&tstop
wrdata diag.txt v(ref) v(pp) v(xp) v(xn) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n) v(op) v(on) @q.xinj.xq1c.qnpn13g2[ic]
.endc
.end
