* bgr: bandgap reference and twelve 50 uA bias outputs for EMILC (vddh domain).
*
* Ports (specification block list): vddh vss vbg ib0 .. ib11
*
* Topology (two lines)
*   Current-mode (sum-of-currents) bandgap on npn13G2 and rppd, closed by one PMOS-input OTA:
*   I = Vbe/R2 + VT*ln(8)/R1; long-L sg13_hv_pmos mirrors copy I 1:1 to vbg (R3) and ib0..ib11.
*
* Circuit
*   M1 feeds node na = Q1 (4 x npn13G2 Nx=1, diode) in parallel with R2a to vss; M2 feeds node
*   nb = R1 in series with Q2 (32 x npn13G2 Nx=1, diode, area ratio 8) in parallel with R2b to vss.
*   The OTA forces V(na) = V(nb) and drives the common PMOS gate pg. M3 drives the same current
*   into R3: vbg = I*R3. Every mirror device (M1..M3, XO0..XO11) has a 2 kohm rppd source
*   resistor to vddh. Start-up: an always-on weak PMOS pulls node su high; while vbg is low, su
*   turns on an NMOS that pulls pg down (all mirrors on); once vbg is up the sense NMOS holds su at
*   ~70 mV and the start-up NMOS is off (it carries < 0.05 nA in operation).
*
* Why the output current is vbg/R (a bandgap voltage over an rppd resistor)
*   I = (Vbe + (R2/R1)*VT*ln8)/R2 = vbg/R3, with R1, R2, R3 all rppd of one width, so every output
*   scales as 1/R_rppd over resistor corners and temperature: a consumer that turns ibK into a
*   voltage on an rppd load (the CML swing I*R of the rings and dividers) gets a swing set by the
*   bandgap, not by the sheet resistance. Measured on an 8 kohm rppd probe in the bench:
*   ib0*R = 0.3990 V (tt), 0.4006 V (slow), 0.3984 V (fast), and within 0.12 % from 0 to 105 C at
*   each corner. A PTAT current would move that swing by about +40 % from 0 to 105 C (378/273 K
*   times the rppd TC; estimate, not simulated); a constant current would carry the +-10 % rppd
*   corner into it. The current itself therefore is NOT constant: it is 50.0 uA at
*   tt, 45.0 uA at slow (rppd 286 ohm/sq), 55.7 uA at fast (234 ohm/sq), and falls about 2 % from
*   0 to 105 C (rppd TC1 170 ppm/K). A consumer that needs a fixed current must not take ibK as one.
*
* Sizes and why
*   Mirror unit (M1, M2, M3, XO0..XO11): sg13_hv_pmos W=60u L=4u ng=6 (10 um fingers) over a
*   2 kohm rppd (w=2u l=15.2u). L = 4 um for output resistance: no cascode is needed (and none
*   fits: at slow, vddh = 2.375 V leaves 0.575 V above a 1.8 V load, and this device alone needs
*   about 0.36 V for 97 % of its current plus the 0.09 V source-resistor drop); measured output
*   change 0.28..0.54 % over a 0.4..1.8 V load. W/L = 15 keeps |Vsd,sat| low for that compliance.
*   Area 240 um2: with the kit's hv PMOS mismatch (4.5 mV*um Vt, 0.4 %*um beta) each output is
*   ~0.13 % sigma. The source resistor lowers pg by ~0.15 V, which keeps the OTA input pair in
*   saturation at ff/105 C/2.625 V (see docs/failures/bgr-ota-headroom-fast-hot.md); it also
*   degenerates the mirrors (less Vt mismatch and output noise). Core and outputs are one unit:
*   the ratio is 1:1 by construction.
*   Q1 = 4 units, Q2 = 32 units, separate instances so that the kit's 10 % per-instance emitter
*   area mismatch averages (it was the largest term of vbg's sigma with 2/16 units, see
*   docs/failures/bgr-mismatch-sigma.md); ratio 8 gives dVbe = 54 mV at 27 C. Each Q1 unit
*   carries about 4 uA, far below the kit's 3 mA per Nx; VCE = VBE (diode).
*   R2a = R2b = rppd w=2u l=161.1u (~20.9 kohm): CTAT current and level. R1 = rppd w=2u l=26u
*   (~3.4 kohm): PTAT weight, set for the flattest vbg over 0..105 C at tt. R3 = rppd w=2u
*   l=185.6u (~24.0 kohm): vbg = I*R3 = 1.200 V at I = 50 uA. Width 2 um for matching (rppd
*   1.5 %*um sheet mismatch) and a small share of contact resistance.
*   OTA: PMOS input pair xmia/xmib W=40u L=8u ng=4 (320 um2 each: 0.25 mV Vt sigma), bulks at
*   vddh; NMOS mirror load W=8u L=16u (128 um2; W/L = 0.5 keeps its Vgs near 1.05 V, so that
*   xmib stays >= 0.47 V above saturation at 105 C; xmia keeps 0.13 V at ff/105 C/2.625 V, its
*   worst case); tail W=12u L=4u over 10 kohm from pg, so the 10 uA tail tracks the core current.
*   Single stage: its output pg carries the gates of all fifteen mirror devices (several pF to
*   vddh): the dominant pole, and good supply rejection at high frequency. Loop gain 43..46 dB,
*   unity gain 113..171 kHz, phase margin 88.5 degrees at tt/slow/fast (scratch deck that breaks
*   the loop at the gates of M1/M2 with an AC source, not in the project).
*   Start-up: pull-up hv PMOS W=0.5u L=20u with gate at vss (0.8..1.6 uA), sense hv NMOS
*   W=1u L=4u with gate at vbg, start-up hv NMOS W=2u L=1u on pg. Without it the zero-current
*   state is left only by leakage: in a scratch run starting at pg = vddh with the supply up, vbg
*   was still at 1.06 V after 20 us at tt; with it, vbg is within 1 % after 0.1 us.
*   Junction areas: left 0 on every MOS device, so the kit subcircuit (pre_layout=1) computes
*   as/ad/ps/pd from w and ng.
*   Wire loads (plain capacitors, estimates): pg 40 fF (about 400 um of Metal2 along the row of
*   fifteen mirror devices at about 0.1 fF/um); vbg 5 fF (50 um of Metal2 to the pin); na, nb
*   3 fF each (30 um of Metal2). No wire resistor inside: no net here carries a DC current that a
*   few ohms would move measurably. The routes from ibK to the consumers belong to the top level
*   and are modelled in the bench (200 ohm, 100 fF each).
*   Devices: 19 sg13_hv_pmos, 4 sg13_hv_nmos, 36 npn13G2, 20 rppd (79), plus 4 plain wire capacitors (estimates).
*
* vbg is the voltage across R3 (source impedance ~24 kohm): for observation or a high-impedance
*   input only. Loading it does not change ibK (R3 is outside the core loop).
*
* Measured (schematic, ngspice, benches/blocks/bgr_tb.sp; tt / slow / fast corner headers)
*   vddh                                   2.500 / 2.375 / 2.625 V
*   vbg                                    1.2000 / 1.2052 / 1.1979 V
*   ib0..ib11 each (into npn + 4 kohm)     49.98 / 44.95 / 55.66 uA (all twelve equal: no mismatch
*                                          in these corner runs)
*   ib pin voltage (bgr side of the route) 0.979 / 0.903 / 1.004 V (consumer side 10 mV lower)
*   compliance, one output 0.4..1.8 V      +0.08 .. -0.25 / +0.08 .. -0.46 / +0.08 .. -0.20 %
*                                          (at 0.4 V .. at 1.8 V, against its current at the
*                                          loaded pin voltage; limit +-3 %)
*   supply current, power (all outputs)    761 / 684 / 848 uA;  1.90 / 1.62 / 2.23 mW (budget 3)
*   line: vddh 2.375 -> 2.625 V            vbg +2.9 / +3.3 / +2.9 mV; ib0 +0.23 / +0.26 / +0.23 %
*   vbg over 0..105 C (.dc temp)           spread 0.68 mV at tt process (1.48 slow, 0.71 fast)
*   ib0 over 0..105 C                      -1.96 / -1.81 / -1.98 %
*   ib0 * R_rppd probe over 0..105 C       within 0.06 / 0.12 / 0.07 %
*   start-up, all nodes 0, vddh 0->vddh    vbg and ib0 within 1 % after 3.19 / 4.54 / 3.03 us,
*     in 1 us                              no overshoot, final = operating point
*   ib0 current noise (into its load)      18.1 / 20.1 / 18.1 pA/rtHz at 10 kHz;
*                                          2.99 / 2.67 / 3.26 pA/rtHz at 1 MHz;
*                                          18.9 / 19.5 / 19.1 nA rms 10 kHz..100 MHz (0.04 %)
*   Mismatch (scratch Monte Carlo, not in the project: tt with the kit's mos_tt_mismatch,
*   res_typ_mismatch and hbt_typ_mismatch sections, 27 C, op, seeds 1..60; 57 runs
*   parsed, 3 result lines were garbled by solver notes in the log):
*   output-to-output difference of a pair 0.20 % sigma (max 0.64 % over 342 pairs); each output
*   against the block mean 0.13 % sigma; the block's common current 1.26 % sigma and vbg
*   14.9 mV sigma (the HBT area mismatch and the OTA offset, common to all twelve outputs).
*
.subckt bgr vddh vss vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11

