* EMILC injector: HBT current injector that realigns the ring on each reference edge.
*
* Ports: vddh vss ib pp pn xp xn
*   ib     50 uA from the bandgap, through rppd rb into the diode-connected lv NMOS mref
*          (V(ib) about 0.52 V, inside the bandgap's 0.4 to 1.8 V compliance)
*   pp/pn  complementary 0 / 1.2 V pulse from the pulse generator, straight onto the bases of the
*          steering pair
*   xp/xn  the ring's stage-1 outputs
*
* Topology: an npn13G2 steering pair q1 (base pp) / q2 (base pn) on a common emitter node e,
* sunk by the lv NMOS tail mt, a mirror of ib. While pp is high, q1 takes the tail current and
* pulls it out of xp through the cascode q1c; otherwise q2 takes it from vddh. Pulling one side of
* stage 1 down for about half a ring period forces the ring's phase towards the reference edge
* (realignment by kappa per reference cycle); the ring's own gain does the rest.
* q3c is a dummy cascode (base-emitter shorted, off) on xn with the same collector-base junction
* as q1c on xp, so that both injection nodes carry the same capacitance and the ring stays
* symmetric. The replica ring carries an idle copy of this block (pp held low) for equal loading.
* The cascode base vcas (about vddh - 0.6 V) comes from an rppd divider with a cap_cmim to vss;
* it keeps q1's collector-emitter voltage near 0.7 V (the node e sits at about 0.35 V), under
* the HBT's 1.6 V BVCEO, and screens xp from the pp edges (less kick-back, less spur).
*
* Sizes and why:
* - Tail 1.0 mA (mt: 20 units of the 50 uA reference, ratio 20): sets the injected charge of
*   about 1.0 mA x 150 ps = 150 fC per reference edge against a stage-1 node swing charge of
*   roughly 0.15 pC, which gives a strong realignment (kappa of a few tenths) for a lock range of
*   more than 1 % at N = 16. Retuned from the loop bench.
* - mt and mref: lv NMOS w=10u l=0.5u per unit (about 50 uA each, Vov about 0.12 V), so that mt
*   stays saturated with its drain at e = about 0.35 V; long enough L for ratio accuracy.
* - q1, q2: npn13G2 Nx=4, 0.25 mA per emitter unit at the pulse peak, fast (near peak fT) and
*   under the 3 mA/Nx limit; q1c, q3c Nx=4 to match q1's collector current density.
* - rb 3 kohm (rppd w=1u l=11.5u) lifts the ib pin 0.15 V above the mirror's gate: mref must
*   have a small Vgs (its mirror mt works with its drain at 0.35 V), and the pin must stay above
*   the bandgap's 0.4 V compliance; the mirror ratio does not depend on rb.
* - Divider for vcas: rppd 20 kohm over 60 kohm (about 31 uA); cap_cmim 10 x 10 um (150 fF).
* - Junction areas: the kit's MOS subcircuit computes them from w and ng (pre_layout=1).
* - Wire loads: 10 fF (plain capacitor Cw) on each of xp and xn for the 80 um of Metal3 from the injector
*   to the ring's first stage, at about 0.12 fF/um.
*
.subckt injector vddh vss ib pp pn xp xn
xrb ib g vss rppd w=1u l=11.5u b=0
xmref g g vss vss sg13_lv_nmos w=10u l=0.5u m=1
xmt e g vss vss sg13_lv_nmos w=10u l=0.5u m=20
xq1 c1 pp e vss npn13G2 Nx=4
xq2 vddh pn e vss npn13G2 Nx=4
xq1c xp vcas c1 vss npn13G2 Nx=4
xq3c xn vcas vcas vss npn13G2 Nx=4
xr1 vddh vcas vss rppd w=1u l=77u b=0
xr2 vcas vss vss rppd w=1u l=230u b=0
xcc vcas vss cap_cmim w=10u l=10u
Cwp xp vss 10f
Cwn xn vss 10f
.ends injector
