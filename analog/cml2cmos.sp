* cml2cmos: CML (vddh domain) to 1.2 V rail-to-rail CMOS clock converter, duty-cycle preserving.
* Ports (specification block list order): vddh vdd vss ib ip in out
*
* Topology: pseudo-differential, AC-coupled. Each input side (ip, in) goes through a cap_cmim
* coupling capacitor into a CMOS inverter self-biased at its own switching threshold by an rppd
* feedback resistor (output to gate); then three more inverters on vdd. The two chains are tied
* after their second inverter by a pair of weak back-to-back inverters, so that their edges pull
* towards each other (out follows the differential input crossing rather than one side alone);
* the ip chain ends in the output driver (out in phase with ip), the in chain ends in an
* identical driver whose output is left open (it only mirrors the loading of the ip chain).
*
* Why this topology: the CML levels (about vddh-0.05 .. vddh-0.40 V, 2.1..2.6 V) are removed by the
* coupling capacitors, so no device on vdd sees the vddh common mode, and a static input offset
* (divider mismatch) is blocked entirely. The self-bias places each first inverter's gate at its
* own threshold, so no reference voltage is needed and the bias follows process, temperature and
* supply; because that inverter's output clips to the rails, its own threshold offset is only
* partly cancelled (about 70 % of it remains, from the offset-sensitivity runs below). Every
* MOS device is an sg13_lv on vdd and sees at most vdd; the coupling caps hold the DC difference
* (up to about 2.0 V at fast). Nothing in the signal path needs a bias
* current, so the ib input only terminates in a diode-connected NMOS (as the block interfaces ask,
* for the bandgap's compliance); it is not mirrored anywhere. vddh reaches no device (the port is
* kept for the block list; the vddh current of the block is zero).
*
* Sizes (all L = 0.13 um minimum length for speed; widths in fingers of 1 um):
*  - Coupling caps 14 x 14 um cap_cmim (294 fF): about 12 times the first inverter's input
*    capacitance, so about 90 % of the input swing reaches the gate. MINUS (bottom plate) on the
*    driven CML pin so the plate's substrate capacitance loads the low-impedance side.
*  - Feedback rppd 0.5 x 96 um (about 50 kohm): with the coupling cap it sets the high-pass corner
*    and the bias loop's settling (about 10 ns time constant at 450 MHz); 100 kohm settled twice as
*    slowly for the same duty (development runs), a lower value raises the high-pass corner.
*  - First inverters Wn/Wp = 3/6 um: the duty error from device mismatch is set mostly by this
*    inverter (its threshold offset is only partly cancelled because its output clips to the rails);
*    3/6 um keeps the converter's mismatch sigma near 0.2 % while its input capacitance stays about
*    25 fF at 800 MHz (development runs with a 1-sigma gate offset on each device in turn gave
*    about 0.29 % for a 2/4 um first stage at 19 fF, 0.18 % for 4/8 um at 32 fF).
*  - Second and third inverters 3/6 um (fan-out about 1, fast edges at their inputs), output
*    driver 5/10 um for about 30 ps 20-80 % edges into the stated load (2/4 um inverter + 30 fF).
*  - Back-to-back inverters 1/2 um, a third of the second inverters, which override them; they
*    pull the two chains' edges together (in the offset-sensitivity runs the first NMOS's share
*    fell from 0.142 % without them to 0.114 % with 0.7/1.4 um and 0.104 % with 1.5/3 um).
*  - ib: diode-connected NMOS 2/1 um (L = 1 um), about 0.64 V at 50 uA at tt.
* Junction areas and perimeters: left 0 so that the kit subcircuit (pre_layout = 1) computes them
* from w and ng. Estimated wire loads: plain wire capacitors and a resistor (CW..., RW...), each with its origin below.
*
* Measured: schematic, ngspice 45, benches/blocks/cml2cmos_tb.sp (scripts/devsim) at tt, slow,
* fast; CML input at the interface levels (0.35 V single-ended swing, 80 ps edges, 50 ohm source),
* load 2/4 um inverter + 30 fF, duty averaged over 8 cycles from 80 ns:
*   corner  duty % at 450 / 600 / 800 / 1100 MHz     20-80 % rise/fall  delay     vdd current / power at 800 MHz
*   tt      49.90 / 49.88 / 49.88 / 49.89            27 / 26 ps         187 ps    294 uA / 0.35 mW
*   slow    49.94 / 49.95 / 49.98 / 50.05            38 / 39 ps         267 ps    262 uA / 0.30 mW
*   fast    49.91 / 49.89 / 49.87 / 49.87            19 / 19 ps         131 ps    372 uA / 0.47 mW
*   800 MHz at the minimum 0.25 V swing: 49.85 (tt), 49.99 (slow), 49.84 (fast) %.
*   Output plateaus 0 and vdd; edge overshoot about 60 mV above vdd, 45 mV below vss. vddh
*   current 0. With a static input (operating point, tt) vdd draws 652 uA (self-biased stages).
*   ib pin 0.638 V (tt), 0.726 V (slow), 0.579 V (fast). 1.1 GHz, tt: 390 uA, 0.47 mW.
*   10 mV added to the ip side's levels: duty change 0.000 % (the coupling caps block it).
*   Input capacitance about 25 fF at 775 MHz per pin (small-signal, at the bias point, tt;
*   development AC run, not kept).
* Driven by analog/cmldiv2.sp as it stood (development deck, not kept: 1.6 GHz 0.35 V PULSE into
* one cmldiv2, its op/on into this block): duty 49.77 % (tt), 49.61 % (slow), 49.94 % (fast);
* the divider's own op-on duty 50.00 %; the ~25 fF of this block on its 584 ohm outputs.
* Mismatch (development runs, not kept in the project: the same bench with the kit's
* mos_*_mismatch / res_*_mismatch / cap_*_mismatch sections, 20 seeds, 800 MHz): duty sigma
* 0.21 % (tt), 0.29 % (slow), 0.14 % (fast); worst of 20 samples 50.63 % (slow).
*
.subckt cml2cmos vddh vdd vss ib ip in out
* ---- bias input: diode-connected NMOS to vss (terminates the bandgap output, not mirrored)
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
* ---- ip chain
* wire from the ip pin to the coupling cap: about 20 um of Metal2 at about 0.1 fF/um
CWIP ip vss 2f
* coupling cap bottom plate (Metal5) to substrate: 196 um2 at about 0.01 fF/um2 incl. fringe
CWBP ip vss 2f
XCCP g1p ip cap_cmim w=14u l=14u
XRFP a1p g1p vss rppd w=0.5u l=96u b=0
XM1NP a1p g1p vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM1PP a1p g1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
* gate and drain wiring of the first stage: about 10 um of Metal1 each at about 0.1 fF/um
CWG1P g1p vss 1f
CWA1P a1p vss 1f
XM2NP a2p a1p vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM2PP a2p a1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA2P a2p vss 1f
XM3NP a3p a2p vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM3PP a3p a2p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA3P a3p vss 1f
XM4NP o4p a3p vss vss sg13_lv_nmos w=5u l=0.13u ng=5
XM4PP o4p a3p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
* output wire to the block edge: about 15 um of Metal2, 0.5 um wide (30 squares at about
* 0.1 ohm/sq: 3 ohm; about 0.1 fF/um: 1.5 fF)
RWOR o4p out 3
CWOC o4p vss 1.5f
* ---- in chain (identical; its driver output o4n is left open)
CWIN in vss 2f
CWBN in vss 2f
XCCN g1n in cap_cmim w=14u l=14u
XRFN a1n g1n vss rppd w=0.5u l=96u b=0
XM1NN a1n g1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM1PN a1n g1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWG1N g1n vss 1f
CWA1N a1n vss 1f
XM2NN a2n a1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM2PN a2n a1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA2N a2n vss 1f
XM3NN a3n a2n vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XM3PN a3n a2n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
CWA3N a3n vss 1f
XM4NN o4n a3n vss vss sg13_lv_nmos w=5u l=0.13u ng=5
XM4PN o4n a3n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
CWO4N o4n vss 1.5f
* ---- back-to-back weak inverters between the two chains' second-stage outputs
XMXNP a2n a2p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXPP a2n a2p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMXNN a2p a2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXPN a2p a2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
.ends cml2cmos
