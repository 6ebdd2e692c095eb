EMILC ring development bench: the frequency's budget for extracted capacitance on the ring's nodes
* Run: scripts/devsim benches/blocks/ring_cap_budget_tb.sp [tt|slow|fast]  (every block of
* analog/ is read, so the ring is analog/ring.sp as it stands and cw_ring_div is the top level's).
* The circuit is ring_tb's and the tune bench's (benchlib.RING_CIRCUIT: bandgap bias, an idle
* injector on xp/xn, the ring-to-divider wire and the first divider on op/on, the divider's
* outputs carrying 8.6 fF as benchlib.first_divider_load gives). On top of the schematic's own
* loads (its Cw estimates included) the deck adds four groups of equal plain capacitors, one
* group at a time, each set by `alter` between transients:
*   out     cxo*: from each of the eight stage outputs (xp, xn, s2p, s2n, s3p, s3n, op, on) to
*           ground: the extra wire and junction capacitance of a drawn stage output;
*   tail    cxt*: from each stage's main and latch tail (tm1..tm4, tl1..tl4) to ground;
*   miller  cxm*: from each main-pair HBT's base to its collector (the stage's input net to its
*           output net, e.g. xp to s2n in stage 2): coupling between a stage's input and output
*           wires where they run side by side, which the stage's gain multiplies;
*   plate   cxp*: from the bottom plate of each of the 56 band units (node bKsI between cap_cmim
*           and its switch) to ground: the plate's Metal5 and its via stack to the switch, which
*           the kit's cap_cmim leaves to extraction (capacitors_mod.lib: "top/bottom plate
*           parasitic capacitance is included by parasiticC extraction"). It counts where the
*           switch is off (band 7: all seven units), in series with the unit.
* The ring's internal nodes are reached by their flattened names (xring.s2p, xring.tm1): ngspice
* names a subcircuit's internal node <instance>.<node>, and a top-level element on that name is
* on the node itself (checked against a copy of the ring with the capacitors inside the
* subcircuit: the same frequency to all six digits printed).
* Last for each code, the layout estimate's three cases with all four groups at once (RESULT
* ... estimate NAME out O plate P miller M tail T f_ghz F; capacitances in fF).
* Codes: band 7 fine 127 (the top of the range: fmax) and band 0 fine 0 (the bottom: fmin), set
* by `alter` of the code sources. One transient of 6.2 ns at a 5 ps step a point; the frequency
* over 6 whole cycles (band 7) or 4 (band 0) from the first rising zero crossing of
* v(op) - v(on) after 1.2 ns (the tune bench reads over 1.2 ns to its window's end: at zero
* added capacitance the two agree within 0.01 % at slow and fast). Prints one line RESULT band B
* fine F group G cx_ff C f_ghz F a point; a failed measurement leaves an error line, and devsim
* then exits non-zero.
* Measured: docs/ring-band-plan-extraction.md.
.csparam vddc={vdd}
vh vddh 0 {vddh}
vl vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
xbgr vddh 0 vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bgr
xring vddh 0 ib0 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
xinj vddh 0 ib2 0 vdd xp xn injector
cwop op 0 {cw_ring_div}
cwon on 0 {cw_ring_div}
xd1 vddh 0 ib4 op on d1p d1n cmldiv2
cw1p d1p 0 8.6f
cw1n d1n 0 8.6f
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=1u m=10
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=1u m=10
xl5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=1u m=10
xl6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=1u m=10
xl7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=1u m=10
xl8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=1u m=10
xl9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=1u m=10
xl10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=1u m=10
xl11 ib11 ib11 0 0 sg13_hv_nmos w=4u l=1u m=10
ikick xp 0 pulse(0 0.5m 10p 10p 10p 100p 1)
* ---- the added capacitance (0 until a loop below sets a group)
cxo1p xp 0 0
cxo1n xn 0 0
cxo2p xring.s2p 0 0
cxo2n xring.s2n 0 0
cxo3p xring.s3p 0 0
cxo3n xring.s3n 0 0
cxo4p op 0 0
cxo4n on 0 0
cxt1m xring.tm1 0 0
cxt1l xring.tl1 0 0
cxt2m xring.tm2 0 0
cxt2l xring.tl2 0 0
cxt3m xring.tm3 0 0
cxt3l xring.tl3 0 0
cxt4m xring.tm4 0 0
cxt4l xring.tl4 0 0
* base to collector of each main-pair HBT (analog/ring.sp: qkm1, qkm2)
cxm1a on xn 0
cxm1b op xp 0
cxm2a xp xring.s2n 0
cxm2b xn xring.s2p 0
cxm3a xring.s2p xring.s3n 0
cxm3b xring.s2n xring.s3p 0
cxm4a xring.s3p on 0
cxm4b xring.s3n op 0
* the bottom plate of each band unit (analog/ring.sp: node bKsI between cap_cmim ckI and its
* switch) to ground: the plate's own and its via stack's capacitance, which the kit's cap_cmim
* leaves to extraction
cxp1p0 xring.b1p0 0 0
cxp1p1 xring.b1p1 0 0
cxp1p2 xring.b1p2 0 0
cxp1p3 xring.b1p3 0 0
cxp1p4 xring.b1p4 0 0
cxp1p5 xring.b1p5 0 0
cxp1p6 xring.b1p6 0 0
cxp1n0 xring.b1n0 0 0
cxp1n1 xring.b1n1 0 0
cxp1n2 xring.b1n2 0 0
cxp1n3 xring.b1n3 0 0
cxp1n4 xring.b1n4 0 0
cxp1n5 xring.b1n5 0 0
cxp1n6 xring.b1n6 0 0
cxp2p0 xring.b2p0 0 0
cxp2p1 xring.b2p1 0 0
cxp2p2 xring.b2p2 0 0
cxp2p3 xring.b2p3 0 0
cxp2p4 xring.b2p4 0 0
cxp2p5 xring.b2p5 0 0
cxp2p6 xring.b2p6 0 0
cxp2n0 xring.b2n0 0 0
cxp2n1 xring.b2n1 0 0
cxp2n2 xring.b2n2 0 0
cxp2n3 xring.b2n3 0 0
cxp2n4 xring.b2n4 0 0
cxp2n5 xring.b2n5 0 0
cxp2n6 xring.b2n6 0 0
cxp3p0 xring.b3p0 0 0
cxp3p1 xring.b3p1 0 0
cxp3p2 xring.b3p2 0 0
cxp3p3 xring.b3p3 0 0
cxp3p4 xring.b3p4 0 0
cxp3p5 xring.b3p5 0 0
cxp3p6 xring.b3p6 0 0
cxp3n0 xring.b3n0 0 0
cxp3n1 xring.b3n1 0 0
cxp3n2 xring.b3n2 0 0
cxp3n3 xring.b3n3 0 0
cxp3n4 xring.b3n4 0 0
cxp3n5 xring.b3n5 0 0
cxp3n6 xring.b3n6 0 0
cxp4p0 xring.b4p0 0 0
cxp4p1 xring.b4p1 0 0
cxp4p2 xring.b4p2 0 0
cxp4p3 xring.b4p3 0 0
cxp4p4 xring.b4p4 0 0
cxp4p5 xring.b4p5 0 0
cxp4p6 xring.b4p6 0 0
cxp4n0 xring.b4n0 0 0
cxp4n1 xring.b4n1 0 0
cxp4n2 xring.b4n2 0 0
cxp4n3 xring.b4n3 0 0
cxp4n4 xring.b4n4 0 0
cxp4n5 xring.b4n5 0 0
cxp4n6 xring.b4n6 0 0
.control
set num_threads=1
* ---- band 7 fine 127: 6 cycles after 1.2 ns
let vb = 1 * vddc
let vf = 1 * vddc
alter vc0 dc = $&vb
alter vc1 dc = $&vb
alter vc2 dc = $&vb
alter vf0 dc = $&vf
alter vf1 dc = $&vf
alter vf2 dc = $&vf
alter vf3 dc = $&vf
alter vf4 dc = $&vf
alter vf5 dc = $&vf
alter vf6 dc = $&vf
foreach cx 0 5 10 15 20 25 30
  let cval = $cx * 1e-15
  alter cxo1p = $&cval
  alter cxo1n = $&cval
  alter cxo2p = $&cval
  alter cxo2n = $&cval
  alter cxo3p = $&cval
  alter cxo3n = $&cval
  alter cxo4p = $&cval
  alter cxo4n = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=7 td=1.2n
  let f_ghz = 6 / (tb - ta) / 1e9
  echo RESULT band 7 fine 127 group out cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
