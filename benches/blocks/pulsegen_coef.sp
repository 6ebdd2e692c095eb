pulsegen delay coefficients: ref -> pp delay and widths at tt for vdd +-1 % and for 0 C and 105 C
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/pulsegen_coef.sp tt   (tt only: its nominal vdd 1.2 V is set below)
* The loads and the reference source are those of pulsegen_tb.sp (50 ps edges); en = 1. One
* ngspice run makes five transients at the corner's process and passives: (vdd, temperature) =
* (nominal, header's), (+1 %, header's), (-1 %, header's), (nominal, 0 C), (nominal, 105 C).
* The injector's and the divider's supplies follow vdd; vddh stays. For each it prints, after
* RESULTS_K (K = 0..4 in the order above; runs 0..2 at the header's 27 C), on the pulse of the
* fourth rising ref edge (16 ns): vdv; dly_ref_pp and dly_ref_pn, ref at vdd/2 to pp rising and to
* pn falling at vdd/2; wpp, wpn, wdiff as in pulsegen_tb.sp.
.param tedge=50p
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {2.5n-tedge} 5n)
rref refs ref 50
ven en 0 {vdd}
xdut vdd vss ref en pp pn reft pulsegen
Cwpp pp vss 6f
Cwpn pn vss 6f
vhi vhi 0 {vddh}
iib vhi ib 50u
xinj vh vss ib pp pn xp xn injector
xrlp vh xp vss rppd w=2u l=2.54u b=0
xrln vh xn vss rppd w=2u l=2.54u b=0
cxp xp vss 60f
cxn xn vss 60f
vdv dvdd 0 {vdd}
Cw_reft reft vss 10f
xdiv dvdd vss reft clk clkb tspc_div2
Cwclk clk vss 10f
.tran 1p 18n 0 1p
.control
* tt only: nominal vdd 1.2 V
let v0 = 1.2
let vs = vector(5)
let ts = vector(5)
let vs[0] = 1
let vs[1] = 1.01
let vs[2] = 0.99
let vs[3] = 1
let vs[4] = 1
let k = 0
while k < 5
  let vk = v0 * vs[k]
  alterparam vdd = $&vk
  reset
  if k = 3
    option temp = 0
  end
  if k = 4
    option temp = 105
  end
  run
  meas tran vdv find v(vdd) at=0.5n
  let hv = vdv/2
  meas tran dly_ref_pp trig v(ref) val=$&hv rise=4 targ v(pp) val=$&hv rise=4
  meas tran dly_ref_pn trig v(ref) val=$&hv rise=4 targ v(pn) val=$&hv fall=4
  meas tran wpp trig v(pp) val=$&hv rise=4 targ v(pp) val=$&hv fall=4
  meas tran wpn trig v(pn) val=$&hv fall=4 targ v(pn) val=$&hv rise=4
  let dpn = v(pp)-v(pn)
  meas tran wdiff trig dpn val=0 rise=4 targ dpn val=0 fall=4
  echo "RESULTS_$&k"
  print vdv dly_ref_pp dly_ref_pn wpp wpn wdiff
  let k = k + 1
end
.endc
.end
