cml2cmos development bench: second divider into the converter, loaded by the spine and a TSPC stage
* blocks: bgr cmldiv2 cml2cmos spine tspc_div2
* Run: cd /work/main && scripts/devsim benches/blocks/cml2cmos_tb.sp tt   (also slow, fast)
* The runner prepends the corner header (models, .temp, .param vdd vddh) and the blocks above; the
* deck calls meas/cml_meas.py (through $ROOT, which scripts/devsim exports) for the edge movement
* under a tone and for the safe-area check.
*
* Chain as in the main path: the bandgap (bgr) biases both blocks (ib5 the divider, ib8 the
* converter, as analog/emilc_top.sp allocates them; the other outputs into diode-connected
* dummies). A CML clock at twice the converter's frequency, made by two complementary PULSE
* sources referred to vddh (levels vddh-0.05 / vddh-0.40 V, 40 ps edges, through 50 ohm: a stand-in
* for the first divider), drives a real cmldiv2 (the second divider); its op/on, with the top
* level's 5 fF of wire each, reach the converter's ip/in through two 0 V sources (Vcp, Vcn) that
* carry a common-mode tone in the tone cases. The converter's output carries the top level's 7 fF
* of wire and drives the real spine (its eight tap loads inside) and a real tspc_div2, whose q
* carries 5 fF (the next stage). The converter alone sits on Vl (vdd) and on Vh's current through
* its own vddh source Vhc, so its currents are measured alone.
*
* Cases (printed suffix):
*   _800 _600 _450 _1100   the converter's frequency in MHz, nominal drive
*   _800_lowib             the divider's ib at 30 uA from a bench source (its swing about 0.6 x
*                          nominal): the converter's margin at a small input
*   _800_cm37 _800_cm150   a common-mode tone of 20 mV amplitude (40 mV peak to peak) at 37 or
*                          150 MHz in series with both inputs
*   _800_vh37              a 20 mV tone at 37 MHz on vddh (the whole bench: bandgap, divider and
*                          its drive, converter), as a vddh ripple reaches the chip
*   _800_vl37              a 12 mV (1 %) tone at 37 MHz on the converter's vdd alone
* Printed per case: duty at vdd/2 over 16 cycles from 80 ns (the coupling caps' bias settles with a
* time constant of about 10 ns after the operating point), the same at spine tap t0, rise and fall
* 20-80 % at out (ps), output plateaus (a quarter period after each crossing, V), delay from the
* differential input crossing to out at vdd/2 (rising and falling, ps), the converter's mean
* currents from its vddh pin and from vdd (uA) and its power from both (mW; the 50 uA of ib are
* the bandgap's, from Vh, and not counted), the ib pin voltage, the differential input swing at
* the pins (peak to peak, V); then
* edge_ps_per_mv from meas/cml_meas.py wander: the larger peak-to-peak movement of the rising or
* falling edges of out around a straight time grid, per mV of the tone's peak-to-peak amplitude
* (cases without a tone print the same figure as edge_pp_ps, the run's numerical floor).
* At 800 MHz (nominal) and 1100 MHz the run writes every node and the HBT currents, and
* meas/cml_meas.py safe-area prints each kit transistor of the converter (xdut) and of the divider
* (x1) from 20 ns on: HBT VCE range, VBC, current per emitter; MOS largest terminal voltage.

.param fr=800e6 vsw=0.35 acm=0 fcm=37e6 ah=0 fh=37e6 av=0 fv=37e6 ibd=50u
.param per={1/fr} tedge=40p

* ---- supplies: vddh for the bench and (Vhc) for the converter alone; vdd for the converter
*      alone (Vl) and for its loads (Vsp)
Vh vddh 0 SIN({vddh} {ah} {fh})
Vhc vddhc vddh 0
Vl vdd 0 SIN({vdd} {av} {fv})
Vsp vdds 0 {vdd}

* ---- bandgap: ib8 the converter, ib5 the divider; the rest into diode-connected dummies
Xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
Xd0 ib0 ib0 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd4 ib4 ib4 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
Xd11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
* the divider's bias: the bandgap's ib5; in the lowib case a bench sink takes 20 uA of it away
Ilow ib5 0 0

* ---- first-divider stand-in: complementary CML PULSE at 2 x fr, 40 ps edges, through 50 ohm
Vgp sgp vddh PULSE(-0.05 -0.40 {0.25*per} {tedge} {tedge} {per/4-tedge} {per/2})
Vgn sgn vddh PULSE(-0.40 -0.05 {0.25*per} {tedge} {tedge} {per/4-tedge} {per/2})
Rgp sgp gp 50
Rgn sgn gn 50
* the stand-in's wire to the second divider: about 40 um of Metal2, 5 fF a side
Cwgp gp 0 5f
Cwgn gn 0 5f

* ---- the second divider, its 5 fF of wire a side, and the common-mode tone in series
X1 vddh 0 ib5 gp gn d2p d2n cmldiv2
Cwd2p d2p 0 5f
Cwd2n d2n 0 5f
Vcp d2p ip SIN(0 {acm} {fcm})
Vcn d2n in SIN(0 {acm} {fcm})

* ---- device under test
Xdut vddhc vdd 0 ib8 ip in out cml2cmos

* ---- its load: 7 fF of wire (top level), the spine and the first TSPC stage with its next stage
Cwo out 0 7f
Xsp vdds 0 out t0 t1 t2 t3 t4 t5 t6 t7 spine
Xt1 vdds 0 out q1 q1b tspc_div2
Cq1 q1 0 5f

* The converter's output starts low: at its balanced point the spine's and the TSPC's inverters
* sit at their trip points, where the operating point does not converge. No other start value:
* with .ic on the divider's outputs or .nodeset on the bias nodes the operating point failed (an
* HBT self-heating node went NaN, see docs/failures/cml2cmos-bench-operating-point.md).
.ic v(out)=0

* what the measurements and the safe-area check read (every node of the converter's and the
* divider's kit transistors, and their HBT currents); nothing else is kept
.save v(out) v(t0) v(ip) v(in) v(vdd) v(vddh) v(vddhc) v(ib5) v(ib8) v(gp) v(gn) v(d2p) v(d2n) v(x1.fc)
+ i(vhc) i(vl) v(q1)
+ v(x1.cn) v(x1.cp) v(x1.csn) v(x1.csp) v(x1.ed) v(x1.esn) v(x1.esp) v(x1.etm) v(x1.ets) v(x1.mh) v(x1.mn) v(x1.mp)
+ v(x1.mt) v(x1.sh) v(x1.st) v(x1.tm) v(x1.ts) v(xdut.a1n) v(xdut.a1p) v(xdut.a2n) v(xdut.a2p)
+ v(xdut.a3n) v(xdut.a3p) v(xdut.ed) v(xdut.en) v(xdut.ep) v(xdut.et) v(xdut.g1n) v(xdut.g1p)
+ v(xdut.gn) v(xdut.gp) v(xdut.no) v(xdut.o4n) v(xdut.o4p) v(xdut.po) v(xdut.st)
+ @q.xdut.xqd.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ic] @q.xdut.xqfp.qnpn13g2[ic]
+ @q.xdut.xqfn.qnpn13g2[ic] @q.x1.xqd.qnpn13g2[ic] @q.x1.xqfp.qnpn13g2[ic] @q.x1.xqfn.qnpn13g2[ic]
+ @q.x1.xqsp.qnpn13g2[ic] @q.x1.xqsn.qnpn13g2[ic] @q.x1.xqtm.qnpn13g2[ic] @q.x1.xqts.qnpn13g2[ic]
+ @q.x1.xqm1.qnpn13g2[ic] @q.x1.xqm2.qnpn13g2[ic] @q.x1.xqm3.qnpn13g2[ic] @q.x1.xqm4.qnpn13g2[ic]
+ @q.x1.xqm5.qnpn13g2[ic] @q.x1.xqm6.qnpn13g2[ic] @q.x1.xqs1.qnpn13g2[ic] @q.x1.xqs2.qnpn13g2[ic]
+ @q.x1.xqs3.qnpn13g2[ic] @q.x1.xqs4.qnpn13g2[ic] @q.x1.xqs5.qnpn13g2[ic] @q.x1.xqs6.qnpn13g2[ic]

.option method=trap

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* the case list lives in the const plot, so that it survives each new tran plot
setplot const
compose fl values 800e6 600e6 450e6 1100e6 800e6 800e6 800e6 800e6 800e6
compose lowl values 0 0 0 0 1 0 0 0 0
compose acml values 0 0 0 0 0 0.02 0.02 0 0
compose fcml values 37e6 37e6 37e6 37e6 37e6 37e6 150e6 37e6 37e6
compose ahl values 0 0 0 0 0 0 0 0.02 0
compose avl values 0 0 0 0 0 0 0 0 0.012
compose sal values 1 0 0 1 0 0 0 0 0
let nc = length(fl)
let k = 0
while k < nc
  let f = fl[k]
  let a1 = acml[k]
  let a2 = fcml[k]
  let a3 = ahl[k]
  let a4 = avl[k]
  alterparam fr = $&f
  alterparam acm = $&a1
  alterparam fcm = $&a2
  alterparam ah = $&a3
  alterparam av = $&a4
  reset
  let mhz = floor(f/1e6+0.5)
  set sfx = "_nom"
  let tone_pp = 0
  if lowl[k] > 0.5
    alter Ilow dc = 20u
    set sfx = "_lowib"
  else
    alter Ilow dc = 0
  end
  if acml[k] > 0
    let tone_pp = 2*a1
    set sfx = "_cm37"
    if a2 > 100e6
      set sfx = "_cm150"
    end
  end
  if ahl[k] > 0
    set sfx = "_vh37"
    let tone_pp = 2*a3
  end
  if avl[k] > 0
    set sfx = "_vl37"
    let tone_pp = 2*a4
  end
  set tone_s = "$&tone_pp"
  set dosa = 0
  if sal[k] > 0.5
    set dosa = 1
  end
  let pp = 1/f
  let ts = 80n
  let ncy = 16
  let te = ts + ncy*pp
  let tstop = 136n
  if te + 1.5*pp > tstop
    let tstop = te + 1.5*pp
  end
  tran 4p $&tstop 0 4p
  let vddv = mean(v(vdd))
  let vddhv = mean(v(vddh))
  let vh = 0.5*vddv
  let v20 = 0.2*vddv
  let v80 = 0.8*vddv
  * duty at out and at tap t0: ncy rising and the following falling crossings of vdd/2 after ts
  let hsum = 0
  let hsum0 = 0
  let i = 1
  while i <= ncy
    meas tran tr when v(out)=$&vh rise=$&i td=$&ts
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let hsum = hsum + (tf - tr)
    meas tran tr0 when v(t0)=$&vh rise=$&i td=$&ts
    meas tran tf0 when v(t0)=$&vh fall=1 td=$&tr0
    let hsum0 = hsum0 + (tf0 - tr0)
    let i = i + 1
  end
  meas tran tr1 when v(out)=$&vh rise=1 td=$&ts
  meas tran trn when v(out)=$&vh rise=$&ncy td=$&ts
  let tper = (trn - tr1)/(ncy - 1)
  let duty = 100*hsum/(ncy*tper)
  let duty0 = 100*hsum0/(ncy*tper)
  * edges
  meas tran r20 when v(out)=$&v20 rise=1 td=$&ts
  meas tran r80 when v(out)=$&v80 rise=1 td=$&r20
  meas tran f80 when v(out)=$&v80 fall=1 td=$&ts
  meas tran f20 when v(out)=$&v20 fall=1 td=$&f80
  let trise = (r80 - r20)*1e12
  let tfall = (f20 - f80)*1e12
  * plateaus: a quarter period after a rising / falling crossing
  let tph = tr1 + tper/4
  meas tran vhpl find v(out) at=$&tph
  meas tran tfl when v(out)=$&vh fall=1 td=$&tr1
  let tpl = tfl + tper/4
  meas tran vlpl find v(out) at=$&tpl
  * delay: differential input crossing at the pins to out at vdd/2
  let vdi = v(ip) - v(in)
  meas tran tin_r when vdi=0 rise=1 td=$&ts
  meas tran tout_r when v(out)=$&vh rise=1 td=$&tin_r
  meas tran tin_f when vdi=0 fall=1 td=$&ts
  meas tran tout_f when v(out)=$&vh fall=1 td=$&tin_f
  let dly_r = (tout_r - tin_r)*1e12
  let dly_f = (tout_f - tin_f)*1e12
  meas tran vdimax max vdi from=$&ts to=$&te
  meas tran vdimin min vdi from=$&ts to=$&te
  let vdipp = vdimax - vdimin
  * the converter's supplies over whole cycles
  let t2 = tr1 + (ncy-1)*tper
  meas tran ivddh avg i(Vhc) from=$&tr1 to=$&t2
  meas tran ivdd avg i(Vl) from=$&tr1 to=$&t2
  meas tran vib avg v(ib8) from=$&tr1 to=$&t2
  * Vhc feeds the converter's vddh pin alone; ib comes from the bandgap (on Vh), not through Vhc
  let iddh_ua = -1e6*ivddh
  let idd_ua = -1e6*ivdd
  let p_mw = 1e3*(vddhv*(-ivddh) + vddv*(-ivdd))
  let fmeas_mhz = 1e-6/tper
  echo "* ---- case _$&mhz{$sfx}"
  echo "fmeas_mhz_$&mhz{$sfx} = $&fmeas_mhz"
  echo "duty_pct_$&mhz{$sfx} = $&duty"
  echo "duty_t0_pct_$&mhz{$sfx} = $&duty0"
  echo "rise_2080_ps_$&mhz{$sfx} = $&trise"
  echo "fall_2080_ps_$&mhz{$sfx} = $&tfall"
  echo "vout_high_plateau_v_$&mhz{$sfx} = $&vhpl"
  echo "vout_low_plateau_v_$&mhz{$sfx} = $&vlpl"
  echo "delay_rise_ps_$&mhz{$sfx} = $&dly_r"
  echo "delay_fall_ps_$&mhz{$sfx} = $&dly_f"
  echo "input_diff_pp_v_$&mhz{$sfx} = $&vdipp"
  echo "ivddh_ua_$&mhz{$sfx} = $&iddh_ua"
  echo "ivdd_ua_$&mhz{$sfx} = $&idd_ua"
  echo "power_mw_$&mhz{$sfx} = $&p_mw"
  echo "vib_v_$&mhz{$sfx} = $&vib"
  set vhs = "$&vh"
  set tss = "$&ts"
  if $dosa = 1
    wrdata sa_$&mhz{$sfx}.txt all
    echo "* safe area_$&mhz{$sfx}: converter (xdut) and divider (x1), from 20 ns"
    shell python3 $ROOT/meas/cml_meas.py safe-area deck.sp sa_$&mhz{$sfx}.txt 20e-9 xdut x1 --tag _$&mhz{$sfx}
    shell rm -f sa_$&mhz{$sfx}.txt
  end
  let outv = v(out)
  linearize outv
  wrdata wave_$&mhz{$sfx}.txt outv
  if $tone_s = 0
    set tone_s = 1e-3
    echo "* no tone: edge_ps_per_mv_$&mhz{$sfx} is for a 1 mV stand-in, i.e. the run's edge floor in ps"
  end
  shell python3 $ROOT/meas/cml_meas.py wander wave_$&mhz{$sfx}.txt outv $vhs $tone_s $tss --tag _$&mhz{$sfx}
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
