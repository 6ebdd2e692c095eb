EMILC injector development bench: safe area of the doublet variant in both states, on a whole ring
* blocks: bgr pulsegen ring cmldiv2 tspc_div2 emilc_top
* (emilc_top is read for the ring-to-divider wire cw_ring_div; its injector instances are not used)
*
* Usage: scripts/devsim benches/blocks/injector_soa_doublet.sp CORNER   (tt, slow, fast)
*   then: cat build/dev/injector_soa_doublet.CORNER/deck.sp benches/dev/injector_doublet.sp > D
*         python3 meas/cml_meas.py safe-area D build/dev/injector_soa_doublet.CORNER/injector_soa.txt
*         20e-9 xinj xinji xring
*   (the variant's subcircuit is read by .include, so the safe-area check gets its text appended)
*
* benches/blocks/injector_soa.sp with the development variant benches/dev/injector_doublet.sp in
* place of analog/injector.sp; its extra nodes are saved, q4c (on xn) in place of the dummy q3c.
*
* Circuit: the main path's front as analog/emilc_top.sp holds it (pulse generator with en = 1 from
* the start, the top level's pp/pn wires, the injector xinj on the main ring's stage-1 nodes xp/xn,
* the ring's outputs on the top level's wire and two dividers) and the replica's: a second
* ring, free-running, with the idle copy xinji of the injector (pp = vss, pn = vdd, as emilc_top
* wires it). Both rings at the corner's preset codes nearest 3.2 GHz (tt band 4 fine 79, slow
* band 5 fine 86, fast band 3 fine 60; chosen from vddh, which differs at every corner), biased by
* the bandgap; the other bias outputs into diode-connected loads.
* Stimulus: ref 0..vdd, 200 MHz, 50 ps linear edges, through 50 ohm; first rising edge at 1 ns;
* 16 reference periods (81 ns). Each ring is started by a 0.5 mA, 100 ps current kick out of xp.
* Read: the safe-area check from 20 ns on (every kit transistor of xinj, xinji and xring); the
* deck prints the ring's cycles in each of the last 8 reference periods and the injected charge.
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
vrefs refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref refs ref 50
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
* ---- main path front
xpg vdd 0 ref vdd pp pn reft pulsegen
cwpp pp 0 7f
cwpn pn 0 7f
* the variant, read from its file (the run folder is build/dev/NAME.CORNER)
.include ../../../benches/dev/injector_doublet.sp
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
* ---- replica ring with the idle injector
xinji vddh 0 ib3 0 vdd xpr xnr injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxpr xpr 0 11.2f
cwxxnr xnr 0 11.2f
xringr vddh 0 ib1 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xpr xnr opr onr ring
cwopr opr 0 {cw_ring_div}
cwonr onr 0 {cw_ring_div}
xd1r vddh 0 ib6 opr onr d1pr d1nr cmldiv2
cwd1pr d1pr 0 8f
cwd1nr d1nr 0 8f
* ---- the other bias outputs
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
* ---- ring starts
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
ikickr xpr 0 pulse(0 0.5m 10p 10p 10p 100p 1)
* what the checks read: every node of the injectors' and the main ring's kit transistors, their
* HBT currents, the second divider's outputs (the spur) and the supply current
.save v(ref) v(pp) v(pn) v(xp) v(xn) v(op) v(on) v(xpr) v(xnr) v(opr) v(onr) v(vddh) v(vdd) v(ib0)
+ v(ib2) v(ib3) v(d2p) v(d2n) i(vh) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(xring.b1n0) v(xring.b1n1) v(xring.b1n2) v(xring.b1n3) v(xring.b1n4) v(xring.b1n5)
+ v(xring.b1n6) v(xring.b1p0) v(xring.b1p1) v(xring.b1p2) v(xring.b1p3) v(xring.b1p4)
+ v(xring.b1p5) v(xring.b1p6) v(xring.b2n0) v(xring.b2n1) v(xring.b2n2) v(xring.b2n3)
+ v(xring.b2n4) v(xring.b2n5) v(xring.b2n6) v(xring.b2p0) v(xring.b2p1) v(xring.b2p2)
+ v(xring.b2p3) v(xring.b2p4) v(xring.b2p5) v(xring.b2p6) v(xring.b3n0) v(xring.b3n1)
+ v(xring.b3n2) v(xring.b3n3) v(xring.b3n4) v(xring.b3n5) v(xring.b3n6) v(xring.b3p0)
+ v(xring.b3p1) v(xring.b3p2) v(xring.b3p3) v(xring.b3p4) v(xring.b3p5) v(xring.b3p6)
+ v(xring.b4n0) v(xring.b4n1) v(xring.b4n2) v(xring.b4n3) v(xring.b4n4) v(xring.b4n5)
+ v(xring.b4n6) v(xring.b4p0) v(xring.b4p1) v(xring.b4p2) v(xring.b4p3) v(xring.b4p4)
+ v(xring.b4p5) v(xring.b4p6) v(xring.bt0) v(xring.bt1) v(xring.bt2) v(xring.bt2b0) v(xring.bt3)
+ v(xring.bt4) v(xring.bt4a0) v(xring.bt4b0) v(xring.bt5) v(xring.bt5a0) v(xring.bt6)
+ v(xring.bt6a0) v(xring.bt6a1) v(xring.f0n) v(xring.f0p) v(xring.f0s) v(xring.f1n) v(xring.f1p)
+ v(xring.f1s) v(xring.f2n) v(xring.f2p) v(xring.f2s) v(xring.f3n) v(xring.f3p) v(xring.f3s)
+ v(xring.f4n) v(xring.f4p) v(xring.f4s) v(xring.f5n) v(xring.f5p) v(xring.f5s) v(xring.f6n)
+ v(xring.f6p) v(xring.f6s) v(xring.s2n) v(xring.s2p) v(xring.s3n) v(xring.s3p) v(xring.tl1)
+ v(xring.tl2) v(xring.tl3) v(xring.tl4) v(xring.tm1) v(xring.tm2) v(xring.tm3) v(xring.tm4)
+ v(xring.u10) v(xring.u11) v(xring.u12) v(xring.u13) v(xring.u14) v(xring.u15) v(xring.u16)
+ v(xring.u20) v(xring.u21) v(xring.u22) v(xring.u23) v(xring.u24) v(xring.u25) v(xring.u26)
+ v(xring.u30) v(xring.u31) v(xring.u32) v(xring.u33) v(xring.u34) v(xring.u35) v(xring.u36)
+ v(xring.u40) v(xring.u41) v(xring.u42) v(xring.u43) v(xring.u44) v(xring.u45) v(xring.u46)
+ v(xinj.e) v(xinj.et) v(xinj.g) v(xinj.ba) v(xinj.bc) v(xinj.vr) v(xinj.vt2) v(xinj.sp) v(xinj.sp2)
+ v(xinj.pnd) v(xinj.vtop) v(xinji.e) v(xinji.et) v(xinji.g) v(xinji.ba) v(xinji.bc) v(xinji.vr)
+ v(xinji.vt2) v(xinji.sp) v(xinji.sp2) v(xinji.pnd) v(xinji.vtop)
+ @q.xring.xq1m1.qnpn13g2[ic] @q.xring.xq1m2.qnpn13g2[ic] @q.xring.xq1l1.qnpn13g2[ic]
+ @q.xring.xq1l2.qnpn13g2[ic] @q.xring.xq2m1.qnpn13g2[ic] @q.xring.xq2m2.qnpn13g2[ic]
+ @q.xring.xq2l1.qnpn13g2[ic] @q.xring.xq2l2.qnpn13g2[ic] @q.xring.xq3m1.qnpn13g2[ic]
+ @q.xring.xq3m2.qnpn13g2[ic] @q.xring.xq3l1.qnpn13g2[ic] @q.xring.xq3l2.qnpn13g2[ic]
+ @q.xring.xq4m1.qnpn13g2[ic] @q.xring.xq4m2.qnpn13g2[ic] @q.xring.xq4l1.qnpn13g2[ic]
+ @q.xring.xq4l2.qnpn13g2[ic] @q.xinj.xq1c.qnpn13g2[ic] @q.xinj.xq2.qnpn13g2[ic]
+ @q.xinj.xq4c.qnpn13g2[ic] @q.xinji.xq1c.qnpn13g2[ic] @q.xinji.xq2.qnpn13g2[ic]
+ @q.xinji.xq4c.qnpn13g2[ic]
.option method=trap
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 5p 81n
wrdata injector_soa.txt all
let ringd = v(op) - v(on)
let k = 9
while k < 17
  let tr = 1n + (k - 1) * 5n
  meas tran ta when ringd=0 rise=1 td=$&tr
  let ts = tr + 5n
  meas tran tb when ringd=0 rise=16 td=$&tr
  meas tran tc when ringd=0 rise=17 td=$&tr
  let phase_ui = (ta - tr) / ((tc - ta) / 16)
  echo period $&k: first ring edge $&ta, 16th $&tb, 17th $&tc, ref period ends at $&ts, phase $&phase_ui UI
  let k = k + 1
end
meas tran qinj integ @q.xinj.xq1c.qnpn13g2[ic] from=76n to=81n
meas tran qidle integ @q.xinji.xq1c.qnpn13g2[ic] from=76n to=81n
meas tran qxn integ @q.xinj.xq4c.qnpn13g2[ic] from=76n to=81n
meas tran ivddh avg i(vh) from=71n to=81n
let q_fc = qinj * 1e15
let qidle_fc = qidle * 1e15
let qxn_fc = qxn * 1e15
print q_fc qxn_fc qidle_fc ivddh
* the spur: harmonics of 200 MHz over the last reference period (76 to 81 ns), where the locked
* ring is harmonic 16 with its reference spurs at 15 and 17, and the ring/4 output of the second
* divider harmonic 4 with its spurs at 3 and 5. Each signal first goes through a limiter,
* tanh(v / 50 mV), so that the spectrum is that of its zero crossings (what a converter passes on)
* with its amplitude's ripple removed; the spur is 20 log10 of the larger neighbour over the carrier.
set nfreqs=18
set fourgridsize=8000
let d2 = v(d2p) - v(d2n)
let ringl = tanh(ringd / 0.05)
let d2l = tanh(d2 / 0.05)
fourier 200e6 ringl d2l
.endc
.end
