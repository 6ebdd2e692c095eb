EMILC ring development bench: does the ring deck find its operating point from scratch at one code
* Run: scripts/devsim benches/blocks/ring_op_tb.sp [tt|slow|fast]  (sparse solver; for KLU, as the
* kick bench's sequences and the loop deck use, add a line `.options klu` in front of .control).
* The circuit is ring_tb's (benchlib.RING_CIRCUIT: bandgap bias, idle injector, the wire and the
* first divider on op/on); band and fine code from the .param line below. One 20 ps transient:
* its operating point is the one the tune and kick benches need before every code. Fails
* ("Transient op failed, timestep too small") where ngspice finds none; no .nodeset.
* Measured (schematic, 2026-12-20, codes band/fine 0/0, 4/63, 5/86, 3/60, 7/127, each with the
* sparse solver and with KLU, 10 decks a ring and corner): the ring of 61ce66c (rppd level
* shifters) found all 10 at slow, tt and fast; with the four-inverter fine-bit drivers of
* docs/failures/ring-fine-step-kick.md 5 (attempt 3) and 2 (attempt 4) at slow, 7 and 9 at tt, 9
* (attempt 4) at fast (docs/failures/ring-fine-driver-chain-op.md). The ring with its fine DAC
* in the local 1.2 V domain (lv drivers on vdl, 2026-12-21, the same ten decks a corner through
* scripts/devsim): 10 of 10 at tt, slow and fast.
.param band=0 fine=0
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
print v(op) v(on)
.endc
.end
