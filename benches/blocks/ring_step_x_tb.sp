EMILC ring development bench: the fine-bit lines' edges at a code step, free-running extracted ring
* Run: make layout, then scripts/devsim benches/blocks/ring_step_x_tb.sp [tt|slow|fast]
* The same deck as ring_step_tb.sp on the drawn ring: its extraction with the parallel fingers
* merged (build/extracted/ring.merged.spice, made by make layout) in place of analog/ring.sp; it
* also prints each pin's crossing of vdd/2 (pJsS, ps after the step's start).
* blocks: bgr injector cmldiv2 emilc_top pulsegen cml2cmos spine tspc_div2
* The ring in the loads of benchlib.RING_CIRCUIT (bandgap bias, an idle injector, the
* ring-to-divider wire and the first divider), band 4, started by a 100 ps kick. The fine code
* steps 63 -> 64 at 2 ns, 64 -> 63 at 4 ns, 63 -> 79 at 6 ns (not measured), 79 -> 81 at 8 ns and
* 81 -> 79 at 10 ns, each bit from a PWL source with a 50 ps edge through 1 kohm (as the kick
* bench). Printed: for each bit j and
* step, the time from the step's start to the crossing of the bit's steering gate lines fjp and
* fjn (ps); and the vddh current with the code held (the drivers' static current is in it).
.include ../../extracted/ring.merged.spice
vh vddh 0 {vddh}
vl vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
* fine code: 63 (0..2n) 64 (2..4n) 63 (4..6n) 79 = 1001111 (6..8n) 81 = 1010001 (8..10n) 79 (10n..)
.param e=50p
* bits 0..3: 1, 0 at 2n, 1 at 4n; bits 1..3 also 0 at 8n, 1 at 10n
vb0 b0 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd})
vb1 b1 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 8n {vdd} {8n+e} 0 10n 0 {10n+e} {vdd})
vb2 b2 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 8n {vdd} {8n+e} 0 10n 0 {10n+e} {vdd})
vb3 b3 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 8n {vdd} {8n+e} 0 10n 0 {10n+e} {vdd})
* bit 4: 1 (63), 0 (64), 1 (63), 0 (79), 1 (81), 0 (79); bit 5: 1, 0, 1, 0 from 6n; bit 6: 0, 1, 0, 1 from 6n
vb4 b4 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 6n {vdd} {6n+e} 0 8n 0 {8n+e} {vdd} 10n {vdd} {10n+e} 0)
vb5 b5 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 6n {vdd} {6n+e} 0)
vb6 b6 0 pwl(0 0 2n 0 {2n+e} {vdd} 4n {vdd} {4n+e} 0 6n 0 {6n+e} {vdd})
rb0 b0 f0 1k
rb1 b1 f1 1k
rb2 b2 f2 1k
rb3 b3 f3 1k
rb4 b4 f4 1k
rb5 b5 f5 1k
rb6 b6 f6 1k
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
.options klu
.control
set num_threads=1
tran 5p 12n
* per bit j and step at S ns: dJsS = the time (ps after the step's start) at which fjp and fjn cross
let df0 = v(xring.f0p) - v(xring.f0n)
let df1 = v(xring.f1p) - v(xring.f1n)
let df2 = v(xring.f2p) - v(xring.f2n)
let df3 = v(xring.f3p) - v(xring.f3n)
let df4 = v(xring.f4p) - v(xring.f4n)
let df5 = v(xring.f5p) - v(xring.f5n)
let df6 = v(xring.f6p) - v(xring.f6n)
meas tran t0s2 when df0=0 cross=1 from=2n to=3.9n
let d0s2 = (t0s2 - 2n)*1e12
meas tran t0s4 when df0=0 cross=1 from=4n to=5.9n
let d0s4 = (t0s4 - 4n)*1e12
meas tran t1s2 when df1=0 cross=1 from=2n to=3.9n
let d1s2 = (t1s2 - 2n)*1e12
meas tran t1s4 when df1=0 cross=1 from=4n to=5.9n
let d1s4 = (t1s4 - 4n)*1e12
meas tran t1s8 when df1=0 cross=1 from=8n to=9.9n
let d1s8 = (t1s8 - 8n)*1e12
meas tran t1s10 when df1=0 cross=1 from=10n to=11.9n
let d1s10 = (t1s10 - 10n)*1e12
meas tran t2s2 when df2=0 cross=1 from=2n to=3.9n
let d2s2 = (t2s2 - 2n)*1e12
meas tran t2s4 when df2=0 cross=1 from=4n to=5.9n
let d2s4 = (t2s4 - 4n)*1e12
meas tran t2s8 when df2=0 cross=1 from=8n to=9.9n
let d2s8 = (t2s8 - 8n)*1e12
meas tran t2s10 when df2=0 cross=1 from=10n to=11.9n
let d2s10 = (t2s10 - 10n)*1e12
meas tran t3s2 when df3=0 cross=1 from=2n to=3.9n
let d3s2 = (t3s2 - 2n)*1e12
meas tran t3s4 when df3=0 cross=1 from=4n to=5.9n
let d3s4 = (t3s4 - 4n)*1e12
meas tran t3s8 when df3=0 cross=1 from=8n to=9.9n
let d3s8 = (t3s8 - 8n)*1e12
meas tran t3s10 when df3=0 cross=1 from=10n to=11.9n
let d3s10 = (t3s10 - 10n)*1e12
meas tran t4s2 when df4=0 cross=1 from=2n to=3.9n
let d4s2 = (t4s2 - 2n)*1e12
meas tran t4s4 when df4=0 cross=1 from=4n to=5.9n
let d4s4 = (t4s4 - 4n)*1e12
meas tran t4s8 when df4=0 cross=1 from=8n to=9.9n
let d4s8 = (t4s8 - 8n)*1e12
meas tran t4s10 when df4=0 cross=1 from=10n to=11.9n
let d4s10 = (t4s10 - 10n)*1e12
meas tran t5s2 when df5=0 cross=1 from=2n to=3.9n
let d5s2 = (t5s2 - 2n)*1e12
meas tran t5s4 when df5=0 cross=1 from=4n to=5.9n
let d5s4 = (t5s4 - 4n)*1e12
meas tran t6s2 when df6=0 cross=1 from=2n to=3.9n
let d6s2 = (t6s2 - 2n)*1e12
meas tran t6s4 when df6=0 cross=1 from=4n to=5.9n
let d6s4 = (t6s4 - 4n)*1e12
print d0s2 d0s4 d1s2 d1s4 d1s8 d1s10 d2s2 d2s4 d2s8 d2s10 d3s2 d3s4 d3s8 d3s10 d4s2 d4s4 d4s8 d4s10 d5s2 d5s4 d6s2 d6s4
meas tran q0s2 when v(f0)={vdd/2} cross=1 from=2n to=3.9n
let p0s2 = (q0s2 - 2n)*1e12
meas tran q0s4 when v(f0)={vdd/2} cross=1 from=4n to=5.9n
let p0s4 = (q0s4 - 4n)*1e12
meas tran q1s2 when v(f1)={vdd/2} cross=1 from=2n to=3.9n
let p1s2 = (q1s2 - 2n)*1e12
meas tran q1s4 when v(f1)={vdd/2} cross=1 from=4n to=5.9n
let p1s4 = (q1s4 - 4n)*1e12
meas tran q1s8 when v(f1)={vdd/2} cross=1 from=8n to=9.9n
let p1s8 = (q1s8 - 8n)*1e12
meas tran q1s10 when v(f1)={vdd/2} cross=1 from=10n to=11.9n
let p1s10 = (q1s10 - 10n)*1e12
meas tran q2s2 when v(f2)={vdd/2} cross=1 from=2n to=3.9n
let p2s2 = (q2s2 - 2n)*1e12
meas tran q2s4 when v(f2)={vdd/2} cross=1 from=4n to=5.9n
let p2s4 = (q2s4 - 4n)*1e12
meas tran q2s8 when v(f2)={vdd/2} cross=1 from=8n to=9.9n
let p2s8 = (q2s8 - 8n)*1e12
meas tran q2s10 when v(f2)={vdd/2} cross=1 from=10n to=11.9n
let p2s10 = (q2s10 - 10n)*1e12
meas tran q3s2 when v(f3)={vdd/2} cross=1 from=2n to=3.9n
let p3s2 = (q3s2 - 2n)*1e12
meas tran q3s4 when v(f3)={vdd/2} cross=1 from=4n to=5.9n
let p3s4 = (q3s4 - 4n)*1e12
meas tran q3s8 when v(f3)={vdd/2} cross=1 from=8n to=9.9n
let p3s8 = (q3s8 - 8n)*1e12
meas tran q3s10 when v(f3)={vdd/2} cross=1 from=10n to=11.9n
let p3s10 = (q3s10 - 10n)*1e12
meas tran q4s2 when v(f4)={vdd/2} cross=1 from=2n to=3.9n
let p4s2 = (q4s2 - 2n)*1e12
meas tran q4s4 when v(f4)={vdd/2} cross=1 from=4n to=5.9n
let p4s4 = (q4s4 - 4n)*1e12
meas tran q4s8 when v(f4)={vdd/2} cross=1 from=8n to=9.9n
let p4s8 = (q4s8 - 8n)*1e12
meas tran q4s10 when v(f4)={vdd/2} cross=1 from=10n to=11.9n
let p4s10 = (q4s10 - 10n)*1e12
meas tran q5s2 when v(f5)={vdd/2} cross=1 from=2n to=3.9n
let p5s2 = (q5s2 - 2n)*1e12
meas tran q5s4 when v(f5)={vdd/2} cross=1 from=4n to=5.9n
let p5s4 = (q5s4 - 4n)*1e12
meas tran q6s2 when v(f6)={vdd/2} cross=1 from=2n to=3.9n
let p6s2 = (q6s2 - 2n)*1e12
meas tran q6s4 when v(f6)={vdd/2} cross=1 from=4n to=5.9n
let p6s4 = (q6s4 - 4n)*1e12
print p0s2 p0s4 p1s2 p1s4 p1s8 p1s10 p2s2 p2s4 p2s8 p2s10 p3s2 p3s4 p3s8 p3s10 p4s2 p4s4 p4s8 p4s10 p5s2 p5s4 p6s2 p6s4
meas tran ivddh avg i(vh) from=1.5n to=1.95n
.endc
.end
