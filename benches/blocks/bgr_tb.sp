bgr bench: start-up, vbg, twelve 50 uA outputs, compliance, line, noise, temperature
* blocks: bgr
*
* Development bench for analog/bgr.sp (run: scripts/devsim benches/blocks/bgr_tb.sp tt|slow|fast).
* The corner header sets the models, .temp and the parameters vdd and vddh.
*
* Device under test xb: vddh ramps 0 -> vddh in 1 us from all-zero initial conditions (tran uic);
* the DC value of the same source is vddh for the DC, noise and sweep analyses.
* Each output ibK goes through an estimated route to its consumer (Rparasitic 200 ohm and
* cparasitic 100 fF: about 1 mm of 0.5 um wide Metal2 across the die, at about 0.1 ohm/sq and
* 0.1 fF/um), a 0 V sense source vsK, and the consumer's input stand-in: a diode-connected
* npn13G2 (Nx=1) with a 4 kohm rppd emitter degeneration, as interfaces.md gives for an ib pin.
* Compliance: a second instance xc (own supply source) whose ib0 drives an ideal voltage source
* vcomp swept 0.4 .. 1.8 V; its other outputs have the same loads as xb.
* Noise: hsense turns the ib0 load current into a voltage (1 V per A), so onoise_spectrum is
* the output current noise density in A/sqrt(Hz) (short-circuit noise into the load as loaded).

vdd vddh 0 dc {vddh} ac 1 pwl(0 0 1u {vddh})
vddc vddhc 0 dc {vddh} pwl(0 0 1u {vddh})

.subckt ibload a vss
* consumer's diode-connected input: npn13G2 with a 4 kohm rppd emitter resistor
* (rppd w=1u l=15.2u: 260 ohm/sq * 15.2/1.006 + 2 contacts of 35 ohm, about 4.0 kohm at tt)
xq a a e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=15.2u b=0
.ends ibload

xb vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xwr0 ib0 ld0 Rparasitic R=200
xwc0 ld0 0 cparasitic c=100f
vs0 ld0 ls0 dc 0
xl0 ls0 0 ibload
xwr1 ib1 ld1 Rparasitic R=200
xwc1 ld1 0 cparasitic c=100f
vs1 ld1 ls1 dc 0
xl1 ls1 0 ibload
xwr2 ib2 ld2 Rparasitic R=200
xwc2 ld2 0 cparasitic c=100f
vs2 ld2 ls2 dc 0
xl2 ls2 0 ibload
xwr3 ib3 ld3 Rparasitic R=200
xwc3 ld3 0 cparasitic c=100f
vs3 ld3 ls3 dc 0
xl3 ls3 0 ibload
xwr4 ib4 ld4 Rparasitic R=200
xwc4 ld4 0 cparasitic c=100f
vs4 ld4 ls4 dc 0
xl4 ls4 0 ibload
xwr5 ib5 ld5 Rparasitic R=200
xwc5 ld5 0 cparasitic c=100f
vs5 ld5 ls5 dc 0
xl5 ls5 0 ibload
xwr6 ib6 ld6 Rparasitic R=200
xwc6 ld6 0 cparasitic c=100f
vs6 ld6 ls6 dc 0
xl6 ls6 0 ibload
xwr7 ib7 ld7 Rparasitic R=200
xwc7 ld7 0 cparasitic c=100f
vs7 ld7 ls7 dc 0
xl7 ls7 0 ibload
xwr8 ib8 ld8 Rparasitic R=200
xwc8 ld8 0 cparasitic c=100f
vs8 ld8 ls8 dc 0
xl8 ls8 0 ibload
xwr9 ib9 ld9 Rparasitic R=200
xwc9 ld9 0 cparasitic c=100f
vs9 ld9 ls9 dc 0
xl9 ls9 0 ibload
xwr10 ib10 ld10 Rparasitic R=200
xwc10 ld10 0 cparasitic c=100f
vs10 ld10 ls10 dc 0
xl10 ls10 0 ibload
xwr11 ib11 ld11 Rparasitic R=200
xwc11 ld11 0 cparasitic c=100f
vs11 ld11 ls11 dc 0
xl11 ls11 0 ibload
hsense nn 0 vs0 1

xc vddhc 0 vbgc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 bgr
vcomp c0 0 dc 1.0

xcl1 c1 0 ibload
xcl2 c2 0 ibload
xcl3 c3 0 ibload
xcl4 c4 0 ibload
xcl5 c5 0 ibload
xcl6 c6 0 ibload
xcl7 c7 0 ibload
xcl8 c8 0 ibload
xcl9 c9 0 ibload
xcl10 c10 0 ibload
xcl11 c11 0 ibload

