* cml2cmos: CML (vddh domain) to 1.2 V rail-to-rail CMOS clock converter, duty-cycle preserving.
* Ports (specification block list order): vddh vdd vss ib ip in out
*   ip/in  the second cmldiv2's op/on (ring/4, 600..800 MHz in use, about 1 GHz at fast; tested
*          450..1100 MHz), CML levels about vddh-0.07 V high, 0.30..0.41 V single-ended swing
*   out    0 / vdd CMOS in phase with ip, into the spine's first repeater and the first tspc_div2
*   ib     50 uA from the bandgap, into a diode-connected npn13G2
*
* Topology (four parts)
*   1. Level shift on vddh: emitter followers (npn13G2, collectors on vddh) take ip/in one VBE
*      down (ep/en, about 1.5 V); a divider of rppd to vss, bypassed by a cap_cmim across its
*      upper resistor, sets the gates of part 2 at about 0.66 of that (gp/gn, about 1.0 V at tt)
*      and passes the edges at about 0.9 of their height.
*   2. Differential pair on vdd: lv NMOS pair (gp/gn), rppd loads to vdd (po/no), tail an npn13G2
*      mirrored 8:1 from the ib diode. This stage rejects the common mode, of the inputs and of
*      vddh alike (vddh moves the dividers' outputs as a common mode).
*   3. Coupling caps (cap_cmim) from po/no into two CMOS inverters, each self-biased at its own
*      threshold by an rppd from its output to its input (no reference voltage; no static offset
*      of parts 1 and 2 passes), then two more inverters on each side; weak back-to-back inverters
*      tie the two chains after their second inverter.
*   4. Output driver on the p chain (out, in phase with ip); an identical driver on the n chain
*      with a dummy load of about the real output's, so both chains are loaded alike.
*   Why: the former converter was part 3 and 4 alone, fed straight from the dividers. Its chains
*   are only pseudo-differential: a common-mode tone moved its edges by 0.32 ps per mV
*   (docs/failures/cml2cmos-common-mode-to-edge.md), and it used neither ib nor vddh. Part 2 is
*   the only differential stage with a real current source; parts 1 and 2 bring the CML levels
*   to where an lv NMOS pair works (gates at about 1.0 V) and part 3 keeps the exact 50 % duty of
*   the self-biased inverters.
*
* Sizes and reasons
*   Bias: Xqd Nx=1 over 1 kohm (w 1 um, l 3.6 um; about 50 mV at 50 uA). ib pin about 0.74 (slow)
*     to 0.84 V (fast), within the bandgap's 0.4..1.8 V.
*   Tail Xqt Nx=8 over 125 ohm (w 8 um, l 3.6 um, the same drop): 8 x ib, about 0.43 mA at tt. An
*     npn because its output resistance holds at the 0.3 V it gets at slow: at 105 C, 0.3 V, an
*     Nx=8 npn13G2 measured about 100 kohm and lost under 1 % of its current from 0.5 to 0.2 V,
*     an lv NMOS 64/1 um tail 6 kohm (11 kohm at 0.8 V); with the NMOS tail a common-mode tone
*     moved the edges twice as far (scratch DC sweeps and tone runs, 2026-12-19, not kept). The
*     tail's VCE is 0.30..0.32 V at slow, 0.33..0.35 V at tt, 0.41..0.44 V at fast (safe-area
*     runs below): under the model's 0.4 V measured range at tt and slow, deliberately.
*   Followers Nx=1; divider rppd w 0.5 um, l 17 um (upper) and l 34 um (lower), about 57 uA
*     through both at tt; speed-up cap_cmim 8 x 8 um (about 96 fF) across the upper one. The
*     ratio 0.66 puts the gates as high as the lv rating allows at fast (no terminal pair of the
*     NMOS pair exceeds 1.24 V there, safe-area runs) and leaves the tail 0.3 V at slow. Sinking
*     the followers' current with ib mirrors instead of the lower resistors made the bench's
*     operating point fail (docs/failures/cml2cmos-bench-operating-point.md) and would spread the
*     gate level more over the corners (estimate: 0.15 V against 0.10 V).
*   Pair lv NMOS W 8 um (ng 4), L 0.13 um: switches fully with the about 0.3 V of single-ended
*     drive; 16 um raised the common-mode sensitivity at slow from 0.022 to 0.038 ps/mV (scratch
*     tone runs; more capacitance on the tail node).
*   Loads rppd w 1 um, l 4.5 um (about 1.24 kohm): 0.36..0.43 V single-ended at po/no, edges of
*     about 70 ps (20-80 %) into the coupling caps and the first inverters.
*   Coupling caps 14 x 14 um cap_cmim (294 fF): about 12 times the first inverter's input
*     capacitance, so about 90 % of the swing reaches the gate. MINUS (bottom plate) on po/no.
*   Feedback rppd 0.5 x 96 um (about 50 kohm): with the coupling cap it sets the high-pass corner
*     and the bias loop's settling (about 10 ns time constant at 450 MHz); 100 kohm settled twice as
*     slowly for the same duty (development runs), a lower value raises the high-pass corner.
*   First inverters Wn/Wp = 3/6 um: the duty error from device mismatch is set mostly by this
*     inverter (its threshold offset is only partly cancelled because its output clips to the rails,
*     docs/failures/cml2cmos-clipped-self-bias-mismatch.md).
*   Second inverters 3/6 um, third 1.5/3 um (was 3/6 um: the output driver's Miller overshoot
*     reached 1.324 V at fast, docs/failures/cml2cmos-driver-overshoot.md), output driver 5/10 um
*     for about 21..37 ps 20-80 % edges into the real load (spine input, TSPC, 7 fF of wire).
*   Back-to-back inverters 1/2 um, a third of the second inverters, which override them; they
*     pull the two chains' edges together.
*   Dummy load of the n chain's driver: cap_cmim 4.7 x 4.7 um (about 33 fF).
* Junction areas and perimeters: left 0 so that the kit subcircuit (pre_layout = 1) computes them
* from w and ng. Estimated wire loads: plain wire capacitors and a resistor (CW..., RW...), each with
* its origin beside it.
*
* MEASURED (schematic, ngspice 45, `scripts/devsim benches/blocks/cml2cmos_tb.sp tt|slow|fast`,
* 2026-12-19): the bandgap biases the converter and a real second cmldiv2, which drives it from a
* CML stand-in of the first divider; its load is the real spine, a real tspc_div2 and 7 fF of wire.
* Duty at vdd/2 over 16 cycles from 80 ns.
*   corner                                    tt          slow        fast
*   duty of out at 450/600/800/1100 MHz, %    49.83/49.85/ 49.90/49.97/ 49.76/49.73/
*                                             49.91/50.04  50.08/50.26  49.73/49.75
*   duty at spine tap t0, 800 MHz, %          50.01       50.12       49.65
*   duty, 800 MHz, divider ib at 30 uA, %     50.11       50.33       49.90
*     (input then 0.45 / 0.35 / 0.52 V differential peak to peak; nominal 0.82 / 0.72 / 0.86 V)
*   20-80 % rise / fall at out, ps            27.1/28.1   36.7/38.1   21.4/21.8
*   delay, input crossing to out, rise/fall   244/243     330/332     184/181    ps
*   current from vddh / vdd at 800 MHz, uA    114 / 686   100 / 613   134 / 801
*   power at 800 MHz (ib not counted), mW     1.11        0.94        1.36
*     (600 MHz: 1.03 / 0.87 / 1.27 mW; 1.1 GHz: 1.23 / 1.04 / 1.50 mW; the former converter drew
*     0.35 / 0.30 / 0.47 mW at 800 MHz from vdd alone. tt and slow from the bench as it stands;
*     at fast the bench's first run still took ib's 50 uA off the vddh pin's current, and the
*     rerun did not run, so the fast vddh current and powers are that run's figures plus
*     50 uA, 0.131 mW: arithmetic, not a run)
*   ib pin, V                                 0.819       0.740       0.845
*   Edge movement under a tone (meas/cml_meas.py wander: peak-to-peak movement of the worse edge
*   around a straight time grid, per mV of the tone's peak-to-peak amplitude; 20 mV amplitude on
*   ip/in or vddh, 12 mV (1 %) on the converter's vdd), ps/mV:
*     common mode on ip/in, 37 MHz            0.027       0.031       0.021
*     common mode on ip/in, 150 MHz           0.039       0.067       0.025
*     vddh (bandgap, divider, drive, block)   0.037       0.056       0.026
*     vdd of the converter                    0.49        0.78        0.30
*       (that is 5.8 / 8.9 / 3.8 ps of edge per % of vdd)
*     floor without a tone, ps peak to peak   0.36        0.42        0.30
*       (the TSPC stage's input load differs between its two states, so alternate edges differ;
*       the tone figures include it). The former converter: 0.32 ps/mV (37 MHz common mode, tt).
*   Safe area (meas/cml_meas.py safe-area from 20 ns, 800 and 1100 MHz runs): HBT VCE 0.33..1.23 V
*   (tt), 0.30..1.09 V (slow), 0.41..1.28 V (fast), the top at the followers, the bottom at the
*   tail; at most 0.21 mA per emitter (followers while charging, fast), against 3 mA. MOS: no lv
*   terminal pair over 1.25 V (tt), 1.19 V (slow), 1.311 V (fast, the output driver's transient
*   overshoot above its 1.26 V supply; the lv rating is 1.32 V). No hv device.
*   Mismatch (scratch runs, not a project bench, 2026-12-19: the 800 MHz case of this bench with
*   the kit's mismatch sections for MOS, resistors, capacitors and HBTs and .option seed=1..10,
*   as signoff's own header draws a sample; every block of the chain mismatched; duty from 80 ns
*   to 102 ns): duty of out 49.29..50.27 % at tt (sigma 0.29), 49.31..50.52 % at slow (sigma
*   0.36; 8 samples: seeds 4 and 9 stopped at the operating point in the bandgap's HBT, seed 4
*   also with the former converter, docs/failures/cml2cmos-bench-operating-point.md),
*   49.23..50.04 % at fast (sigma 0.24); at the eight spine taps 48.79..50.69 (tt),
*   48.56..51.04 (slow), 48.72..50.16 % (fast), against the specification's 47..53 %. The former
*   converter's sigma was 0.21 % at tt (20 seeds): its inputs came faster from the dividers'
*   584 ohm than from this pair's 1.24 kohm loads, so the first inverters' offsets cost less.
*
* Devices: 4 npn13G2, 22 lv MOS (12 NMOS, 10 PMOS), 10 rppd, 5 cap_cmim; 20 wire elements.
*
.subckt cml2cmos vddh vdd vss ib ip in out
* ---- bias: ib into a diode-connected npn13G2 over 1 kohm; its base line ib drives the tail
Xqd ib ib ed vss npn13G2 Nx=1
Xrd ed vss vss rppd w=1u l=3.6u b=0
* ---- level shift on vddh: emitter followers, then an rppd divider to vss with a speed-up cap
Xqfp vddh ip ep vss npn13G2 Nx=1
Xqfn vddh in en vss npn13G2 Nx=1
Xrsp ep gp vss rppd w=0.5u l=17u b=0
Xrsn en gn vss rppd w=0.5u l=17u b=0
XCSP gp ep cap_cmim w=8u l=8u
XCSN gn en cap_cmim w=8u l=8u
Xrbp gp vss vss rppd w=0.5u l=34u b=0
Xrbn gn vss vss rppd w=0.5u l=34u b=0
* follower emitters to the divider and its cap: about 10 um of Metal1 each
CWEP ep vss 1f
CWEN en vss 1f
* divider taps to the pair's gates: about 10 um of Metal1 each
CWGP gp vss 1f
CWGN gn vss 1f
* ---- differential pair on vdd: lv NMOS, npn13G2 tail (8 x ib), rppd loads
XM0P no gp st vss sg13_lv_nmos w=8u l=0.13u ng=4
XM0N po gn st vss sg13_lv_nmos w=8u l=0.13u ng=4
Xqt st ib et vss npn13G2 Nx=8
Xrt et vss vss rppd w=8u l=3.6u b=0
Xrlp vdd po vss rppd w=1u l=4.5u b=0
Xrln vdd no vss rppd w=1u l=4.5u b=0
* pair sources to the tail: about 10 um of Metal1
CWST st vss 1f
* ---- p chain (driven by po, in phase with ip)
* wire from the load resistor to the coupling cap: about 20 um of Metal2 at about 0.1 fF/um
CWIP po vss 2f
* coupling cap bottom plate (Metal5) to substrate: 196 um2 at about 0.01 fF/um2 incl. fringe
CWBP po vss 2f
XCCP g1p po cap_cmim w=14u l=14u
XRFP a1p g1p vss rppd w=0.5u l=96u b=0
XM1NP a1p g1p vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM1PP a1p g1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
* gate and drain wiring of the first stage: about 10 um of Metal1 each at about 0.1 fF/um
CWG1P g1p vss 1f
CWA1P a1p vss 1f
XM2NP a2p a1p vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM2PP a2p a1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA2P a2p vss 1f
XM3NP a3p a2p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3PP a3p a2p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
CWA3P a3p vss 1f
XM4NP o4p a3p vss vss sg13_lv_nmos w=5u l=0.13u ng=5
XM4PP o4p a3p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
* output wire to the block edge: about 15 um of Metal2, 0.5 um wide (30 squares at about
* 0.1 ohm/sq: 3 ohm; about 0.1 fF/um: 1.5 fF)
RWOR o4p out 3
CWOC o4p vss 1.5f
* ---- n chain (driven by no; identical, its driver output o4n is left open)
CWIN no vss 2f
CWBN no vss 2f
XCCN g1n no cap_cmim w=14u l=14u
XRFN a1n g1n vss rppd w=0.5u l=96u b=0
XM1NN a1n g1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM1PN a1n g1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWG1N g1n vss 1f
CWA1N a1n vss 1f
XM2NN a2n a1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM2PN a2n a1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA2N a2n vss 1f
XM3NN a3n a2n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3PN a3n a2n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
CWA3N a3n vss 1f
XM4NN o4n a3n vss vss sg13_lv_nmos w=5u l=0.13u ng=5
XM4PN o4n a3n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
CWO4N o4n vss 1.5f
* dummy load on the open driver, about the real output's (7 fF wire, spine input 21 fF, TSPC 5 fF)
XCDN o4n vss cap_cmim w=4.7u l=4.7u
* ---- back-to-back weak inverters between the two chains' second-stage outputs
XMXNP a2n a2p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXPP a2n a2p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMXNN a2p a2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXPN a2p a2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
.ends cml2cmos