* ---- core mirror (same unit as the outputs)
xm1 na pg s_xm1 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xm1 vddh s_xm1 vss rppd w=2u l=15.2u b=0
xm2 nb pg s_xm2 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xm2 vddh s_xm2 vss rppd w=2u l=15.2u b=0
xm3 vbg pg s_xm3 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xm3 vddh s_xm3 vss rppd w=2u l=15.2u b=0

* ---- bandgap core: Q1 (4 units) on na, Q2 (32 units) behind R1 on nb
xq1_0 na na vss vss npn13G2 Nx=1
xq1_1 na na vss vss npn13G2 Nx=1
xq1_2 na na vss vss npn13G2 Nx=1
xq1_3 na na vss vss npn13G2 Nx=1
xq2_0 nq nq vss vss npn13G2 Nx=1
xq2_1 nq nq vss vss npn13G2 Nx=1
xq2_2 nq nq vss vss npn13G2 Nx=1
xq2_3 nq nq vss vss npn13G2 Nx=1
xq2_4 nq nq vss vss npn13G2 Nx=1
xq2_5 nq nq vss vss npn13G2 Nx=1
xq2_6 nq nq vss vss npn13G2 Nx=1
xq2_7 nq nq vss vss npn13G2 Nx=1
xq2_8 nq nq vss vss npn13G2 Nx=1
xq2_9 nq nq vss vss npn13G2 Nx=1
xq2_10 nq nq vss vss npn13G2 Nx=1
xq2_11 nq nq vss vss npn13G2 Nx=1
xq2_12 nq nq vss vss npn13G2 Nx=1
xq2_13 nq nq vss vss npn13G2 Nx=1
xq2_14 nq nq vss vss npn13G2 Nx=1
xq2_15 nq nq vss vss npn13G2 Nx=1
xq2_16 nq nq vss vss npn13G2 Nx=1
xq2_17 nq nq vss vss npn13G2 Nx=1
xq2_18 nq nq vss vss npn13G2 Nx=1
xq2_19 nq nq vss vss npn13G2 Nx=1
xq2_20 nq nq vss vss npn13G2 Nx=1
xq2_21 nq nq vss vss npn13G2 Nx=1
xq2_22 nq nq vss vss npn13G2 Nx=1
xq2_23 nq nq vss vss npn13G2 Nx=1
xq2_24 nq nq vss vss npn13G2 Nx=1
xq2_25 nq nq vss vss npn13G2 Nx=1
xq2_26 nq nq vss vss npn13G2 Nx=1
xq2_27 nq nq vss vss npn13G2 Nx=1
xq2_28 nq nq vss vss npn13G2 Nx=1
xq2_29 nq nq vss vss npn13G2 Nx=1
xq2_30 nq nq vss vss npn13G2 Nx=1
xq2_31 nq nq vss vss npn13G2 Nx=1
xr1 nb nq vss rppd w=2u l=26u b=0
xr2a na vss vss rppd w=2u l=161.1u b=0
xr2b nb vss vss rppd w=2u l=161.1u b=0
xr3 vbg vss vss rppd w=2u l=185.6u b=0