* rppd probe: a CML load stand-in of the consumers (rppd w=2u l=61.5u, about 8 kohm at tt) at the
* same corner and temperature; its conductance is i(vrp) at 1 V, so ib*R = i(vs0)/i(vrp) is the
* swing that ib0 would make on it (the quantity the vbg/R choice keeps constant).
vrp rp 0 dc 1.0
xrp rp 0 0 rppd w=2u l=61.5u b=0

.control
* ================= 1. operating point at the corner
op
let vbg_v = v(vbg)
let vddh_v = v(vddh)
echo "corner_vddh_v = $&vddh_v"
set vbgop = $&vbg_v
let ib0op_v = i(vs0)
set ib0op = $&ib0op_v
let pwr_mw = -i(vdd)*v(vddh)*1000
let ivddh_ua = -i(vdd)*1e6
let ibmin = i(vs0)
let ibmax = i(vs0)
let ibsum = 0
let vpmin = v(ib0)
let vpmax = v(ib0)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let x = i(vs$k)
  let vp = v(ib$k)
  let ibsum = ibsum + x
  if x < ibmin
    let ibmin = x
  end
  if x > ibmax
    let ibmax = x
  end
  if vp < vpmin
    let vpmin = vp
  end
  if vp > vpmax
    let vpmax = vp
  end
  let xu = x*1e6
  let vl = v(ld$k)
  echo "ib_ua_$k = $&xu   ib_pin_v_$k = $&vp   consumer_pin_v_$k = $&vl"
end
let ibmean_ua = ibsum/12*1e6
let ibmin_ua = ibmin*1e6
let ibmax_ua = ibmax*1e6
let ib_spread_pct = (ibmax-ibmin)/(ibsum/12)*100
let ib_err_pct = (ibsum/12/50e-6-1)*100
echo "vbg_v = $&vbg_v"
echo "ib_mean_ua = $&ibmean_ua"
echo "ib_min_ua = $&ibmin_ua"
echo "ib_max_ua = $&ibmax_ua"
echo "ib_spread_pct = $&ib_spread_pct"
echo "ib_mean_minus_50ua_pct = $&ib_err_pct"
echo "ib_pin_min_v = $&vpmin"
echo "ib_pin_max_v = $&vpmax"
echo "ivddh_ua = $&ivddh_ua"
let rprobe_kohm = -1/i(vrp)/1000
let swing_v = -i(vs0)/i(vrp)
echo "rppd_probe_kohm = $&rprobe_kohm"
echo "ib0_times_rppd_probe_v = $&swing_v"
echo "power_mw = $&pwr_mw"
let pgv = v(xb.pg)
let suv = v(xb.su)
let nav = v(xb.na)
let vos_mv = (v(xb.nb)-v(xb.na))*1000
echo "pg_v = $&pgv   su_v = $&suv   na_v = $&nav   nb_minus_na_mv = $&vos_mv"

* ================= 2. compliance of one output (xc.ib0 into vcomp)
let vref = v(ib0)
set vrefs = $&vref
dc vcomp 0.4 1.8 0.01
meas dc comp_iref find i(vcomp) at=$vrefs
meas dc comp_i04 find i(vcomp) at=0.4
meas dc comp_i18 find i(vcomp) at=1.8
meas dc comp_imax max i(vcomp)
meas dc comp_imin min i(vcomp)
let comp_i04_ua = comp_i04*1e6
let comp_i18_ua = comp_i18*1e6
let comp_dev_hi_pct = (comp_imax/comp_iref-1)*100
let comp_dev_lo_pct = (comp_imin/comp_iref-1)*100
echo "comp_ref_v = $vrefs"
echo "comp_i_at_0v4_ua = $&comp_i04_ua"
echo "comp_i_at_1v8_ua = $&comp_i18_ua"
echo "comp_dev_max_pct = $&comp_dev_hi_pct"
echo "comp_dev_min_pct = $&comp_dev_lo_pct"

* ================= 3. line regulation over vddh +-5 % of 2.5 V
dc vdd 2.375 2.625 0.0125
meas dc l_vbg_lo find v(vbg) at=2.375
meas dc l_vbg_hi find v(vbg) at=2.625
meas dc l_ib_lo find i(vs0) at=2.375
meas dc l_ib_hi find i(vs0) at=2.625
let line_vbg_mv = (l_vbg_hi-l_vbg_lo)*1000
let line_ib_pct = (l_ib_hi/l_ib_lo-1)*100
echo "line_vbg_mv_over_2v375_2v625 = $&line_vbg_mv"
echo "line_ib0_pct_over_2v375_2v625 = $&line_ib_pct"

