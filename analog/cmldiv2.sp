* cmldiv2 -- HBT CML master-slave divide-by-2 (vddh 2.5 V domain), EMILC output path and replica.
* Ports: vddh vss ib ip in op on
*   ip/in  differential CML clock (high about vddh-0.05 V, low about vddh-0.40 V)
*   op/on  differential CML output at ip/in's frequency / 2, same level; slave-latch outputs
*   ib     50 uA bias in (from bgr), into a diode-connected npn13G2 with emitter degeneration
*
* Topology
*   ip/in -> emitter followers (one VBE down, so that the clock pair's bases sit below the
*   latches' emitters) -> the bottom clock pairs of two CML latches (master transparent while ip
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
*     npn13G2 peak-fT current, yet the schematic still divides at 14 GHz input (the highest
*     tried): margin kept for layout parasitics and for the not yet known cml2cmos load.
*   Loads 584 ohm (rppd w 1 um, l 2 um, including its two heads): 0.59 mA x 584 ohm = 0.34 V
*     single-ended swing. Common top resistor 45 ohm (w 5 um, l 0.6 um) carries both tails
*     (1.18 mA): it drops about 0.05 V, so the high level is vddh-0.05 V like the ring's.
*     Over corners the tail current (ib x resistor ratio, minus base currents) and rppd move in
*     opposite directions, so the measured swing stays at 0.29 to 0.33 V.
*   Followers Xqfp/Xqfn Nx=1, current sources Xqsp/Xqsn Nx=2 over 525 ohm: about 0.30 mA
*     each; estimate: slews a clock-pair base (about 10 fF with wire) by 0.35 V in about 12 ps.
*   Latch devices Nx=1 (the smallest; least capacitance at 0.3 to 0.6 mA).
*   Headroom at vddh 2.375 V: clock-pair base high = vddh-0.05-VBE, latch emitters = vddh-0.05-VBE,
*     so the clock pair's VBC is about 0; the tail's VCE is about 0.6 V at rest, 0.5 V at the
*     clock edge dip (seen in the transient at tt and slow). The ON hold/data device has
*     VBC = +0.34 V (the swing), which this HBT tolerates at these currents (not separately
*     checked for saturation charge; the division speed above is the evidence).
*   Devices: 19 npn13G2, 10 rppd (b=0), and 12 plain wire capacitors (estimates); no MOS (so no
*     junction areas to give); npn13G2 keeps the kit default selft=1 (self-heating).
*
* Measured (schematic, ngspice, benches/blocks/cmldiv2_tb.sp at tt, slow and fast: two dividers
* chained behind a CML-buffer stand-in of the ring, the second loaded by an npn13G2 pair)
*   corner                                 tt            slow          fast
*   divides, both stages, all 8 cases      yes           yes           yes
*     (chain input 4.4, 3.2, 1.8, 0.9 GHz at 0.35 V; 4.4, 1.8 GHz at 0.25 V with 40 ps edges
*     and with near-triangular edges; so the second stage saw 2.2 down to 0.45 GHz)
*   op high/low plateau, 1st stage, 4.4 G  2.428/2.120   2.300/2.005   2.560/2.266  V
*   op high/low plateau, 2nd stage, 4.4 G  2.435/2.113   2.308/1.997   2.566/2.261  V
*     (vddh-0.065 / vddh-0.39 at tt; single-ended swing 0.29 to 0.33 V; extremes with the
*     edge overshoot 2.48/2.08 at tt)
*   duty of op-on crossings, every case    50.00 +-0.003 %  (all corners)
*   current from vddh (ib not included)    1.78          1.62          1.82         mA
*   power from vddh (ib not included)      4.45          3.84          4.78         mW
*     (the ib source adds 0.125 mW at tt, counted in bgr's budget)
*   ib pin voltage                         0.957         0.887         0.965        V
*   input C of ip at 3 GHz (.ac, DC point) 2.5           3.0           2.2          fF
*     (input R at 3 GHz is negative, about -0.23 to -0.32 Mohm: the follower's; negligible
*     beside the ring's 0.6 kohm loads)
*   Copies of the bench with other cases (not kept): division held up to 14 GHz input at slow
*   and fast with a 0.25 V input (the highest tried); at 4.4 and 1.8 GHz with only 0.12 V
*   static input swing at slow and fast; and with the input level 0.07 to 0.14 V lower.
*
.subckt cmldiv2 vddh vss ib ip in op on
* bias: ib into a diode-connected npn13G2 over 3.97 kohm (about 0.19 V); its base line ib
* drives every mirror device below (each over its own degeneration resistor)
Xqd ib ib ed vss npn13G2 Nx=1
Xrd ed vss vss rppd w=1e-6 l=15e-6 b=0
* clock emitter followers (collectors on vddh) and their 0.30 mA mirror current sources
Xqfp vddh ip cp vss npn13G2 Nx=1
Xqfn vddh in cn vss npn13G2 Nx=1
Xqsp cp ib esp vss npn13G2 Nx=2
Xrsp esp vss vss rppd w=1e-6 l=1.75e-6 b=0
Xqsn cn ib esn vss npn13G2 Nx=2
Xrsn esn vss vss rppd w=1e-6 l=1.75e-6 b=0
* loads: 45 ohm common top (about 0.05 V), 584 ohm per output node (0.34 V swing)
Xrc vddh vt vss rppd w=5e-6 l=0.6e-6 b=0
Xrm1 vt mp vss rppd w=1e-6 l=2e-6 b=0
Xrm2 vt mn vss rppd w=1e-6 l=2e-6 b=0
Xrs1 vt op vss rppd w=1e-6 l=2e-6 b=0
Xrs2 vt on vss rppd w=1e-6 l=2e-6 b=0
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
* estimated wire loads (schematic; lengths from a compact floor plan of about 30 x 25 um)
* master outputs to the slave data pair and the master hold pair: about 25 um of Metal1/Metal2
* at about 0.1 fF/um (plate plus fringe), each side
Cwmp mp vss 2.5f
Cwmn mn vss 2.5f
* slave outputs to the master data pair, the slave hold pair and the output pins: about 30 um
Cwop op vss 3f
Cwon on vss 3f
* follower outputs to the two clock pairs: about 20 um
Cwcp cp vss 2f
Cwcn cn vss 2f
* tails and clock-pair collectors: about 10 um and 5 um
Cwtm tm vss 1f
Cwts ts vss 1f
Cwmt mt vss 0.5f
Cwmh mh vss 0.5f
Cwst st vss 0.5f
Cwsh sh vss 0.5f
.ends cmldiv2