* ---- OTA: output pg rises with V(nb) - V(na)
xmt nt pg s_xmt vddh sg13_hv_pmos w=12u l=4u ng=2
xrs_xmt vddh s_xmt vss rppd w=2u l=76.9u b=0
xmia pg na nt vddh sg13_hv_pmos w=40u l=8u ng=4
xmib nm nb nt vddh sg13_hv_pmos w=40u l=8u ng=4
xmnb nm nm vss vss sg13_hv_nmos w=8u l=16u
xmna pg nm vss vss sg13_hv_nmos w=8u l=16u

* ---- start-up
xms3 su vss vddh vddh sg13_hv_pmos w=0.5u l=20u
xms2 su vbg vss vss sg13_hv_nmos w=1u l=4u
xms1 pg su vss vss sg13_hv_nmos w=2u l=1u

* ---- twelve outputs, each sourcing I = vbg/R3 from vddh
xo0 ib0 pg s_xo0 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo0 vddh s_xo0 vss rppd w=2u l=15.2u b=0
xo1 ib1 pg s_xo1 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo1 vddh s_xo1 vss rppd w=2u l=15.2u b=0
xo2 ib2 pg s_xo2 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo2 vddh s_xo2 vss rppd w=2u l=15.2u b=0
xo3 ib3 pg s_xo3 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo3 vddh s_xo3 vss rppd w=2u l=15.2u b=0
xo4 ib4 pg s_xo4 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo4 vddh s_xo4 vss rppd w=2u l=15.2u b=0
xo5 ib5 pg s_xo5 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo5 vddh s_xo5 vss rppd w=2u l=15.2u b=0
xo6 ib6 pg s_xo6 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo6 vddh s_xo6 vss rppd w=2u l=15.2u b=0
xo7 ib7 pg s_xo7 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo7 vddh s_xo7 vss rppd w=2u l=15.2u b=0
xo8 ib8 pg s_xo8 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo8 vddh s_xo8 vss rppd w=2u l=15.2u b=0
xo9 ib9 pg s_xo9 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo9 vddh s_xo9 vss rppd w=2u l=15.2u b=0
xo10 ib10 pg s_xo10 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo10 vddh s_xo10 vss rppd w=2u l=15.2u b=0
xo11 ib11 pg s_xo11 vddh sg13_hv_pmos w=60u l=4u ng=6
xrs_xo11 vddh s_xo11 vss rppd w=2u l=15.2u b=0

* ---- estimated wire loads (see header)
Cwpg pg vss 40f
Cwvbg vbg vss 5f
Cwna na vss 3f
Cwnb nb vss 3f
.ends bgr
