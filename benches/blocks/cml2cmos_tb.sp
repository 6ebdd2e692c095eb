cml2cmos development bench: CML (vddh) to 1.2 V CMOS converter, duty, edges, delay, power
* blocks: cml2cmos
* Run: cd /work/main && scripts/devsim benches/blocks/cml2cmos_tb.sp tt   (also slow, fast)
* The runner prepends the corner header (models, .temp, .param vdd vddh) and analog/cml2cmos.sp.
*
* Stimulus: a differential CML clock at the interface levels of the block interfaces page (each
* side between vddh-0.05 V and vddh-0.40 V), made by two complementary PULSE sources with 80 ps
* edges, each through 50 ohm into its pin (stand-in for the driving CML divider). Cases: 800, 600,
* 450 and 1100 MHz, then 800 and 600 MHz again with 10 mV added to both levels of the ip side
* (a static input offset), to give the duty cycle's sensitivity to an input offset.
* Load: what the main path presents, the spine's first repeater and the first TSPC stage, stood in
* by one sg13_lv inverter of Wn = 2 um / Wp = 4 um plus 30 fF (kit cparasitic) on the output.
* Bias: 50 uA from a current source off vddh into ib (stand-in for the bandgap output).
*
* Last case: 800 MHz at the interface's minimum single-ended swing, 0.25 V (vddh-0.05 .. vddh-0.30).
*
* Printed per case (suffix _<MHz>, offset cases _<MHz>_off, minimum swing _800_minswing): duty at
* vdd/2 averaged over 8 cycles starting 80 ns after the start (the coupling caps' bias settles with
* a time constant of about 10 ns; the PULSE sources start from their low level, which is not the
* waveform's mean), rise and fall 20-80 % (ps), output plateau high and low (a quarter period after
* each crossing) and peak over/undershoot (V), delay from the differential input crossing at the
* pins to out at vdd/2 (rising and falling, ps), mean supply currents of the block from vddh
* (excluding the 50 uA ib feed, which the bandgap supplies) and vdd (uA), the block's power from
* both supplies (mW, again without the ib feed), and the ib pin voltage (V). At the end: the duty's
* change with the 10 mV offset on ip (dduty_10mv_pct, pct points) at 800 and 600 MHz.

.param fr=800e6 voff=0 vsw=0.35
.param per={1/fr} tedge=80p
.param vhi={vddh-0.05} vlo={vddh-0.05-vsw}

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
* separate source for the load so that the block's own vdd current is measured alone
Vvddl vddl 0 {vdd}
Iib vddh ib 50u

* differential CML source, 80 ps edges, 50 ohm each side
Vsp sp 0 PULSE({vlo+voff} {vhi+voff} 1n {tedge} {tedge} {per/2-tedge} {per})
Vsn sn 0 PULSE({vhi} {vlo} 1n {tedge} {tedge} {per/2-tedge} {per})
Rsp sp ip 50
Rsn sn in 50

Xdut vddh vdd 0 ib ip in out cml2cmos

* load: spine first repeater / first TSPC stage stand-in
XLN lo out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLP lo out vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
* 30 fF: estimated wire and receiver input load at the converter output (stand-in, per brief)
XCL out 0 cparasitic c=30f
* small load on the stand-in's own output (its next stage, about 5 fF)
XCL2 lo 0 cparasitic c=5f

.option method=trap
.tran 4p 40n