* ================= 4. output current noise of ib0 (into its load)
noise v(nn) vdd dec 10 10k 100meg
set noiseint = $curplot
setplot previous
let in10k = onoise_spectrum[0]*1e12
let in1m = onoise_spectrum[20]*1e12
let f0 = frequency[0]
let f20 = frequency[20]
echo "noise_freq_check_hz = $&f0 $&f20"
echo "ib_noise_10khz_pa_per_rthz = $&in10k"
echo "ib_noise_1mhz_pa_per_rthz = $&in1m"
setplot $noiseint
let inint = onoise_total*1e9
let inrel = onoise_total/$ib0op*1e6
echo "ib_noise_rms_10khz_100mhz_na = $&inint"
echo "ib_noise_rms_10khz_100mhz_ppm_of_ib = $&inrel"

* ================= 5. vbg over temperature 0..105 C (at this corner's process and supply)
* (before the transient: in this ngspice a .dc temp sweep run after any tran, without a reset,
*  gave a wrong solution, see docs/failures/bgr-dc-temp-after-tran.md)
dc temp 0 105 5
meas dc t_vmax max v(vbg)
meas dc t_vmin min v(vbg)
meas dc t_v0 find v(vbg) at=0
meas dc t_v105 find v(vbg) at=105
meas dc t_i0 find i(vs0) at=0
meas dc t_i105 find i(vs0) at=105
let vbg_spread_mv = (t_vmax-t_vmin)*1000
let swt = -i(vs0)/i(vrp)
meas dc t_swmax max swt
meas dc t_swmin min swt
let swing_spread_pct = (t_swmax-t_swmin)/t_swmax*100
let vbg_tc_ppm_per_k = (t_vmax-t_vmin)/t_vmax/105*1e6
let ib_temp_pct = (t_i105/t_i0-1)*100
let ib0_0c_ua = t_i0*1e6
let ib0_105c_ua = t_i105*1e6
echo "vbg_0c_v = $&t_v0"
echo "vbg_105c_v = $&t_v105"
echo "vbg_spread_0_105c_mv = $&vbg_spread_mv"
echo "vbg_box_tc_ppm_per_k = $&vbg_tc_ppm_per_k"
echo "ib0_0c_ua = $&ib0_0c_ua"
echo "ib0_105c_ua = $&ib0_105c_ua"
echo "ib0_change_0_to_105c_pct = $&ib_temp_pct"
echo "ib0_times_rppd_probe_spread_0_105c_pct = $&swing_spread_pct"
* ================= 6. start-up: all nodes 0 at t = 0, vddh ramps 0 -> vddh in 1 us
tran 5n 20u 0 5n uic
meas tran su_vbg find v(vbg) at=19.9u
meas tran su_ib0 find i(vs0) at=19.9u
meas tran su_ib11 find i(vs11) at=19.9u
meas tran su_vbgpk max v(vbg) from=1u to=20u
meas tran su_ibpk max i(vs0) from=1u to=20u
let v99 = 0.99*su_vbg
let i99 = 0.99*su_ib0
meas tran su_t_vbg99 when v(vbg)=$&v99 cross=last
meas tran su_t_ib99 when i(vs0)=$&i99 cross=last
let su_t_vbg_us = su_t_vbg99*1e6
let su_t_ib_us = su_t_ib99*1e6
let su_vbg_ovs_pct = (su_vbgpk/su_vbg-1)*100
let su_ib_ovs_pct = (su_ibpk/su_ib0-1)*100
let su_ib0_ua = su_ib0*1e6
let su_ib11_ua = su_ib11*1e6
let vbgop_v = $vbgop
let su_match = abs(su_vbg/vbgop_v-1)*100
echo "startup_vbg_at_20us_v = $&su_vbg"
echo "startup_ib0_at_20us_ua = $&su_ib0_ua"
echo "startup_ib11_at_20us_ua = $&su_ib11_ua"
echo "startup_vbg_within_1pct_after_us = $&su_t_vbg_us"
echo "startup_ib0_within_1pct_after_us = $&su_t_ib_us"
echo "startup_vbg_overshoot_pct = $&su_vbg_ovs_pct"
echo "startup_ib0_overshoot_pct = $&su_ib_ovs_pct"
echo "startup_vbg_vs_op_pct = $&su_match"
if su_match < 0.5
  echo "startup_ok = 1"
else
  echo "startup_ok = 0"
end

.endc
.end