foreach cx 5 10 20
  let cval = $cx * 1e-15
  alter cxt1m = $&cval
  alter cxt1l = $&cval
  alter cxt2m = $&cval
  alter cxt2l = $&cval
  alter cxt3m = $&cval
  alter cxt3l = $&cval
  alter cxt4m = $&cval
  alter cxt4l = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=7 td=1.2n
  let f_ghz = 6 / (tb - ta) / 1e9
  echo RESULT band 7 fine 127 group tail cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
foreach cx 1 2 5
  let cval = $cx * 1e-15
  alter cxm1a = $&cval
  alter cxm1b = $&cval
  alter cxm2a = $&cval
  alter cxm2b = $&cval
  alter cxm3a = $&cval
  alter cxm3b = $&cval
  alter cxm4a = $&cval
  alter cxm4b = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=7 td=1.2n
  let f_ghz = 6 / (tb - ta) / 1e9
  echo RESULT band 7 fine 127 group miller cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
foreach cx 0.5 1 2
  let cval = $cx * 1e-15
  alter cxp1p0 = $&cval
  alter cxp1p1 = $&cval
  alter cxp1p2 = $&cval
  alter cxp1p3 = $&cval
  alter cxp1p4 = $&cval
  alter cxp1p5 = $&cval
  alter cxp1p6 = $&cval
  alter cxp1n0 = $&cval
  alter cxp1n1 = $&cval
  alter cxp1n2 = $&cval
  alter cxp1n3 = $&cval
  alter cxp1n4 = $&cval
  alter cxp1n5 = $&cval
  alter cxp1n6 = $&cval
  alter cxp2p0 = $&cval
  alter cxp2p1 = $&cval
  alter cxp2p2 = $&cval
  alter cxp2p3 = $&cval
  alter cxp2p4 = $&cval
  alter cxp2p5 = $&cval
  alter cxp2p6 = $&cval
  alter cxp2n0 = $&cval
  alter cxp2n1 = $&cval
  alter cxp2n2 = $&cval
  alter cxp2n3 = $&cval
  alter cxp2n4 = $&cval
  alter cxp2n5 = $&cval
  alter cxp2n6 = $&cval
  alter cxp3p0 = $&cval
  alter cxp3p1 = $&cval
  alter cxp3p2 = $&cval
  alter cxp3p3 = $&cval
  alter cxp3p4 = $&cval
  alter cxp3p5 = $&cval
  alter cxp3p6 = $&cval
  alter cxp3n0 = $&cval
  alter cxp3n1 = $&cval
  alter cxp3n2 = $&cval
  alter cxp3n3 = $&cval
  alter cxp3n4 = $&cval
  alter cxp3n5 = $&cval
  alter cxp3n6 = $&cval
  alter cxp4p0 = $&cval
  alter cxp4p1 = $&cval
  alter cxp4p2 = $&cval
  alter cxp4p3 = $&cval
  alter cxp4p4 = $&cval
  alter cxp4p5 = $&cval
  alter cxp4p6 = $&cval
  alter cxp4n0 = $&cval
  alter cxp4n1 = $&cval
  alter cxp4n2 = $&cval
  alter cxp4n3 = $&cval
  alter cxp4n4 = $&cval
  alter cxp4n5 = $&cval
  alter cxp4n6 = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=7 td=1.2n
  let f_ghz = 6 / (tb - ta) / 1e9
  echo RESULT band 7 fine 127 group plate cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
