EMILC ring development bench: free-running frequency at one band and fine code, at 0, 27 and 105 C
* Run: scripts/devsim benches/blocks/ring_tb.sp [tt|slow|fast]  (every block of analog/ is read,
* so the top level's wire estimate cw_ring_div is the one analog/emilc_top.sp defines).
* The ring sits in the loads of benchlib.RING_CIRCUIT (the tune bench's): biased by the bandgap,
* an idle injector on xp/xn, the ring-to-divider wire and the first divider on op/on, the
* divider's outputs carrying 8 fF. Band and fine code are fixed (.param band, fine below); only
* the temperature changes between the three transients, so the printed frequencies give the
* ring's temperature coefficient at that code, bandgap bias included (its current is vbg/R on
* rppd, so the ring's swing I*R stays put). Each transient starts the ring with a 100 ps kick and
* measures four cycles after 1.5 ns; also printed: the swing at op and the vddh current at 27 C.
.param band=4 fine=64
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
option temp=0
tran 5p 5.2n
let ringd = v(op) - v(on)
meas tran ta0 when ringd=0 rise=1 td=1.5n
meas tran tb0 when ringd=0 rise=5 td=1.5n
let f_ghz_0c = 4 / (tb0 - ta0) / 1e9
print f_ghz_0c
destroy all
option temp=27
tran 5p 5.2n
let ringd = v(op) - v(on)
meas tran ta27 when ringd=0 rise=1 td=1.5n
meas tran tb27 when ringd=0 rise=5 td=1.5n
let f_ghz_27c = 4 / (tb27 - ta27) / 1e9
print f_ghz_27c
meas tran vmax max v(op) from=1.5n to=5.2n
meas tran vmin min v(op) from=1.5n to=5.2n
meas tran ivddh avg i(vh) from=1.5n to=5.2n
destroy all
option temp=105
tran 5p 5.2n
let ringd = v(op) - v(on)
meas tran ta105 when ringd=0 rise=1 td=1.5n
meas tran tb105 when ringd=0 rise=5 td=1.5n
let f_ghz_105c = 4 / (tb105 - ta105) / 1e9
print f_ghz_105c
.endc
.end
