* tspc_div2: true-single-phase-clock divide-by-2 on sg13_lv (vdd domain), no reset
*
* Ports (specification block list order): vdd vss ck q qb
*   ck  clock in, 0/vdd CMOS (the converter, the previous tspc_div2's q, or the 200 MHz reference)
*   q   ck/2, buffered; drives the next tspc_div2's ck or a logic input of about 5 fF
*   qb  complement of q, buffered (one inverter after q)
*
* TOPOLOGY: the 9-transistor TSPC (true single-phase clock) D flip-flop, positive edge, whose
* third-stage output z is the inverse of the sampled D; z is fed straight back to D, so the flop
* toggles on every rising ck edge. Then q = NOT z and qb = NOT q.
*   stage 1 (p-latch, transparent while ck is low):  x  = NOT d     MP1 (d), MP2 (ck) in series to
*                                                                   vdd, MN1 (d) to vss
*   stage 2 (precharged high while ck is low):       y  = NOT x     MP3 (ck) precharge, MN2 (x) and
*     evaluated while ck is high                                    MN3 (ck) in series to vss
*   stage 3 (n-latch, transparent while ck is high): z  = NOT y     MP4 (y) to vdd, MN4 (ck) and
*                                                                   MN5 (y) in series to vss
*   d = z; on each rising edge z takes NOT(previous z).
* Why no reset is needed: a divide-by-2 has only two states and both lie on its cycle, so no
* start state can hold it off. Whatever the nodes hold at power-up, the first ck low phase drives
* x to NOT z, the next high phase drives y to NOT x and z to x, so from then on z alternates.
* (Run: the bench starts every divider from a supply ramp with ck already running, and, with the
* supply up, from eight uic start states: x, y, z set to the eight 0/vdd combinations at t = 0,
* the other nodes at 0, so charge sharing in the first step mixes them; see MEASURED.)
* In toggle mode the classic TSPC glitch (z pulled low while y is still precharged high after a
* rising edge) only happens on the edge where z is to rise from low anyway, so it does no harm.
*
* SIZES (L = 0.13 um everywhere):
*   MP1/MP2 1.0u each: the series pair charges x within the low phase (417 ps at 1.2 GHz input).
*   MN1 0.5u: x discharges over a whole high phase.
*   MP3 1.0u, MN2/MN3 1.0u: y must discharge early in the high phase, before MN4/MN5 pull z
*     down, to keep the toggle edge fast at the slow corner.
*   MP4 1.0u, MN4/MN5 0.8u: z drives d (MP1, MN1) and the q inverter, about 4 fF.
*   q inverter Wn 0.8u / Wp 1.6u (drives the next stage's ck, about 4 fF, and the qb inverter);
*   qb inverter Wn 0.5u / Wp 1.0u.
*   ck load of this block: MP2 + MP3 + MN3 + MN4 gates, 3.8 um of gate, about 5 fF (5.6 fF of
*   charge-equivalent load on a 0 -> vdd step at tt, scratch deck).
*   Junction areas: left 0 with the kit's pre_layout=1, so the kit subcircuit computes
*   as/ad/ps/pd from w and ng.
* No wire loads are estimated inside: a divider is a compact cell (an estimate: about 10 x 5 um).
*
* MEASURED (schematic, ngspice 45, benches/blocks/tspc_div2_tb.sp with scripts/devsim; a chain of
* three behind a kit inverter-pair driver fed through 50 ohm with 50 ps edges, and one divider fed
* by the reference through 50 ohm; every run starts with the supplies ramping from 0, or from
* forced internal states, without reset):
*   divides correctly (ratio within 1 %, q edge count as expected) in every run at tt, slow and
*   fast: chain input 1600, 1200, 800 and 600 MHz (stages 2 and 3 thus 75..800 MHz input),
*   reference divider at 200 and 100 MHz, and from the eight uic (x, y, z) start states.
*                                        tt       slow     fast
*   q duty, stage 1 at 1.2 GHz input     52.9     54.0     52.1   %
*   q duty, stage 1 at 800 MHz input     52.0     52.7     51.4   %
*   q duty, stage 3 at 100 MHz out       50.5     50.7     50.4   %
*   q duty, reference divider (200 MHz)  50.5     50.7     50.4   %
*   power, stage 1 at 1.2 GHz input      29.6     26.1     33.5   uW (its own supply, with its q
*   power, stage 1 at 800 MHz input      19.7     17.4     22.4   uW  driving the next stage's ck)
*   power, reference divider at 200 MHz   4.9      4.4      5.4   uW
*   The q duty departs from 50 % by a fixed time (about 48 ps at tt): q falls two gate delays
*   after the rising ck edge (y falls, then z rises) and rises one after it (z falls). The
*   divided clocks are used by their rising edges only (next divider, counters).
*   Scratch margin deck (two dividers behind the same driver kind, 30 ps edges): the first one
*   still divides at 3.5 GHz input and at 10 MHz input, at slow and at fast.
*
* Devices: 13 MOS.
.subckt tspc_div2 vdd vss ck q qb
* stage 1: x = NOT d while ck is low
XMP1 x1 z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP2 x ck x1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN1 x z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* stage 2: y precharged while ck is low, y = NOT x while ck is high
XMP3 y ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN2 y x y1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN3 y1 ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
* stage 3: z = NOT y while ck is high, held while ck is low; d = z
XMP4 z y vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN4 z ck z1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN5 z1 y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* output buffers
XMQN q z vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMQP q z vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMBN qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP qb q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends tspc_div2