* the layout estimate's cases (docs/ring-band-plan-extraction.md): all four groups at once
let cval = 5e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 1.1e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.3e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 5e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=7 td=1.2n
let f_ghz = 6 / (tb - ta) / 1e9
echo RESULT band 7 fine 127 estimate low out 5 plate 1.1 miller 0.3 tail 5 f_ghz $&f_ghz
destroy all
let cval = 8.4e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 1.5e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.4e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 10e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=7 td=1.2n
let f_ghz = 6 / (tb - ta) / 1e9
echo RESULT band 7 fine 127 estimate central out 8.4 plate 1.5 miller 0.4 tail 10 f_ghz $&f_ghz
destroy all
let cval = 12e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 3.0e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.5e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 20e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=7 td=1.2n
let f_ghz = 6 / (tb - ta) / 1e9
echo RESULT band 7 fine 127 estimate high out 12 plate 3.0 miller 0.5 tail 20 f_ghz $&f_ghz
destroy all
let cval = 0
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
* ---- band 0 fine 0: 4 cycles after 1.2 ns
let vb = 0 * vddc
let vf = 0 * vddc
alter vc0 dc = $&vb
alter vc1 dc = $&vb
alter vc2 dc = $&vb
alter vf0 dc = $&vf
alter vf1 dc = $&vf
alter vf2 dc = $&vf
alter vf3 dc = $&vf
alter vf4 dc = $&vf
alter vf5 dc = $&vf
alter vf6 dc = $&vf
foreach cx 0 5 10 15 20 25 30
  let cval = $cx * 1e-15
  alter cxo1p = $&cval
  alter cxo1n = $&cval
  alter cxo2p = $&cval
  alter cxo2n = $&cval
  alter cxo3p = $&cval
  alter cxo3n = $&cval
  alter cxo4p = $&cval
  alter cxo4n = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=5 td=1.2n
  let f_ghz = 4 / (tb - ta) / 1e9
  echo RESULT band 0 fine 0 group out cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
