EMILC injector development bench: the ring's pull-in at +-2 %, the doublet variant
* blocks: bgr pulsegen ring cmldiv2 tspc_div2 emilc_top
* (emilc_top is read for the ring-to-divider wire cw_ring_div; its injector instances are not used)
*
* Usage: scripts/devsim benches/blocks/injector_pull_doublet.sp CORNER   (tt, slow, fast)
*
* benches/blocks/injector_pull.sp with the development variant benches/dev/injector_doublet.sp in
* place of analog/injector.sp (read by .include below); everything else as that deck. The charge
* printed at det = 0 is q1c's (xp) alone; the variant's xn window adds about as much again
* (benches/blocks/injector_charge_doublet.sp).
*
* An estimate of the lock range before the lockrange bench: the main path's front (pulse generator
* with en = 1 from the start, the top level's pp/pn wires, the injector, the ring at the corner's
* preset codes nearest 3.2 GHz, as in injector_soa.sp, its outputs on the top level's wire and two
* dividers, reft into the ref/2 divider), biased by the bandgap. First a free-running run
* (en = 0, 81 ns): f_free, the ring's frequency over 120 cycles from 40 ns, inside the span that
* the injected runs judge (a reference set from the first 15 ns is 0.45 % off the ring there at
* slow with analog/injector.sp of 2026-12-20: docs/failures/lockrange-free-running-drift.md,
* docs/failures/injector-lock-range.md). Then three transients of 16 reference
* periods and 1 ns: the reference at f_free / 16 x (1 + det / 100) for det = 0, +2 and -2, so the
* detuning is from the free-running ring, whatever the injector's load does to its frequency.
* Printed for each reference period k: the phase, the first rising zero crossing of op - on
* after the reference edge, in ring periods, and the times of the 16th and 17th crossings against
* the next reference edge (16 cycles in the period while the 16th comes before it and the 17th
* after). A side holds at 2 % as the lockrange bench judges a lock run (meas/lockmatch.py
* lock_step): the last 4 whole periods each hold 16 cycles and the phase moves by at most 0.01 UI
* from one to the next; a phase that alternates from period to period (a period-two orbit) is
* not held. At det = 0 also: the charge that q1c pulls from xp in period 16, and the harmonics of
* 200 MHz over the last period of the ring's output and of the ring/4 output, each through a
* limiter tanh(v / 50 mV) (as in injector_soa.sp): the spur estimate. Its base is 200 MHz, not the
* reference's f_free / 16, so it is only an estimate where the two are close.
* The ring starts from a 0.5 mA, 100 ps kick out of xp. ref 0..vdd, 50 ps edges, through 50 ohm.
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
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
.save v(op) v(on) v(ref) v(pp) v(vdd) v(d2p) v(d2n) @q.xinj.xq1c.qnpn13g2[ic]
.option method=trap
.control
set noaskquit
set nfreqs=18
set fourgridsize=8000
* the free-running ring (en = 0): its period over 120 cycles from 40 ns, the span whose last
* periods the injected runs judge (the ring's bias settles slowly after its start:
* docs/failures/lockrange-free-running-drift.md); over 32 cycles from 5 ns for comparison
alter ven dc = 0
tran 5p 81n
let ringd = v(op) - v(on)
meas tran te0 when ringd=0 rise=1 td=5n
meas tran te1 when ringd=0 rise=33 td=5n
meas tran tf0 when ringd=0 rise=1 td=40n
meas tran tf1 when ringd=0 rise=121 td=40n
let tfree = (tf1 - tf0) / 120
let f_free_ghz = 1e-9 / tfree
let f_free_early_ghz = 32e-9 / (te1 - te0)
print f_free_ghz f_free_early_ghz
meas tran vdv find v(vdd) at=1n
set tfs = "$&tfree"
set vddv = "$&vdv"
destroy all
foreach dv 0 2 -2
  let perv = 16 * $tfs / (1 + $dv / 100)
  alterparam per=$&perv
  reset
  alter ven dc = $vddv
  let tstop = 2n + 16 * perv
  tran 5p $&tstop
  let ringd = v(op) - v(on)
  let k = 1
  while k < 17
    let tr = 1n + (k - 1) * perv
    let ts = tr + perv
    meas tran ta when ringd=0 rise=1 td=$&tr
    meas tran tb when ringd=0 rise=16 td=$&tr
    meas tran tc when ringd=0 rise=17 td=$&tr
    let tring = (tc - ta) / 16
    let phase_ui = (ta - tr) / tring
    echo det $dv period $&k: phase $&phase_ui UI, 16th ring edge at $&tb, 17th at $&tc, next reference edge at $&ts
    let k = k + 1
  end
  if $dv = 0
    let tq = 1n + 15 * perv
    let tq1 = tq + perv
    meas tran qinj integ @q.xinj.xq1c.qnpn13g2[ic] from=$&tq to=$&tq1
    let q_fc = qinj * 1e15
    print q_fc
    let d2 = v(d2p) - v(d2n)
    let ringl = tanh(ringd / 0.05)
    let d2l = tanh(d2 / 0.05)
    fourier 200e6 ringl d2l
  end
  destroy all
end
.endc
.end
