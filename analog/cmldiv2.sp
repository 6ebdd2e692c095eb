* cmldiv2 -- HBT CML master-slave divide-by-2 (vddh 2.5 V domain), EMILC output path and replica.
* Ports: vddh vss ib ip in op on
*   ip/in  differential CML clock (high about vddh-0.05 V, low about vddh-0.40 V; the ring's
*          deepest swing, at fast, goes down to about vddh-0.75 V)
*   op/on  differential CML output at ip/in's frequency / 2; slave-latch outputs, high about
*          vddh-0.07 V, single-ended swing 0.30..0.41 V (slow..fast)
*   ib     50 uA bias in (from bgr), into a diode-connected npn13G2 with emitter degeneration
*
* Topology
*   ip/in -> emitter followers (one VBE down, so that the clock pair's bases sit below the
*   latches' emitters; their collectors on one common node fc, a resistor under vddh and a
*   capacitor to vss) -> the bottom clock pairs of two CML latches (master transparent while ip
*   is high, slave while in is high), each with its data pair and cross-coupled hold pair on rppd
*   loads under one common rppd; the slave's outputs are op/on and feed the master's data pair
*   crossed (toggle). All tails and follower currents mirror the ib diode; degenerated mirrors.
*
* Sizes and reasons
*   Bias diode Xqd Nx=1 at 50 uA, 3.97 kohm of rppd in its emitter (about 0.19 V): with the
*     same drop under each mirror device, the mirror ratio is set mainly by the resistor ratio;
*     the ib pin sits at VBE + 0.19 V, about 0.89 to 0.97 V (the bandgap allows 0.4 to 1.8 V).
*   Latch tails Xqtm/Xqts Nx=4 over 262 ohm: about 0.59 mA each at tt (12x ib; Nx=4 keeps the
*     emitter current density about 3x the diode's). A tail of 0.6 mA is far below the
*     npn13G2 peak-fT current, yet the schematic divided at 14 GHz input with the former 584 ohm
*     loads (the highest tried) and divides at 5.5 GHz, the bench's highest case, with the
*     present loads: margin kept for layout parasitics.
*   Loads about 677 ohm each (rppd w 1 um, l 2.35 um: 260 ohm/sq x 2.35 / 1.006 squares plus
*     its two heads of 35 ohm, the kit's rzspec / w; 680 ohm was the figure aimed at): about
*     0.57 mA x 677 ohm = 0.38 V single-ended swing at tt. They were 584 ohm: with the
*     bandgap's own current (45 uA at slow) that gave only 0.26..0.29 V at slow
*     (docs/failures/cmldiv2-swing-slow.md); 677 ohm keeps at least 0.295 V at slow up to 4.4 GHz input, and 0.41 V at fast stays within the
*     interface's levels. Common top resistor 45 ohm (w 5 um, l 0.6 um) carries both tails
*     (1.15 mA): it drops about 0.05 V, so the high level is about vddh-0.07 V like the ring's.
*     Over corners the tail current (ib x resistor ratio) follows vbg/R and the loads follow R,
*     so I*R moves only with temperature and the pair's switching: 0.30..0.41 V (slow..fast).
*   Followers Xqfp/Xqfn Nx=1, current sources Xqsp/Xqsn Nx=2 over 525 ohm: about 0.30 mA
*     each; estimate: slews a clock-pair base (about 10 fF with wire) by 0.35 V in about 12 ps.
*     Each source has 1.1 kohm of rppd (w 1 um, l 4 um) in its collector: it drops about 0.33 V,
*     so the source's VCE stays under 1.45 V at fast (it reached 1.57 V without it, within
*     0.03 V of BVCEO; docs/failures/cmldiv2-follower-source-vce.md); the follower's output node
*     and its speed are unchanged (the resistor sits between the node and a current source).
*   Followers' common collector fc: 580 ohm of rppd (w 2 um, l 4.2 um) from vddh, 100 fF
*     cap_cmim (8.2 x 8.2 um) to vss. With their collectors on vddh the followers reached VCE
*     1.50 V in the whole loop at tt (VCE at the input's low = vddh - v(base) + VBE), over the
*     project's 1.45 V (docs/failures/cmldiv2-follower-vce.md). The two followers' currents sum to
*     the two sources' 0.6 mA, so fc sits 0.31..0.36 V under vddh (0.6 mA x 580 ohm; slow..fast),
*     taking that much off VCE at the low; the base-collector forward bias at the input's high level
*     (vddh-0.05..0.07 V) is then about 0.3 V, under the 0.4 V where the follower would saturate.
*     The capacitor takes each edge's charge (one follower surges while the other is cut off, about
*     3.5 fC, a 35 mV step), so fc does not rise back to vddh at the low of the swing as a resistor
*     in each follower's own collector did (845 ohm each left 1.59 V at fast).
*   Latch devices Nx=1 (the smallest; least capacitance at 0.3 to 0.6 mA).
*   Headroom at vddh 2.375 V: clock-pair base high = vddh-0.05-VBE, latch emitters = vddh-0.07-VBE,
*     so the clock pair's VBC is about 0; the tail's VCE is about 0.6 V at rest, 0.5 V at the
*     clock edge dip. The ON hold/data device has VBC up to +0.44 V (the swing, fast corner; 0.45 V
*     with the deepest input): quasi-saturation, VCE down to 0.15..0.3 V during the transitions
*     (below the model's 0.4 V measured range); the division at 5.5 GHz at fast and 1.2 GHz at slow
*     is the evidence that it does not cost the speed that matters (a level shift of the data pairs'
*     bases would remove it at the cost of four more followers; not done).
*   Devices: 19 npn13G2, 13 rppd (b=0), 1 cap_cmim, and 13 plain wire capacitors (estimates); no
*     MOS (so no junction areas to give); npn13G2 keeps the kit default selft=1 (self-heating).
*
* Measured (schematic, ngspice 45, `scripts/devsim benches/blocks/cmldiv2_tb.sp tt|slow|fast`,
* 2026-12-20, one run per corner: two dividers chained behind a CML-buffer stand-in of the ring,
* the second loaded by the real cml2cmos; all three biased by the real bandgap, bgr). These runs
* had the followers' common collector node below and the former internal wire estimates (about
* 0.1 fF/um, now 0.16: see the wire loads at the end); they have not been run again with the
* present wire estimates, which load each node by 1 to 2 fF more.
*   corner                                 tt            slow          fast
*   divides, both stages, all 10 cases     yes           yes           yes
*     (chain input 5.5, 4.4, 3.2, 1.8, 1.2 GHz at 0.35 V; 5.5 and 1.2 GHz at 0.25 V with 40 ps
*     edges and with near-triangular edges; 3.2 GHz at 0.70 V static, 0.73..0.75 V peak to peak,
*     the ring's deepest swing; so the second stage saw 2.75 down to 0.6 GHz)
*   1st stage single-ended plateau swing   0.335..0.383  0.279..0.332  0.365..0.405  V
*     (cases 0..8; case 9, 0.70 V input:   0.365         0.312         0.389        V)
*     at 4.4 / 3.2 GHz input               0.349/0.362   0.295/0.309   0.376/0.387  V
*   2nd stage swing (the converter's input) 0.367..0.390 0.313..0.339  0.392..0.411  V
*   op high/low plateau, 1st stage, 4.4 G  2.423/2.073   2.303/2.008   2.547/2.171  V
*   duty of op-on crossings, every case    50.00 +-0.004 %  (all corners)
*   current from vddh (ib not included)    1.77          1.42          2.05         mA
*   power from vddh (ib not included)      4.44          3.38          5.37         mW
*     (the ib source adds 0.125 mW at tt, counted in bgr's budget)
*   ib pin voltage                         0.956         0.863         0.987        V
*   fc, mean drop under vddh (1st stage)   0.344         0.305         0.358        V
*   input C of ip at 3 GHz (.ac, DC point) 3.6           4.1           3.2          fF
*     (input R at 3 GHz +182, +126, +298 kohm; negligible beside the ring's loads)
*   Safe area (meas/cml_meas.py safe-area, both dividers, from the third input period):
*     nominal cases 0 and 4 (5.5 and 1.2 GHz at 0.35 V): largest HBT VCE 1.23 V (tt), 1.15 V
*     (slow), 1.27 V (fast), at the latches' clock-pair devices (the slow corner's at the first
*     divider's follower source); followers at most 0.95 / 0.87 / 0.98 V.
*     case 9 (3.2 GHz, 0.70 V static input): largest HBT VCE 1.37 V (tt), 1.31 V (slow), 1.40 V
*     (fast), at the first divider's clock-pair devices (Xqm2/Xqs1, their off state under the
*     deeper clock); the first divider's followers 1.29 / 1.25 / 1.30 V; the followers' largest
*     base-collector forward bias 0.37 / 0.33 / 0.38 V (the second divider's, during its input's
*     edges); the follower sources' smallest VCE 0.49 V (fast).
*     Every case: smallest VCE 0.19 / 0.15 / 0.20 V (latch data and hold devices in transition,
*     see headroom above); largest current 0.99 mA per emitter (fast, case 9, the first
*     divider's follower while it charges the clock pair), against 3 mA. No MOS.
*
.subckt cmldiv2 vddh vss ib ip in op on
* bias: ib into a diode-connected npn13G2 over 3.97 kohm (about 0.19 V); its base line ib
* drives every mirror device below (each over its own degeneration resistor)
Xqd ib ib ed vss npn13G2 Nx=1
Xrd ed vss vss rppd w=1e-6 l=15e-6 b=0
* clock emitter followers (collectors on fc, 580 ohm under vddh with 100 fF to vss: about 0.35 V
* down, keeps the followers' VCE under 1.45 V) and their 0.30 mA mirror current sources, each
* with 1.1 kohm in its collector (drops about 0.33 V, keeps the source's VCE under 1.45 V)
Xrf vddh fc vss rppd w=2e-6 l=4.2e-6 b=0
Xcf fc vss cap_cmim w=8.2e-6 l=8.2e-6
Xqfp fc ip cp vss npn13G2 Nx=1
Xqfn fc in cn vss npn13G2 Nx=1
Xrcp cp csp vss rppd w=1e-6 l=4e-6 b=0
Xrcn cn csn vss rppd w=1e-6 l=4e-6 b=0
Xqsp csp ib esp vss npn13G2 Nx=2
Xrsp esp vss vss rppd w=1e-6 l=1.75e-6 b=0
Xqsn csn ib esn vss npn13G2 Nx=2
Xrsn esn vss vss rppd w=1e-6 l=1.75e-6 b=0
* loads: 45 ohm common top (about 0.05 V), about 677 ohm per output node (about 0.38 V swing at tt)
Xrc vddh vt vss rppd w=5e-6 l=0.6e-6 b=0
Xrm1 vt mp vss rppd w=1e-6 l=2.35e-6 b=0
Xrm2 vt mn vss rppd w=1e-6 l=2.35e-6 b=0
Xrs1 vt op vss rppd w=1e-6 l=2.35e-6 b=0
Xrs2 vt on vss rppd w=1e-6 l=2.35e-6 b=0
* master latch: transparent while cp is high; data pair takes op/on crossed (mp = not op),
* the cross-coupled pair holds mp/mn while cn is high; 0.59 mA tail
Xqm1 mt cp tm vss npn13G2 Nx=1
Xqm2 mh cn tm vss npn13G2 Nx=1
Xqm3 mp op mt vss npn13G2 Nx=1
Xqm4 mn on mt vss npn13G2 Nx=1
Xqm5 mp mn mh vss npn13G2 Nx=1
Xqm6 mn mp mh vss npn13G2 Nx=1
Xqtm tm ib etm vss npn13G2 Nx=4
Xrtm etm vss vss rppd w=2e-6 l=1.75e-6 b=0
* slave latch: transparent while cn is high; data pair copies the master (op = mp), the
* cross-coupled pair holds op/on while cp is high; 0.59 mA tail
Xqs1 st cn ts vss npn13G2 Nx=1
Xqs2 sh cp ts vss npn13G2 Nx=1
Xqs3 on mp st vss npn13G2 Nx=1
Xqs4 op mn st vss npn13G2 Nx=1
Xqs5 op on sh vss npn13G2 Nx=1
Xqs6 on op sh vss npn13G2 Nx=1
Xqts ts ib ets vss npn13G2 Nx=4
Xrts ets vss vss rppd w=2e-6 l=1.75e-6 b=0
* estimated wire loads (schematic; lengths from a compact floor plan of about 30 x 25 um), each
* length on Metal1/Metal2 at 0.16 fF/um, the larger of the two layers' figures in the wire table
* of docs/interfaces.md (they were taken at about 0.1 fF/um, a third under the table, before it)
* master outputs to the slave data pair and the master hold pair: about 25 um, each side
Cwmp mp vss 4f
Cwmn mn vss 4f
* slave outputs to the master data pair, the slave hold pair and the output pins: about 30 um
Cwop op vss 4.8f
Cwon on vss 4.8f
* follower outputs to the two clock pairs: about 20 um
Cwcp cp vss 3.2f
Cwcn cn vss 3.2f
* followers' common collector node fc to its resistor and capacitor: about 10 um
Cwfc fc vss 1.6f
* tails and clock-pair collectors: about 10 um and 5 um
Cwtm tm vss 1.6f
Cwts ts vss 1.6f
Cwmt mt vss 0.8f
Cwmh mh vss 0.8f
Cwst st vss 0.8f
Cwsh sh vss 0.8f
.ends cmldiv2