foreach cx 5 10 20
  let cval = $cx * 1e-15
  alter cxt1m = $&cval
  alter cxt1l = $&cval
  alter cxt2m = $&cval
  alter cxt2l = $&cval
  alter cxt3m = $&cval
  alter cxt3l = $&cval
  alter cxt4m = $&cval
  alter cxt4l = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=5 td=1.2n
  let f_ghz = 4 / (tb - ta) / 1e9
  echo RESULT band 0 fine 0 group tail cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
foreach cx 1 2 5
  let cval = $cx * 1e-15
  alter cxm1a = $&cval
  alter cxm1b = $&cval
  alter cxm2a = $&cval
  alter cxm2b = $&cval
  alter cxm3a = $&cval
  alter cxm3b = $&cval
  alter cxm4a = $&cval
  alter cxm4b = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=5 td=1.2n
  let f_ghz = 4 / (tb - ta) / 1e9
  echo RESULT band 0 fine 0 group miller cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
foreach cx 0.5 1 2
  let cval = $cx * 1e-15
  alter cxp1p0 = $&cval
  alter cxp1p1 = $&cval
  alter cxp1p2 = $&cval
  alter cxp1p3 = $&cval
  alter cxp1p4 = $&cval
  alter cxp1p5 = $&cval
  alter cxp1p6 = $&cval
  alter cxp1n0 = $&cval
  alter cxp1n1 = $&cval
  alter cxp1n2 = $&cval
  alter cxp1n3 = $&cval
  alter cxp1n4 = $&cval
  alter cxp1n5 = $&cval
  alter cxp1n6 = $&cval
  alter cxp2p0 = $&cval
  alter cxp2p1 = $&cval
  alter cxp2p2 = $&cval
  alter cxp2p3 = $&cval
  alter cxp2p4 = $&cval
  alter cxp2p5 = $&cval
  alter cxp2p6 = $&cval
  alter cxp2n0 = $&cval
  alter cxp2n1 = $&cval
  alter cxp2n2 = $&cval
  alter cxp2n3 = $&cval
  alter cxp2n4 = $&cval
  alter cxp2n5 = $&cval
  alter cxp2n6 = $&cval
  alter cxp3p0 = $&cval
  alter cxp3p1 = $&cval
  alter cxp3p2 = $&cval
  alter cxp3p3 = $&cval
  alter cxp3p4 = $&cval
  alter cxp3p5 = $&cval
  alter cxp3p6 = $&cval
  alter cxp3n0 = $&cval
  alter cxp3n1 = $&cval
  alter cxp3n2 = $&cval
  alter cxp3n3 = $&cval
  alter cxp3n4 = $&cval
  alter cxp3n5 = $&cval
  alter cxp3n6 = $&cval
  alter cxp4p0 = $&cval
  alter cxp4p1 = $&cval
  alter cxp4p2 = $&cval
  alter cxp4p3 = $&cval
  alter cxp4p4 = $&cval
  alter cxp4p5 = $&cval
  alter cxp4p6 = $&cval
  alter cxp4n0 = $&cval
  alter cxp4n1 = $&cval
  alter cxp4n2 = $&cval
  alter cxp4n3 = $&cval
  alter cxp4n4 = $&cval
  alter cxp4n5 = $&cval
  alter cxp4n6 = $&cval
  tran 5p 6.2n
  let ringd = v(op) - v(on)
  meas tran ta when ringd=0 rise=1 td=1.2n
  meas tran tb when ringd=0 rise=5 td=1.2n
  let f_ghz = 4 / (tb - ta) / 1e9
  echo RESULT band 0 fine 0 group plate cx_ff $cx f_ghz $&f_ghz
  destroy all
