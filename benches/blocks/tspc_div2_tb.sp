tspc_div2 development bench: a chain of three and a single reference divider
* blocks: tspc_div2
*
* Chain: a PULSE source (50 ps edges) through 50 ohm into a kit-device inverter pair (Wn 0.5u/2u,
*   Wp = 2.4 Wn, the converter's output stand-in) -> X1 -> X2 -> X3 (ring/4 down to ring/32);
*   X3's q drives 5 fF (the logic's counter input, as the interfaces page gives). Each stage's q
*   drives the next stage's ck.
* Reference divider: X4's ck is the 200 MHz reference straight from a PULSE source through
*   50 ohm with 50 ps edges (as the reference reaches the chip); its q drives 5 fF.
* Each divider has its own supply source (V1..V4), so power_uw_sK is that stage's own power
*   (including its q buffer driving the next stage's ck).
* Start without reset: in the runs a..d each divider's supply ramps from 0 to vdd between 0.2 and
*   1.2 ns with its clock already running; in the runs e and f the supplies are up at t = 0 and
*   the internal nodes x, y, z of the four dividers are set (uic) to the eight combinations of
*   0 and vdd (four in run e, four in run f). The other nodes start at 0, so charge sharing in
*   the first time step mixes these states (a check printed v(x1.z) = 0.84 V at t = 0 in run e
*   where 0 was set); they are eight different start states, not eight clean ones.
* Runs (chain input, reference divider input, in MHz):
*   a 1200/200, b 800/200, c 600/200, d 1600/100 (margin above the band and the 100 MHz low end),
*   e 800/200 and f 800/200 from the forced initial states.
* Figures per run R, stage K (1..3 chain, 4 reference), after 8 ns of settling:
*   fout_mhz_sK_R (from two periods of q), ratio_sK_R = fin / fout (2, 4, 8 for the chain, 2 for
*   X4), edges_sK_R = rising q edges counted in the window and their expected number,
*   divides_sK_R = 1 when the ratio is within 1 % and the edge count within one of the expected,
*   duty_sK_R (q, at vdd/2, %), power_uw_sK_R, and divides_all_R.
* Usage: scripts/devsim benches/blocks/tspc_div2_tb.sp tt   (also slow, fast)

.param perc=833.333p perr=5n v0=0 ix=0 iy=0 iz=0 jx=0 jy=0 jz=0

Vdr vdr 0 {vdd}
V1 vd1 0 PWL(0 {v0*vdd} 0.2n {v0*vdd} 1.2n {vdd})
V2 vd2 0 PWL(0 {v0*vdd} 0.2n {v0*vdd} 1.2n {vdd})
V3 vd3 0 PWL(0 {v0*vdd} 0.2n {v0*vdd} 1.2n {vdd})
V4 vd4 0 PWL(0 {v0*vdd} 0.2n {v0*vdd} 1.2n {vdd})

* ---- chain input: source, 50 ohm, converter stand-in (inverter pair)
Vck src 0 PULSE(0 {vdd} 0.1n 50p 50p {perc/2-50p} {perc})
Rs src c0 50
XD1N c1 c0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1P c1 c0 vdr vdr sg13_lv_pmos w=1.2u l=0.13u ng=1
XD2N ck1 c1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XD2P ck1 c1 vdr vdr sg13_lv_pmos w=4.8u l=0.13u ng=2

* ---- the chain
X1 vd1 0 ck1 q1 qb1 tspc_div2
X2 vd2 0 q1 q2 qb2 tspc_div2
X3 vd3 0 q2 q3 qb3 tspc_div2
* the logic's counter input, about 5 fF (kit wire-capacitance element)
XCL3 q3 0 cparasitic c=5f

* ---- reference divider: 200 MHz reference through 50 ohm
Vrf srr 0 PULSE(0 {vdd} 0.3n 50p 50p {perr/2-50p} {perr})
Rr srr ck4 50
X4 vd4 0 ck4 q4 qb4 tspc_div2
XCL4 q4 0 cparasitic c=5f

* ---- initial states for the runs e and f (fractions of vdd, used with uic; all 0 in runs a..d)
.ic v(x1.x)={ix*vdd} v(x1.y)={iy*vdd} v(x1.z)={iz*vdd}
.ic v(x2.x)={ix*vdd} v(x2.y)={iy*vdd} v(x2.z)={(1-iz)*vdd}
.ic v(x3.x)={jx*vdd} v(x3.y)={jy*vdd} v(x3.z)={jz*vdd}
.ic v(x4.x)={jx*vdd} v(x4.y)={jy*vdd} v(x4.z)={(1-jz)*vdd}

.control
let fc = vector(6)
let fr = vector(6)
let fc[0] = 1200
let fr[0] = 200
let fc[1] = 800
let fr[1] = 200
let fc[2] = 600
let fr[2] = 200
let fc[3] = 1600
let fr[3] = 100
let fc[4] = 800
let fr[4] = 200
let fc[5] = 800
let fr[5] = 200
let irun = 0
while irun < 6
  let pc = 1e-6/fc[irun]
  let pr = 1e-6/fr[irun]
  alterparam perc = $&pc
  alterparam perr = $&pr
  if irun < 4
    alterparam v0 = 0
    alterparam ix = 0
    alterparam iy = 0
    alterparam iz = 0
    alterparam jx = 0
    alterparam jy = 0
    alterparam jz = 0
  end
  if irun = 4
    * X1 (0,0,0) X2 (0,0,1) X3 (0,1,0) X4 (0,1,1)
    alterparam v0 = 1
    alterparam ix = 0
    alterparam iy = 0
    alterparam iz = 0
    alterparam jx = 0
    alterparam jy = 1
    alterparam jz = 0
  end
  if irun = 5
    * X1 (1,1,1) X2 (1,1,0) X3 (1,0,1) X4 (1,0,0)
    alterparam v0 = 1
    alterparam ix = 1
    alterparam iy = 1
    alterparam iz = 1
    alterparam jx = 1
    alterparam jy = 0
    alterparam jz = 1
  end
  reset
  * window: after 8 ns, three periods of the slowest output
  let tset = 8e-9
  let wlen = 3*8*pc
  if 3*2*pr > wlen
    let wlen = 3*2*pr
  end
  let tstop = tset + wlen + 0.1e-9
  if irun < 4
    tran 4p $&tstop
  else
    tran 4p $&tstop uic
  end
  set rn = a
  if irun = 1
    set rn = b
  end
  if irun = 2
    set rn = c
  end
  if irun = 3
    set rn = d
  end
  if irun = 4
    set rn = e
  end
  if irun = 5
    set rn = f
  end
  let vd = v(vdr)[length(v(vdr))-1]
  let h = vd/2
  let t2 = tset + wlen
  let win = (time ge tset) * (time le t2)
  let nall = 1
  foreach k 1 2 3 4
    let fin = fc[irun]
    let div = 2
    if $k = 2
      let div = 4
    end
    if $k = 3
      let div = 8
    end
    if $k = 4
      let fin = fr[irun]
      let div = 2
    end
    let ab = v(q$k) gt h
    let n = length(ab)
    let cur = ab[1,n-1]
    let prv = ab[0,n-2]
    let ww = win[1,n-1]
    let ed = cur*(1-prv)*ww
    let nedge = mean(ed)*length(ed)
    let nexp = wlen*fin*1e6/div
    let ok = 1
    if abs(nedge - nexp) > 1
      let ok = 0
    end
    if nedge < 3
      let ok = 0
      let fo = 0
      let rat = 0
      let dq = 0
    else
      meas tran qr1 when v(q$k)=$&h rise=1 td=$&tset
      meas tran qr3 when v(q$k)=$&h rise=3 td=$&tset
      meas tran qf1 when v(q$k)=$&h fall=1 td=$&qr1
      meas tran qr2 when v(q$k)=$&h rise=2 td=$&tset
      meas tran qf2 when v(q$k)=$&h fall=1 td=$&qr2
      let fo = 2/(qr3-qr1)/1e6
      let rat = fin/fo
      let dq = 100*((qf1-qr1)+(qf2-qr2))/(qr3-qr1)
      if abs(rat - div) > 0.01*div
        let ok = 0
      end
    end
    if ok = 0
      let nall = 0
    end
    meas tran ivd avg i(v$k) from=$&tset to=$&t2
    let puw = -ivd*vd*1e6
    echo "fout_mhz_s{$k}_$rn = $&fo"
    echo "ratio_s{$k}_$rn = $&rat"
    echo "edges_s{$k}_$rn = $&nedge expected $&nexp"
    echo "divides_s{$k}_$rn = $&ok"
    echo "duty_s{$k}_$rn = $&dq"
    echo "power_uw_s{$k}_$rn = $&puw"
  end
  echo "divides_all_$rn = $&nall"
  let irun = irun + 1
end
.endc
.end
