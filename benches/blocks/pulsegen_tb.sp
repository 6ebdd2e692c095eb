pulsegen bench: 200 MHz reference through 50 ohm, en toggled, pp/pn into npn13G2 Nx=4 bases
* blocks: pulsegen
* Supplies from the corner header's {vdd} (block) and {vddh} (load collectors only).
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
* Reference: 200 MHz, 0..vdd, 50 ps edges (0..100 %), through a 50 ohm source resistance.
* Rising edges at 1 ns + k * 5 ns (k = 0..10).
vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref refs ref 50
* en (as the logic drives it, changing just after a ref edge, here 150..250 ps after it):
* 1 for edges 0..6, falls during the pulse of edge 6 (31 ns), so edges 7 and 8 (36, 41 ns) must
* give no pulse; it rises again during edge 8 (41.15 ns), so the first new pulse is at edge 9.
ven ens 0 pwl(0 {vdd} 31.15n {vdd} 31.25n 0 41.15n 0 41.25n {vdd})
ren ens en 100
xdut vdd vss ref en pp pn pulsegen
* Loads: each of pp and pn drives the base of an npn13G2 Nx=4 (collector at vddh, emitter through
* 1 kohm of rppd to ground: its base presents 8..17 fF, measured by .ac at 100 MHz at tt from
* 0 to 1.2 V of base bias), plus 12 fF cparasitic standing for the injector pair's Miller charge
* (its collector sits on a ring node, not on a source) and its base wire: about 25 fF in all.
xqp vh pp ep 0 npn13G2 Nx=4
xrp ep 0 0 rppd w=1u l=3.85u b=0
xcp pp 0 cparasitic c=12f
xqn vh pn en2 0 npn13G2 Nx=4
xrn en2 0 0 rppd w=1u l=3.85u b=0
xcn pn 0 cparasitic c=12f
.tran 1p 55n 0 1p
.control
run
meas tran vdv find v(vdd) at=1n
let hv = vdv/2
let l20 = 0.2*vdv
let l80 = 0.8*vdv
* the pulse of edge 4 (21 ns): width, complement width, delay, edges
meas tran dly_ref_pp trig v(ref) val=$&hv rise=5 targ v(pp) val=$&hv rise=5
meas tran wpp trig v(pp) val=$&hv rise=5 targ v(pp) val=$&hv fall=5
meas tran wpn trig v(pn) val=$&hv fall=5 targ v(pn) val=$&hv rise=5
meas tran tppr when v(pp)=$&hv rise=5
meas tran tpnf when v(pn)=$&hv fall=5
meas tran tppf when v(pp)=$&hv fall=5
meas tran tpnr when v(pn)=$&hv rise=5
let dpn = v(pp)-v(pn)
meas tran vxr find v(pp) when dpn=0 rise=5
meas tran vxf find v(pp) when dpn=0 fall=5
meas tran tr_pp trig v(pp) val=$&l20 rise=5 targ v(pp) val=$&l80 rise=5
meas tran tf_pp trig v(pp) val=$&l80 fall=5 targ v(pp) val=$&l20 fall=5
meas tran tr_pn trig v(pn) val=$&l20 rise=5 targ v(pn) val=$&l80 rise=5
meas tran tf_pn trig v(pn) val=$&l80 fall=5 targ v(pn) val=$&l20 fall=5
* levels during the pulse, and after the falling ref edge of the same period (23.5 ns): no pulse
meas tran pp_hi max v(pp) from=21n to=22n
meas tran pn_lo min v(pn) from=21n to=22n
meas tran ppmax_fall max v(pp) from=23.4n to=25.9n
meas tran pnmin_fall min v(pn) from=23.4n to=25.9n
* the pulse of edge 6 (31 ns), during which en falls: it must be whole
meas tran wpp6 trig v(pp) val=$&hv rise=7 targ v(pp) val=$&hv fall=7
* en = 0 over edges 7 and 8: pp stays low, pn high
meas tran ppmax_off max v(pp) from=33n to=45n
meas tran pnmin_off min v(pn) from=33n to=45n
* first pulse after en returns (edge 9, 46 ns)
meas tran dly9 trig v(ref) val=$&hv rise=10 targ v(pp) val=$&hv rise=8
* power from vdd over four periods with en = 1 and two with en = 0
meas tran ion avg i(vdd) from=11n to=31n
meas tran ioff avg i(vdd) from=34n to=44n
let skew_rise = tppr - tpnf
let skew_fall = tppf - tpnr
let p_on_uw = -ion*vdv*1e6
let p_off_uw = -ioff*vdv*1e6
echo "RESULTS"
print vdv dly_ref_pp wpp wpn skew_rise skew_fall vxr vxf tr_pp tf_pp tr_pn tf_pn pp_hi pn_lo ppmax_fall pnmin_fall wpp6 ppmax_off pnmin_off dly9 p_on_uw p_off_uw
.endc
.end