end
let cval = 0
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
* the layout estimate's cases (docs/ring-band-plan-extraction.md): all four groups at once
let cval = 5e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 1.1e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.3e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 5e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=5 td=1.2n
let f_ghz = 4 / (tb - ta) / 1e9
echo RESULT band 0 fine 0 estimate low out 5 plate 1.1 miller 0.3 tail 5 f_ghz $&f_ghz
destroy all
let cval = 8.4e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 1.5e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.4e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 10e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=5 td=1.2n
let f_ghz = 4 / (tb - ta) / 1e9
echo RESULT band 0 fine 0 estimate central out 8.4 plate 1.5 miller 0.4 tail 10 f_ghz $&f_ghz
destroy all
let cval = 12e-15
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
let cval = 3.0e-15
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
let cval = 0.5e-15
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
let cval = 20e-15
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
tran 5p 6.2n
let ringd = v(op) - v(on)
meas tran ta when ringd=0 rise=1 td=1.2n
meas tran tb when ringd=0 rise=5 td=1.2n
let f_ghz = 4 / (tb - ta) / 1e9
echo RESULT band 0 fine 0 estimate high out 12 plate 3.0 miller 0.5 tail 20 f_ghz $&f_ghz
destroy all
let cval = 0
alter cxo1p = $&cval
alter cxo1n = $&cval
alter cxo2p = $&cval
alter cxo2n = $&cval
alter cxo3p = $&cval
alter cxo3n = $&cval
alter cxo4p = $&cval
alter cxo4n = $&cval
alter cxp1p0 = $&cval
alter cxp1p1 = $&cval
alter cxp1p2 = $&cval
alter cxp1p3 = $&cval
alter cxp1p4 = $&cval
alter cxp1p5 = $&cval
alter cxp1p6 = $&cval
alter cxp1n0 = $&cval
alter cxp1n1 = $&cval
alter cxp1n2 = $&cval
alter cxp1n3 = $&cval
alter cxp1n4 = $&cval
alter cxp1n5 = $&cval
alter cxp1n6 = $&cval
alter cxp2p0 = $&cval
alter cxp2p1 = $&cval
alter cxp2p2 = $&cval
alter cxp2p3 = $&cval
alter cxp2p4 = $&cval
alter cxp2p5 = $&cval
alter cxp2p6 = $&cval
alter cxp2n0 = $&cval
alter cxp2n1 = $&cval
alter cxp2n2 = $&cval
alter cxp2n3 = $&cval
alter cxp2n4 = $&cval
alter cxp2n5 = $&cval
alter cxp2n6 = $&cval
alter cxp3p0 = $&cval
alter cxp3p1 = $&cval
alter cxp3p2 = $&cval
alter cxp3p3 = $&cval
alter cxp3p4 = $&cval
alter cxp3p5 = $&cval
alter cxp3p6 = $&cval
alter cxp3n0 = $&cval
alter cxp3n1 = $&cval
alter cxp3n2 = $&cval
alter cxp3n3 = $&cval
alter cxp3n4 = $&cval
alter cxp3n5 = $&cval
alter cxp3n6 = $&cval
alter cxp4p0 = $&cval
alter cxp4p1 = $&cval
alter cxp4p2 = $&cval
alter cxp4p3 = $&cval
alter cxp4p4 = $&cval
alter cxp4p5 = $&cval
alter cxp4p6 = $&cval
alter cxp4n0 = $&cval
alter cxp4n1 = $&cval
alter cxp4n2 = $&cval
alter cxp4n3 = $&cval
alter cxp4n4 = $&cval
alter cxp4n5 = $&cval
alter cxp4n6 = $&cval
alter cxm1a = $&cval
alter cxm1b = $&cval
alter cxm2a = $&cval
alter cxm2b = $&cval
alter cxm3a = $&cval
alter cxm3b = $&cval
alter cxm4a = $&cval
alter cxm4b = $&cval
alter cxt1m = $&cval
alter cxt1l = $&cval
alter cxt2m = $&cval
alter cxt2l = $&cval
alter cxt3m = $&cval
alter cxt3l = $&cval
alter cxt4m = $&cval
alter cxt4l = $&cval
.endc
.end
