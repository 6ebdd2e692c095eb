pulsegen injection-timing drift: ref -> pp delay and widths over 0/27/105 C and vdd +-1 %
* blocks: pulsegen injector tspc_div2
*
* Usage: scripts/devsim benches/blocks/pulsegen_coef.sp CORNER   (tt slow fast ss_wcs ss_bcs ff_wcs ff_bcs)
* The corner's nominal vdd is the header's .param vdd. Loads and the reference
* source are those of pulsegen_tb.sp (ref 0..vdd through 50 ohm, 50 ps 0-100 % edges, the
* reference staying at the corner's nominal vdd as in benches/model.py delay_run, since it comes
* from off-chip); en tied to the block's vdd (as the model bench ties it). The injector, its
* collectors' ring loads and the ref/2 divider are as in pulsegen_tb.sp; the divider's supply
* follows vdd; vddh stays.
* The temperature is set after each reset (docs/failures/pulsegen-coef-temp-reset.md); the run
* log's "Doing analysis at TEMP" lines show it.
* One ngspice run makes nine transients: temperature 0, 27, 105 C (outer) times vdd nominal,
* +1 %, -1 % (inner). For each it prints, after RESULTS_K (K = 3 * it + iv, it = 0..2 for
* 0/27/105 C, iv = 0..2 for nominal/+1 %/-1 %), on the pulse of the fourth rising ref edge (16 ns):
*   vdv          the block's vdd (V)
*   tk           the temperature (C)
*   dly_ref_pp   ref at the reference's half swing (nominal vdd / 2) to pp rising at vdd / 2:
*                the injection timing
*   dly_ref_pn   the same to pn falling at vdd / 2
*   wpp, wpn     pp high width and pn low width at vdd / 2
*   wdiff        time between the two zero crossings of pp - pn
* The drift figure (the specification's 12 ps row) is formed from these nine delays:
*   for each sign s of the vdd step, max - min of dly_ref_pp over {0, 27, 105 C} x {nominal, s};
*   the worse of the two signs. It is printed after DRIFT as drift_p (step +1 %), drift_m (-1 %),
*   drift (the worse), with dt (105 C minus 0 C at nominal vdd) and sp, sm (the steps at 27 C).
.param tedge=50p
.param vref0=vdd
.csparam vnom={vdd}
.save v(ref) v(pp) v(pn) v(vdd)
vdd vdd 0 {vdd}
vss vss 0 0
vh vh 0 {vddh}
vref refs 0 pulse(0 {vref0} 1n {tedge} {tedge} {2.5n-tedge} 5n)
rref refs ref 50
xdut vdd vss ref vdd pp pn reft pulsegen
Cwpp pp vss 8f
Cwpn pn vss 8f
vhi vhi 0 {vddh}
iib vhi ib 50u
xinj vh vss ib pp pn xp xn injector
* the wire from the injector to the ring's stage 1 (analog/emilc_top.sp, cw_inj_ring), outside the drawn injector
cwxxp xp vss 11.2f
cwxxn xn vss 11.2f
* the injector's collectors on the ring's stage-1 loads (analog/ring.sp: rppd w=2u l=3.7u) and
* 60 fF each (an estimate of a ring node: band bank, next stage's bases, wire)
xrlp vh xp vss rppd w=2u l=3.7u b=0
xrln vh xn vss rppd w=2u l=3.7u b=0
cxp xp vss 60f
cxn xn vss 60f
Cw_reft reft vss 16f
xdiv vdd vss reft clk clkb tspc_div2
Cwclk clk vss 10f
.tran 1p 17.5n 0 1p
.control
let v0 = vnom
alterparam vref0 = $&v0
let vs = vector(3)
let vs[0] = 1
let vs[1] = 1.01
let vs[2] = 0.99
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 105
let dl = vector(9)
let hr = v0/2
let it = 0
while it < 3
  let tk = temps[it]
  let iv = 0
  while iv < 3
    let k = 3 * it + iv
    let vk = v0 * vs[iv]
    alterparam vdd = $&vk
    reset
    option temp = $&tk
    run
    meas tran vdv find v(vdd) at=0.5n
    let hv = vdv/2
    meas tran dly_ref_pp trig v(ref) val=$&hr rise=4 targ v(pp) val=$&hv rise=4
    meas tran dly_ref_pn trig v(ref) val=$&hr rise=4 targ v(pn) val=$&hv fall=4
    meas tran wpp trig v(pp) val=$&hv rise=4 targ v(pp) val=$&hv fall=4
    meas tran wpn trig v(pn) val=$&hv fall=4 targ v(pn) val=$&hv rise=4
    let dpn = v(pp)-v(pn)
    meas tran wdiff trig dpn val=0 rise=4 targ dpn val=0 fall=4
    let dl[k] = dly_ref_pp
    echo "RESULTS_$&k"
    print vdv tk dly_ref_pp dly_ref_pn wpp wpn wdiff
    let iv = iv + 1
  end
  let it = it + 1
end
let dp = vector(6)
let dm = vector(6)
let dp[0] = dl[0]
let dp[1] = dl[1]
let dp[2] = dl[3]
let dp[3] = dl[4]
let dp[4] = dl[6]
let dp[5] = dl[7]
let dm[0] = dl[0]
let dm[1] = dl[2]
let dm[2] = dl[3]
let dm[3] = dl[5]
let dm[4] = dl[6]
let dm[5] = dl[8]
let drift_p = vecmax(dp) - vecmin(dp)
let drift_m = vecmax(dm) - vecmin(dm)
let drift = max(drift_p, drift_m)
let dt = dl[6] - dl[0]
let sp = dl[4] - dl[3]
let sm = dl[5] - dl[3]
echo "DRIFT"
print drift_p drift_m drift dt sp sm
.endc
.end