.control
set noaskquit
let nc = 7
let fl = vector(7)
let fl[0] = 800e6
let fl[1] = 600e6
let fl[2] = 450e6
let fl[3] = 1100e6
let fl[4] = 800e6
let fl[5] = 600e6
let fl[6] = 800e6
let ofl = 0*vector(7)
let ofl[4] = 0.01
let ofl[5] = 0.01
let swl = 0.35 + 0*vector(7)
let swl[6] = 0.25
let dsave = 0*vector(7)
let k = 0
while k < nc
  let f = fl[k]
  let vo = ofl[k]
  let vs = swl[k]
  let pp = 1/f
  let ts = 80n
  let ncy = 8
  let te = ts + ncy*pp
  let tstop = te + 1.5*pp
  alterparam fr = $&f
  alterparam voff = $&vo
  alterparam vsw = $&vs
  reset
  tran 4p $&tstop
  let vddv = v(vdd)[0]
  let vddhv = v(vddh)[0]
  let vh = 0.5*vddv
  let v20 = 0.2*vddv
  let v80 = 0.8*vddv
  let mhz = floor(f/1e6+0.5)
  set sfx = ""
  if vo > 0
    set sfx = "_off"
  end
  if vs < 0.3
    set sfx = "_minswing"
  end
  * duty: 8 rising and the following 8 falling crossings of vdd/2 after ts
  let hsum = 0
  let i = 1
  while i <= ncy
    meas tran tr when v(out)=$&vh rise=$&i td=$&ts
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let hsum = hsum + (tf - tr)
    let i = i + 1
  end
  meas tran tr1 when v(out)=$&vh rise=1 td=$&ts
  meas tran trn when v(out)=$&vh rise=$&ncy td=$&ts
  let tper = (trn - tr1)/(ncy - 1)
  let duty = 100*hsum/(ncy*tper)
  let dsave[k] = duty
  * edges
  meas tran r20 when v(out)=$&v20 rise=1 td=$&ts
  meas tran r80 when v(out)=$&v80 rise=1 td=$&r20
  meas tran f80 when v(out)=$&v80 fall=1 td=$&ts
  meas tran f20 when v(out)=$&v20 fall=1 td=$&f80
  let trise = (r80 - r20)*1e12
  let tfall = (f20 - f80)*1e12
  meas tran voh max v(out) from=$&ts to=$&te
  meas tran vol min v(out) from=$&ts to=$&te
  * plateau levels: a quarter period after a rising / falling crossing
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
  * supplies over whole cycles
  let t2 = tr1 + (ncy-1)*tper
  meas tran ivddh avg i(Vvddh) from=$&tr1 to=$&t2
  meas tran ivdd avg i(Vvdd) from=$&tr1 to=$&t2
  meas tran vib avg v(ib) from=$&tr1 to=$&t2
  let iddh_ua = -1e6*ivddh - 50
  let idd_ua = -1e6*ivdd
  let p_mw = 1e3*(vddhv*(-ivddh - 50e-6) + vddv*(-ivdd))
  let fmeas_mhz = 1e-6/tper
  echo "case = $&mhz$sfx"
  echo "fmeas_mhz_$&mhz$sfx = $&fmeas_mhz"
  echo "duty_pct_$&mhz$sfx = $&duty"
  echo "rise_2080_ps_$&mhz$sfx = $&trise"
  echo "fall_2080_ps_$&mhz$sfx = $&tfall"
  echo "vout_high_plateau_v_$&mhz$sfx = $&vhpl"
  echo "vout_low_plateau_v_$&mhz$sfx = $&vlpl"
  echo "vout_peak_max_v_$&mhz$sfx = $&voh"
  echo "vout_peak_min_v_$&mhz$sfx = $&vol"
  echo "delay_rise_ps_$&mhz$sfx = $&dly_r"
  echo "delay_fall_ps_$&mhz$sfx = $&dly_f"
  echo "ivddh_ua_$&mhz$sfx = $&iddh_ua"
  echo "ivdd_ua_$&mhz$sfx = $&idd_ua"
  echo "power_mw_$&mhz$sfx = $&p_mw"
  echo "vib_v_$&mhz$sfx = $&vib"
  let k = k + 1
end
let dd800 = dsave[4] - dsave[0]
let dd600 = dsave[5] - dsave[1]
echo "dduty_10mv_pct_800 = $&dd800"
echo "dduty_10mv_pct_600 = $&dd600"
.endc
.end
