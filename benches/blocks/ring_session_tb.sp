EMILC ring development bench: eight codes in one ngspice session, each found from the last
* Run: scripts/devsim benches/blocks/ring_session_tb.sp [tt|slow|fast]  (sparse solver; for KLU add
* a line `.options klu` in front of .control).
* The circuit is ring_op_tb's (benchlib.RING_CIRCUIT). The first code comes from the .param line;
* then the band and fine sources are altered between transients (band/fine 4/63, 4/64, 4/79, 5/63,
* 5/79, 5/86, 3/60, 2/67), the way bench tune and the kick bench's free run change codes within one
* session; each 20 ps transient computes its own operating point, with no .nodeset. Prints `found
* B/F` for each code whose operating point ngspice found; ngspice stops with "Transient op
* failed" at the first it does not find (devsim then fails).
.param band=4 fine=63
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
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
xinj vddh 0 ib2 0 vdd xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp 0 11.2f
cwxxn xn 0 11.2f
cwop op 0 {cw_ring_div}
cwon on 0 {cw_ring_div}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 8f
cw1n d1n 0 8f
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
.control
set num_threads=1
tran 5p 20p
let vx = v(vdd)[length(v(vdd))-1]
setplot const
let vx = tran1.vx
echo found 4/63
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $&vx
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = $&vx
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 4/64 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $&vx
alter vf0 dc = $&vx
alter vf1 dc = $&vx
alter vf2 dc = $&vx
alter vf3 dc = $&vx
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = $&vx
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 4/79 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = $&vx
alter vc1 dc = 0
alter vc2 dc = $&vx
alter vf0 dc = $&vx
alter vf1 dc = $&vx
alter vf2 dc = $&vx
alter vf3 dc = $&vx
alter vf4 dc = $&vx
alter vf5 dc = $&vx
alter vf6 dc = 0
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 5/63 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = $&vx
alter vc1 dc = 0
alter vc2 dc = $&vx
alter vf0 dc = $&vx
alter vf1 dc = $&vx
alter vf2 dc = $&vx
alter vf3 dc = $&vx
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = $&vx
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 5/79 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = $&vx
alter vc1 dc = 0
alter vc2 dc = $&vx
alter vf0 dc = 0
alter vf1 dc = $&vx
alter vf2 dc = $&vx
alter vf3 dc = 0
alter vf4 dc = $&vx
alter vf5 dc = 0
alter vf6 dc = $&vx
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 5/86 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = $&vx
alter vc1 dc = $&vx
alter vc2 dc = 0
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = $&vx
alter vf3 dc = $&vx
alter vf4 dc = $&vx
alter vf5 dc = $&vx
alter vf6 dc = 0
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 3/60 with f6 = $&f6v V, c2 = $&c2v V
alter vc0 dc = 0
alter vc1 dc = $&vx
alter vc2 dc = 0
alter vf0 dc = $&vx
alter vf1 dc = $&vx
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = $&vx
tran 5p 20p
let f6v = v(f6)[0]
let c2v = v(c2)[0]
echo found 2/67 with f6 = $&f6v V, c2 = $&c2v V
.endc
.end
