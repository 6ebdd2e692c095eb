pulsegen reference edge-rate deck: slow reference edges, pulse and ref/2 checked at each
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/pulsegen_edge.sp CORNER   (tt slow fast ss_wcs ss_bcs ff_wcs ff_bcs)
* The loads and the reference source are those of pulsegen_tb.sp; en = 1 throughout. One ngspice
* run steps the reference's 10-90 % edge time (linear edges of tedge = e1090 / 0.8) through
* 0.04 (the 50 ps edge of pulsegen_tb.sp), 0.5, 1.0, 1.5 and 2.0 ns; 2.0 ns is the slowest edge a
* 200 MHz reference can have (a triangle wave). For each it prints, after RESULTS_K:
*   e1090       the edge time of the step (s)
*   wpp, wdiff  pp width at vdd/2 and the pp - pn crossing width, pulse of the fourth rising
*               ref edge (16 ns)
*   dly_ref_pp  ref at vdd/2 to pp at vdd/2, same edge
*   tr_reft     reft 20-80 % rise time, same edge
*   clk_per_min, clk_per_max  shortest and longest period between clk's rising edges 1..4
*               (10 ns each when reft is divided by 2)
*   ppmax_fall  pp maximum after the falling ref edge of the same period (no second pulse)
.param tedge=50p
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {2.5n-tedge} 5n)
rref refs ref 50
ven en 0 {vdd}
xdut vdd vss ref en pp pn reft pulsegen
Cwpp pp vss 8f
Cwpn pn vss 8f
vhi vhi 0 {vddh}
iib vhi ib 50u
xinj vh vss ib pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp vss 11.2f
cwxxn xn vss 11.2f
xrlp vh xp vss rppd w=2u l=3.7u b=0
xrln vh xn vss rppd w=2u l=3.7u b=0
cxp xp vss 60f
cxn xn vss 60f
vdv dvdd 0 {vdd}
Cw_reft reft vss 16f
xdiv dvdd vss reft clk clkb tspc_div2
Cwclk clk vss 10f
.tran 1p 33n 0 1p
.control
let edges = vector(5)
let edges[0] = 40p
let edges[1] = 0.5n
let edges[2] = 1.0n
let edges[3] = 1.5n
let edges[4] = 2.0n
let k = 0
while k < 5
  let te = edges[k] / 0.8
  alterparam tedge = $&te
  reset
  run
  meas tran vdv find v(vdd) at=0.5n
  let hv = vdv/2
  let l20 = 0.2*vdv
  let l80 = 0.8*vdv
  meas tran wpp trig v(pp) val=$&hv rise=4 targ v(pp) val=$&hv fall=4
  let dpn = v(pp)-v(pn)
  meas tran wdiff trig dpn val=0 rise=4 targ dpn val=0 fall=4
  meas tran dly_ref_pp trig v(ref) val=$&hv rise=4 targ v(pp) val=$&hv rise=4
  meas tran tr_reft trig v(reft) val=$&l20 rise=4 targ v(reft) val=$&l80 rise=4
  meas tran tclk1 when v(clk)=$&hv rise=1
  meas tran tclk2 when v(clk)=$&hv rise=2
  meas tran tclk3 when v(clk)=$&hv rise=3
  meas tran tclk4 when v(clk)=$&hv rise=4
  let clk_per_min = min(min(tclk2-tclk1, tclk3-tclk2), tclk4-tclk3)
  let clk_per_max = max(max(tclk2-tclk1, tclk3-tclk2), tclk4-tclk3)
  meas tran ppmax_fall max v(pp) from=18.6n to=21n
  let e1090 = edges[k]
  echo "RESULTS_$&k"
  print e1090 wpp wdiff dly_ref_pp tr_reft clk_per_min clk_per_max ppmax_fall
  let k = k + 1
end
.endc
.end
