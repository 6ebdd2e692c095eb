spine development bench: duty, skew, edges and power at the eight taps
* blocks: spine
*
* The spine is driven as it is in the chip: a CMOS inverter-like driver (a kit-device inverter
* pair, Wn 1u/4u, Wp = 2.4 Wn, standing in for the CML-to-CMOS converter's output) fed by an
* ideal PULSE source through 50 ohm with 50 ps edges. The taps carry their own wire and receiver
* loads inside the spine. The spine has its own supply source (Vsp), so power_mw is the spine's
* with its tap loads; the driver stand-in is fed from Vdr.
* Runs: 800 MHz and 600 MHz at 50 % input duty, 450 MHz and 1.1 GHz (the band the spine must
* pass), 800 MHz at 48 % and 52 % input duty (duty error pass-through), then 800 MHz with the
* spine's own supply (Vsp) 1 % low and 1 % high (tags 8009 and 8011; the driver stays at vdd):
* vdd_sens_ps_per_pct = (insertion at -1 %) - (insertion at +1 %), halved: the insertion delay's
* slope against the spine's vdd (the change for a 1 % drop alone is insertion_ps_8009 minus
* insertion_ps_800).
* Every figure is measured at vdd/2 over three periods after two periods of settling:
*   duty_tK_F (%) , duty_min/max_F , dduty_max_F = largest |tap duty - in duty| (points),
*   dly_tK_F = rising edge at tap K minus rising edge at `in` (ps), skew_ps_F = max - min,
*   tr_max_F / tf_max_F = slowest 20-80 % rise / fall over the taps (ps), power_mw_F.
* A small fan-out-of-4 inverter chain for each of three P/N ratios (1.75, 2.0, 2.4; DUT Wn 2u)
* gives tphl/tplh of an sg13_lv inverter, measured in the first run.
* Mismatch is not run here: the corner header chooses the model sections, and this deck may not
* load models itself (spine.sp's header gives the scratch mismatch runs and their figures).
* Usage: scripts/devsim benches/blocks/spine_tb.sp tt   (also slow, fast)

.param per=1.25n duty=0.5 vsc=1

Vsp vdd 0 {vdd*vsc}
Vdr vdr 0 {vdd}

* ---- clock source and the converter stand-in (inverter pair)
Vclk src 0 PULSE(0 {vdd} 0.2n 50p 50p {duty*per-50p} {per})
Rs src d0 50
XD1N d1 d0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XD1P d1 d0 vdr vdr sg13_lv_pmos w=2.4u l=0.13u ng=1
XD2N in d1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XD2P in d1 vdr vdr sg13_lv_pmos w=9.6u l=0.13u ng=4

* ---- device under test
XS vdd 0 in t0 t1 t2 t3 t4 t5 t6 t7 spine

* ---- P/N ratio chains (Wp/Wn = 1.75, 2.0, 2.4; finger width <= 2.5 um):
*      shaping inverter (Wn 0.5u) -> DUT (Wn 2u) -> FO4 load (Wn 8u) -> its FO4 load (32u)
Vpn pa 0 PULSE(0 {vdd} 0.2n 50p 50p 0.95n 2n)
XP1AN pb1 pa 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1AP pb1 pa vdr vdr sg13_lv_pmos w=0.875u l=0.13u ng=1
XP1BN pc1 pb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP1BP pc1 pb1 vdr vdr sg13_lv_pmos w=3.5u l=0.13u ng=2
XP1CN pd1 pc1 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XP1CP pd1 pc1 vdr vdr sg13_lv_pmos w=14u l=0.13u ng=6
XP1DN pe1 pd1 0 0 sg13_lv_nmos w=32u l=0.13u ng=13
XP1DP pe1 pd1 vdr vdr sg13_lv_pmos w=56u l=0.13u ng=23
XP2AN pb2 pa 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2AP pb2 pa vdr vdr sg13_lv_pmos w=1u l=0.13u ng=1
XP2BN pc2 pb2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP2BP pc2 pb2 vdr vdr sg13_lv_pmos w=4u l=0.13u ng=2
XP2CN pd2 pc2 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XP2CP pd2 pc2 vdr vdr sg13_lv_pmos w=16u l=0.13u ng=7
XP2DN pe2 pd2 0 0 sg13_lv_nmos w=32u l=0.13u ng=13
XP2DP pe2 pd2 vdr vdr sg13_lv_pmos w=64u l=0.13u ng=26
XP3AN pb3 pa 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3AP pb3 pa vdr vdr sg13_lv_pmos w=1.2u l=0.13u ng=1
XP3BN pc3 pb3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP3BP pc3 pb3 vdr vdr sg13_lv_pmos w=4.8u l=0.13u ng=2
XP3CN pd3 pc3 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XP3CP pd3 pc3 vdr vdr sg13_lv_pmos w=19.2u l=0.13u ng=8
XP3DN pe3 pd3 0 0 sg13_lv_nmos w=32u l=0.13u ng=13
XP3DP pe3 pd3 vdr vdr sg13_lv_pmos w=76.8u l=0.13u ng=31

.control
* run list: frequency (MHz) and input duty
let flist = vector(8)
let dlist = vector(8)
let slist = 1 + 0*vector(8)
let flist[0] = 800
let dlist[0] = 0.50
let flist[1] = 600
let dlist[1] = 0.50
let flist[2] = 450
let dlist[2] = 0.50
let flist[3] = 1100
let dlist[3] = 0.50
let flist[4] = 800
let dlist[4] = 0.48
let flist[5] = 800
let dlist[5] = 0.52
let flist[6] = 800
let dlist[6] = 0.50
let slist[6] = 0.99
let flist[7] = 800
let dlist[7] = 0.50
let slist[7] = 1.01
let nrun = 8
let irun = 0
while irun < nrun
  let fmhz = flist[irun]
  let dut = dlist[irun]
  let perv = 1e-6/fmhz
  alterparam per = $&perv
  alterparam duty = $&dut
  let sc = slist[irun]
  alterparam vsc = $&sc
  reset
  let tstop = 0.2e-9 + 6*perv
  tran 2p $&tstop
  let vd = v(vdd)[0]
  let h = vd/2
  * `in` is driven from Vdr, which stays at vdd when the spine's own supply is scaled
  let hin = v(vdr)[0]/2
  let lo = 0.2*vd
  let hi = 0.8*vd
  let tm = 0.2e-9 + 2*perv - 0.25*perv
  let tag = fmhz
  if dut < 0.49
    let tag = fmhz*10 + 48
  end
  if dut > 0.51
    let tag = fmhz*10 + 52
  end
  if sc < 0.995
    let tag = fmhz*10 + 9
  end
  if sc > 1.005
    let tag = fmhz*10 + 11
  end
  * reference: `in`, three periods
  meas tran in_r1 when v(in)=$&hin rise=1 td=$&tm
  meas tran in_r4 when v(in)=$&hin rise=4 td=$&tm
  meas tran in_f1 when v(in)=$&hin fall=1 td=$&in_r1
  meas tran in_f2 when v(in)=$&hin fall=2 td=$&in_r1
  meas tran in_f3 when v(in)=$&hin fall=3 td=$&in_r1
  meas tran in_r2 when v(in)=$&hin rise=2 td=$&tm
  meas tran in_r3 when v(in)=$&hin rise=3 td=$&tm
  let duty_in = 100*((in_f1-in_r1)+(in_f2-in_r2)+(in_f3-in_r3))/(in_r4-in_r1)
  echo "duty_in_$&tag = $&duty_in"
  let dmin = 100
  let dmax = 0
  let ddmax = 0
  let dlmin = 1e6
  let dlmax = -1
  let trmax = 0
  let tfmax = 0
  foreach k 0 1 2 3 4 5 6 7
    meas tran r1 when v(t$k)=$&h rise=1 td=$&in_r1
    meas tran r2 when v(t$k)=$&h rise=2 td=$&in_r1
    meas tran r3 when v(t$k)=$&h rise=3 td=$&in_r1
    meas tran r4 when v(t$k)=$&h rise=4 td=$&in_r1
    meas tran f1 when v(t$k)=$&h fall=1 td=$&r1
    meas tran f2 when v(t$k)=$&h fall=2 td=$&r1
    meas tran f3 when v(t$k)=$&h fall=3 td=$&r1
    let dk = 100*((f1-r1)+(f2-r2)+(f3-r3))/(r4-r1)
    let dl = (r1-in_r1)*1e12
    let tw = r2 - 150e-12
    meas tran a20 when v(t$k)=$&lo rise=1 td=$&tw
    meas tran a80 when v(t$k)=$&hi rise=1 td=$&tw
    let tw = f2 - 150e-12
    meas tran b80 when v(t$k)=$&hi fall=1 td=$&tw
    meas tran b20 when v(t$k)=$&lo fall=1 td=$&tw
    let trk = (a80-a20)*1e12
    let tfk = (b20-b80)*1e12
    echo "duty_t{$k}_$&tag = $&dk"
    echo "dly_t{$k}_$&tag = $&dl"
    if dk < dmin
      let dmin = dk
    end
    if dk > dmax
      let dmax = dk
    end
    if abs(dk - duty_in) > ddmax
      let ddmax = abs(dk - duty_in)
    end
    if dl < dlmin
      let dlmin = dl
    end
    if dl > dlmax
      let dlmax = dl
    end
    if trk > trmax
      let trmax = trk
    end
    if tfk > tfmax
      let tfmax = tfk
    end
  end
  let skew = dlmax - dlmin
  meas tran isp avg i(vsp) from=$&in_r1 to=$&in_r4
  let pmw = -isp*vd*1000
  echo "duty_min_$&tag = $&dmin"
  echo "duty_max_$&tag = $&dmax"
  echo "dduty_max_$&tag = $&ddmax"
  echo "skew_ps_$&tag = $&skew"
  echo "insertion_ps_$&tag = $&dlmin"
  echo "tr_max_ps_$&tag = $&trmax"
  echo "tf_max_ps_$&tag = $&tfmax"
  echo "power_mw_$&tag = $&pmw"
  if irun = 0
    * in-situ delays of the tap-0 output inverter (h0 -> k0) and the P/N ratio chains
    meas tran tphl_tb trig v(xs.h0) val=$&h rise=1 td=$&in_r1 targ v(xs.k0) val=$&h fall=1 td=$&in_r1
    meas tran tplh_tb trig v(xs.h0) val=$&h fall=1 td=$&in_r1 targ v(xs.k0) val=$&h rise=1 td=$&in_r1
    let a = tphl_tb*1e12
    let b = tplh_tb*1e12
    echo "tap_inv_tphl_ps = $&a"
    echo "tap_inv_tplh_ps = $&b"
    * duty along the path to tap 0, one period (where a duty error would build up)
    foreach n in xs.rt xs.a0 xs.b0 xs.k0 t0
      meas tran pa1 when v($n)=$&h rise=1 td=$&in_r1
      meas tran pa2 when v($n)=$&h rise=2 td=$&in_r1
      meas tran pf1 when v($n)=$&h fall=1 td=$&pa1
      let a = 100*(pf1-pa1)/(pa2-pa1)
      echo "path_duty_$n = $&a"
    end
    foreach k 1 2 3
      meas tran pf trig v(pb$k) val=$&h rise=2 targ v(pc$k) val=$&h fall=2
      meas tran pr trig v(pb$k) val=$&h fall=2 targ v(pc$k) val=$&h rise=2
      let a = pf*1e12
      let b = pr*1e12
      echo "pn_chain{$k}_tphl_ps = $&a"
      echo "pn_chain{$k}_tplh_ps = $&b"
    end
  end
  if sc < 0.995
    set ins_lo = "$&dlmin"
  end
  if sc > 1.005
    let sens = ($ins_lo - dlmin)/2
    echo "vdd_sens_ps_per_pct = $&sens"
  end
  let irun = irun + 1
end
.endc
.end
