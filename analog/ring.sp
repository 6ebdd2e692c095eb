* EMILC ring: four-stage differential HBT CML ring oscillator with a 3-bit switched cap_cmim band
* bank and a 5-bit current-steering fine DAC. Main ring and replica are two instances.
*
* Ports: vddh vss ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on
*   ib      50 uA from the bandgap, into the diode-connected hv NMOS mref (V(ib) about 0.9 V)
*   c0..c2  band code, 1.2 V CMOS, c0 LSB; code 0 = every band capacitor on = lowest frequency
*   f0..f4  fine code, 1.2 V CMOS, f0 LSB; code 0 = most current in the latch pairs = lowest
*   xp/xn   stage-1 outputs (the injection nodes); op/on stage-4 outputs
*
* Topology of each stage k (k = 1..4, input a, output s):
*   qkm1/qkm2  npn13G2 Nx=2 differential pair, collectors on rppd loads rkp/rkn (330 ohm) to vddh,
*              emitters on the main tail tmk.
*   qkl1/qkl2  npn13G2 Nx=1 cross-coupled latch pair on the same loads, emitters on tlk. Its
*              negative conductance slows the stage: the share of the stage current that flows in
*              the latch sets the delay, and the fine DAC moves current between the two tails.
*   mkt        hv NMOS main tail, 140 units = 0.70 mA; mkl hv NMOS latch tail, 10 units = 50 uA.
*   fine DAC   for bit j: lv NMOS pair mkaj (gate fj, drain tmk) / mkbj (gate vref 0.8 V, drain tlk)
*              on a common source ukj, sunk by hv NMOS mkuj of 2^(j+1) units (10 uA x 2^j).
*              fj = 1 steers its current into the main pair, fj = 0 into the latch. Code 31:
*              1.01 mA main, 50 uA latch; code 0: 0.70 mA main, 0.36 mA latch. The stage total
*              stays 1.06 mA, so the swing does not move with the code.
*   band bank  on each output: cap_cmim of 1, 2, 4 unit capacitors to vss through an hv NMOS
*              switch of 1, 2, 4 unit widths; the switch gate is the inverted band bit (gj_n).
* Shared: the 50 uA reference mref (10 units), vref = 0.8 V from an rppd divider on vddh with a
* cap_cmim to vss, and three band-bit inverters (hv NMOS pull-down, 100 kohm rppd pull-up), which
* turn a 1.2 V code bit into a 0 / vddh switch gate, so that code 0 switches every capacitor in.
*
* Sizes and why:
* - Loads rppd w=2u l=2.54u (1.27 squares: 330 ohm of body, about 365 ohm with the model's two
*   contact heads): with 1.06 mA the swing seen in benches/blocks/ring_tb.sp at tt is 0.40 to
*   0.45 V per side (high about vddh-0.01, low about vddh-0.45), enough to switch the next pair
*   fully (> 8 Vt) and to drive the first divider.
*   w=2u keeps the rppd's width error small.
* - Main pair Nx=2: 1.0 mA is 0.5 mA per emitter unit, well under the 3 mA/Nx limit and near
*   peak fT; latch pair Nx=1 at 0.36 mA at most.
* - Tail unit: hv NMOS w=4u l=1u (about 5 uA each, Vov about 0.16 V), long L for output resistance
*   and matching; hv because the tails sit at about 1.45 V. The steering pair of bit j is lv NMOS
*   w=1u l=0.13u m=2^j, the same current density in every bit: a 0.4 V gate difference (1.2 V code
*   against 0.8 V vref) then steers each bit completely, and its sources sit at 0.3 V (code 0) or
*   0.7 V (code 1), above the sinks' saturation voltage. (With one w=2u pair for every bit, the
*   16-unit bit did not switch off its latch side and the curve fell at the 15-to-16 carry.)
* - Band unit: cap_cmim 4.2 x 4.2 um (26 fF) through an hv NMOS w=4u l=0.45u (about 150 ohm at
*   Vgs = 2.5 V, so the switched branch's corner frequency 1/(2 pi R C) is near 40 GHz), plus a
*   fixed cap_cmim of 4.16 x 4.16 um (26 fF) on each output that sets the top band. The unit sets
*   the band step (about 8 to 12 % of frequency) against the fine range (about 30 to 45 %), so
*   adjacent bands overlap by well over half a fine range; the fixed capacitor puts the top of
*   band 7 near 4.3 GHz and the bottom of band 0 near 1.7 GHz at typical, which leaves room for
*   the corners (the slow corner runs about 20 % slower, the fast one about 20 % faster).
* - Junction areas: the kit's MOS subcircuit computes as/ad/ps/pd from w and ng (pre_layout=1).
* - Wire loads: each stage output carries an estimated 8 fF (plain capacitor Cw): about 60 um of Metal2 and
*   Metal3 between the stage, the next stage's bases and the band bank, at about 0.13 fF/um.
*
* Measured (schematic, ngspice, bench tune: the ring in its loop loads, biased by the bandgap;
* run signoff sim signoff/emilc.toml tune --corner tt, 2026-12-18):
*   band 0 fine 0 1.673 GHz (lowest), band 7 fine 31 4.212 GHz (highest); each band rises
*   monotonically with the fine code; adjacent-band overlaps 85.8 84.7 83.0 80.4 76.7 71.0 61.7 %
*   of the lower band's fine range (bands 0/1 .. 6/7). The loop's preset at N = 16 is band 6,
*   fine 14, 3.2137 GHz free-running (bench loop, same day).
*
.subckt ring vddh vss ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on
.param wu=4u lu=1u cu=4.2u cfx=4.16u
*
* ---- bias: 50 uA reference, vref for the steering pairs, band-bit inverters
xmref ib ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xrv1 vddh vref vss rppd w=1u l=180u b=0
xrv2 vref vss vss rppd w=1u l=85u b=0
xcv vref vss cap_cmim w=20u l=20u
xrg0 vddh g0n vss rppd w=0.5u l=190u b=0
xmg0 g0n c0 vss vss sg13_hv_nmos w=1u l=0.45u
xrg1 vddh g1n vss rppd w=0.5u l=190u b=0
xmg1 g1n c1 vss vss sg13_hv_nmos w=1u l=0.45u
xrg2 vddh g2n vss rppd w=0.5u l=190u b=0
xmg2 g2n c2 vss vss sg13_hv_nmos w=1u l=0.45u
*
* ---- stage 1: input (op, on) crossed, i.e. (on, op); output (xp, xn)
xr1p vddh xp vss rppd w=2u l=2.54u b=0
xr1n vddh xn vss rppd w=2u l=2.54u b=0
xq1m1 xn on tm1 vss npn13G2 Nx=2
xq1m2 xp op tm1 vss npn13G2 Nx=2
xq1l1 xn xp tl1 vss npn13G2 Nx=1
xq1l2 xp xn tl1 vss npn13G2 Nx=1
xm1t tm1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=140
xm1l tl1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm1a0 tm1 f0 u10 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm1b0 tl1 vref u10 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm1u0 u10 ib vss vss sg13_hv_nmos w={wu/2} l={lu} m=1
xm1a1 tm1 f1 u11 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm1b1 tl1 vref u11 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm1u1 u11 ib vss vss sg13_hv_nmos w={wu} l={lu} m=1
xm1a2 tm1 f2 u12 vss sg13_lv_nmos w=1u l=0.13u m=1
xm1b2 tl1 vref u12 vss sg13_lv_nmos w=1u l=0.13u m=1
xm1u2 u12 ib vss vss sg13_hv_nmos w={wu} l={lu} m=2
xm1a3 tm1 f3 u13 vss sg13_lv_nmos w=1u l=0.13u m=2
xm1b3 tl1 vref u13 vss sg13_lv_nmos w=1u l=0.13u m=2
xm1u3 u13 ib vss vss sg13_hv_nmos w={wu} l={lu} m=4
xm1a4 tm1 f4 u14 vss sg13_lv_nmos w=1u l=0.13u m=4
xm1b4 tl1 vref u14 vss sg13_lv_nmos w=1u l=0.13u m=4
xm1u4 u14 ib vss vss sg13_hv_nmos w={wu} l={lu} m=8
xm1a5 tm1 f5 u15 vss sg13_lv_nmos w=1u l=0.13u m=8
xm1b5 tl1 vref u15 vss sg13_lv_nmos w=1u l=0.13u m=8
xm1u5 u15 ib vss vss sg13_hv_nmos w={wu} l={lu} m=16
xm1a6 tm1 f6 u16 vss sg13_lv_nmos w=1u l=0.13u m=16
xm1b6 tl1 vref u16 vss sg13_lv_nmos w=1u l=0.13u m=16
xm1u6 u16 ib vss vss sg13_hv_nmos w={wu} l={lu} m=32
xc1pf xp vss cap_cmim w={cfx} l={cfx}
xc1nf xn vss cap_cmim w={cfx} l={cfx}
xc1p0 xp b1p0 cap_cmim w={cu} l={cu}
xs1p0 b1p0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc1p1 xp b1p1 cap_cmim w={cu} l={cu} m=2
xs1p1 b1p1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc1p2 xp b1p2 cap_cmim w={cu} l={cu} m=4
xs1p2 b1p2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
xc1n0 xn b1n0 cap_cmim w={cu} l={cu}
xs1n0 b1n0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc1n1 xn b1n1 cap_cmim w={cu} l={cu} m=2
xs1n1 b1n1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc1n2 xn b1n2 cap_cmim w={cu} l={cu} m=4
xs1n2 b1n2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
Cw1p xp vss 8f
Cw1n xn vss 8f
*
* ---- stage 2: input (xp, xn); output (s2p, s2n)
xr2p vddh s2p vss rppd w=2u l=2.54u b=0
xr2n vddh s2n vss rppd w=2u l=2.54u b=0
xq2m1 s2n xp tm2 vss npn13G2 Nx=2
xq2m2 s2p xn tm2 vss npn13G2 Nx=2
xq2l1 s2n s2p tl2 vss npn13G2 Nx=1
xq2l2 s2p s2n tl2 vss npn13G2 Nx=1
xm2t tm2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=140
xm2l tl2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm2a0 tm2 f0 u20 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm2b0 tl2 vref u20 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm2u0 u20 ib vss vss sg13_hv_nmos w={wu/2} l={lu} m=1
xm2a1 tm2 f1 u21 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm2b1 tl2 vref u21 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm2u1 u21 ib vss vss sg13_hv_nmos w={wu} l={lu} m=1
xm2a2 tm2 f2 u22 vss sg13_lv_nmos w=1u l=0.13u m=1
xm2b2 tl2 vref u22 vss sg13_lv_nmos w=1u l=0.13u m=1
xm2u2 u22 ib vss vss sg13_hv_nmos w={wu} l={lu} m=2
xm2a3 tm2 f3 u23 vss sg13_lv_nmos w=1u l=0.13u m=2
xm2b3 tl2 vref u23 vss sg13_lv_nmos w=1u l=0.13u m=2
xm2u3 u23 ib vss vss sg13_hv_nmos w={wu} l={lu} m=4
xm2a4 tm2 f4 u24 vss sg13_lv_nmos w=1u l=0.13u m=4
xm2b4 tl2 vref u24 vss sg13_lv_nmos w=1u l=0.13u m=4
xm2u4 u24 ib vss vss sg13_hv_nmos w={wu} l={lu} m=8
xm2a5 tm2 f5 u25 vss sg13_lv_nmos w=1u l=0.13u m=8
xm2b5 tl2 vref u25 vss sg13_lv_nmos w=1u l=0.13u m=8
xm2u5 u25 ib vss vss sg13_hv_nmos w={wu} l={lu} m=16
xm2a6 tm2 f6 u26 vss sg13_lv_nmos w=1u l=0.13u m=16
xm2b6 tl2 vref u26 vss sg13_lv_nmos w=1u l=0.13u m=16
xm2u6 u26 ib vss vss sg13_hv_nmos w={wu} l={lu} m=32
xc2pf s2p vss cap_cmim w={cfx} l={cfx}
xc2nf s2n vss cap_cmim w={cfx} l={cfx}
xc2p0 s2p b2p0 cap_cmim w={cu} l={cu}
xs2p0 b2p0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc2p1 s2p b2p1 cap_cmim w={cu} l={cu} m=2
xs2p1 b2p1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc2p2 s2p b2p2 cap_cmim w={cu} l={cu} m=4
xs2p2 b2p2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
xc2n0 s2n b2n0 cap_cmim w={cu} l={cu}
xs2n0 b2n0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc2n1 s2n b2n1 cap_cmim w={cu} l={cu} m=2
xs2n1 b2n1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc2n2 s2n b2n2 cap_cmim w={cu} l={cu} m=4
xs2n2 b2n2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
Cw2p s2p vss 8f
Cw2n s2n vss 8f
*
* ---- stage 3: input (s2p, s2n); output (s3p, s3n)
xr3p vddh s3p vss rppd w=2u l=2.54u b=0
xr3n vddh s3n vss rppd w=2u l=2.54u b=0
xq3m1 s3n s2p tm3 vss npn13G2 Nx=2
xq3m2 s3p s2n tm3 vss npn13G2 Nx=2
xq3l1 s3n s3p tl3 vss npn13G2 Nx=1
xq3l2 s3p s3n tl3 vss npn13G2 Nx=1
xm3t tm3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=140
xm3l tl3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm3a0 tm3 f0 u30 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm3b0 tl3 vref u30 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm3u0 u30 ib vss vss sg13_hv_nmos w={wu/2} l={lu} m=1
xm3a1 tm3 f1 u31 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm3b1 tl3 vref u31 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm3u1 u31 ib vss vss sg13_hv_nmos w={wu} l={lu} m=1
xm3a2 tm3 f2 u32 vss sg13_lv_nmos w=1u l=0.13u m=1
xm3b2 tl3 vref u32 vss sg13_lv_nmos w=1u l=0.13u m=1
xm3u2 u32 ib vss vss sg13_hv_nmos w={wu} l={lu} m=2
xm3a3 tm3 f3 u33 vss sg13_lv_nmos w=1u l=0.13u m=2
xm3b3 tl3 vref u33 vss sg13_lv_nmos w=1u l=0.13u m=2
xm3u3 u33 ib vss vss sg13_hv_nmos w={wu} l={lu} m=4
xm3a4 tm3 f4 u34 vss sg13_lv_nmos w=1u l=0.13u m=4
xm3b4 tl3 vref u34 vss sg13_lv_nmos w=1u l=0.13u m=4
xm3u4 u34 ib vss vss sg13_hv_nmos w={wu} l={lu} m=8
xm3a5 tm3 f5 u35 vss sg13_lv_nmos w=1u l=0.13u m=8
xm3b5 tl3 vref u35 vss sg13_lv_nmos w=1u l=0.13u m=8
xm3u5 u35 ib vss vss sg13_hv_nmos w={wu} l={lu} m=16
xm3a6 tm3 f6 u36 vss sg13_lv_nmos w=1u l=0.13u m=16
xm3b6 tl3 vref u36 vss sg13_lv_nmos w=1u l=0.13u m=16
xm3u6 u36 ib vss vss sg13_hv_nmos w={wu} l={lu} m=32
xc3pf s3p vss cap_cmim w={cfx} l={cfx}
xc3nf s3n vss cap_cmim w={cfx} l={cfx}
xc3p0 s3p b3p0 cap_cmim w={cu} l={cu}
xs3p0 b3p0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc3p1 s3p b3p1 cap_cmim w={cu} l={cu} m=2
xs3p1 b3p1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc3p2 s3p b3p2 cap_cmim w={cu} l={cu} m=4
xs3p2 b3p2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
xc3n0 s3n b3n0 cap_cmim w={cu} l={cu}
xs3n0 b3n0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc3n1 s3n b3n1 cap_cmim w={cu} l={cu} m=2
xs3n1 b3n1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc3n2 s3n b3n2 cap_cmim w={cu} l={cu} m=4
xs3n2 b3n2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
Cw3p s3p vss 8f
Cw3n s3n vss 8f
*
* ---- stage 4: input (s3p, s3n); output (op, on)
xr4p vddh op vss rppd w=2u l=2.54u b=0
xr4n vddh on vss rppd w=2u l=2.54u b=0
xq4m1 on s3p tm4 vss npn13G2 Nx=2
xq4m2 op s3n tm4 vss npn13G2 Nx=2
xq4l1 on op tl4 vss npn13G2 Nx=1
xq4l2 op on tl4 vss npn13G2 Nx=1
xm4t tm4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=140
xm4l tl4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xm4a0 tm4 f0 u40 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm4b0 tl4 vref u40 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xm4u0 u40 ib vss vss sg13_hv_nmos w={wu/2} l={lu} m=1
xm4a1 tm4 f1 u41 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm4b1 tl4 vref u41 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xm4u1 u41 ib vss vss sg13_hv_nmos w={wu} l={lu} m=1
xm4a2 tm4 f2 u42 vss sg13_lv_nmos w=1u l=0.13u m=1
xm4b2 tl4 vref u42 vss sg13_lv_nmos w=1u l=0.13u m=1
xm4u2 u42 ib vss vss sg13_hv_nmos w={wu} l={lu} m=2
xm4a3 tm4 f3 u43 vss sg13_lv_nmos w=1u l=0.13u m=2
xm4b3 tl4 vref u43 vss sg13_lv_nmos w=1u l=0.13u m=2
xm4u3 u43 ib vss vss sg13_hv_nmos w={wu} l={lu} m=4
xm4a4 tm4 f4 u44 vss sg13_lv_nmos w=1u l=0.13u m=4
xm4b4 tl4 vref u44 vss sg13_lv_nmos w=1u l=0.13u m=4
xm4u4 u44 ib vss vss sg13_hv_nmos w={wu} l={lu} m=8
xm4a5 tm4 f5 u45 vss sg13_lv_nmos w=1u l=0.13u m=8
xm4b5 tl4 vref u45 vss sg13_lv_nmos w=1u l=0.13u m=8
xm4u5 u45 ib vss vss sg13_hv_nmos w={wu} l={lu} m=16
xm4a6 tm4 f6 u46 vss sg13_lv_nmos w=1u l=0.13u m=16
xm4b6 tl4 vref u46 vss sg13_lv_nmos w=1u l=0.13u m=16
xm4u6 u46 ib vss vss sg13_hv_nmos w={wu} l={lu} m=32
xc4pf op vss cap_cmim w={cfx} l={cfx}
xc4nf on vss cap_cmim w={cfx} l={cfx}
xc4p0 op b4p0 cap_cmim w={cu} l={cu}
xs4p0 b4p0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc4p1 op b4p1 cap_cmim w={cu} l={cu} m=2
xs4p1 b4p1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc4p2 op b4p2 cap_cmim w={cu} l={cu} m=4
xs4p2 b4p2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
xc4n0 on b4n0 cap_cmim w={cu} l={cu}
xs4n0 b4n0 g0n vss vss sg13_hv_nmos w=4u l=0.45u
xc4n1 on b4n1 cap_cmim w={cu} l={cu} m=2
xs4n1 b4n1 g1n vss vss sg13_hv_nmos w=4u l=0.45u m=2
xc4n2 on b4n2 cap_cmim w={cu} l={cu} m=4
xs4n2 b4n2 g2n vss vss sg13_hv_nmos w=4u l=0.45u m=4
Cw4p op vss 8f
Cw4n on vss 8f
.ends ring
