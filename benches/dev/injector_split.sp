* EMILC injector, development variant "split" (differential edge injection, the advance shared by
* both half-cycles); not a product block. A scratch copy of analog/injector.sp with the same ports
* and the same subcircuit name, read by the development decks benches/blocks/injector_*_split.sp.
*
* Ports: vddh vss ib pp pn xp xn (as analog/injector.sp)
*
* Shape: the tail pulls xp from the start of the pulse for a window Dx (shorter than the pulse),
* then xn from there until shortly after the pulse ends. xp - xn is driven negative, then
* positive: the ring gets a forced falling and a forced rising edge about Dx apart, so an advance
* is shared by both half-cycles instead of cutting one half-cycle short. Idle, both nodes are
* left alone.
*
* Topology:
* - Three npn13G2 Nx=2 on the common emitter node e over the block's tail (mt 40 units behind rt):
*   q1c (collector xp, base ba), q4c (collector xn, base bc), q2 (collector vddh, base vr); the
*   highest base takes the tail. vr is a fixed level under vtop (rr from vtop carrying the mirror
*   mr).
* - ba: the block's predriver, hv pair mna (gate pn, drain ba) / mnb (gate pp, drain vtop) on mtp,
*   load rla from vtop; vtop sits about 0.12 V under vddh (rcm, cv). ba is at vtop during the
*   pulse, under vr otherwise.
* - bc: mnc (gate pnd) on mtp2 pulls bc down through rlc from vddh; pnd is pn through the rppd rd
*   into mnc's gate (an RC delay). pnd falls below mnc's threshold a time Dx after the pulse
*   starts: bc rises to vddh, over ba's high level, and q4c takes the tail from q1c; after the
*   pulse ends pnd rises again, mnc turns on, bc falls under vr, and q2 takes it.
* - Known defect: the mirror mr is an lv NMOS with its drain at vr, about 2 V: over the lv
*   rating; it would have to be hv.
*
.subckt injector vddh vss ib pp pn xp xn
xrb ib g vss rppd w=1u l=11.5u b=0
xmref g g vss vss sg13_lv_nmos w=10u l=0.5u m=1
* HBT steering: three ways on e
xmt et g vss vss sg13_lv_nmos w=10u l=0.5u m=40
xrt e et vss rppd w=8u l=10.3u b=0
xq1c xp ba e vss npn13G2 Nx=2
xq4c xn bc e vss npn13G2 Nx=2
xq2 vddh vr e vss npn13G2 Nx=2
* supply node (vtop about 0.12 V under vddh) and the fixed level vr
xrcm vddh vtop vss rppd w=8u l=4u b=0
xcv vtop vss cap_cmim w=20u l=20u
xrr vtop vr vss rppd w=1u l=4.4u b=0
xmr vr g vss vss sg13_lv_nmos w=10u l=0.5u m=3
xcr vr vss cap_cmim w=8u l=8u
* predriver of ba, from vtop
xrla vtop ba vss rppd w=1u l=6.7u b=0
xmna ba pn sp vss sg13_hv_nmos w=24u l=0.45u
xmnb vtop pp sp vss sg13_hv_nmos w=24u l=0.45u
xmtp sp g vss vss sg13_lv_nmos w=10u l=0.5u m=12
* driver of bc from vddh, on the delayed copy pnd of pn
xrlc vddh bc vss rppd w=2u l=12.5u b=0
xmnc bc pnd sp2 vss sg13_hv_nmos w=24u l=0.45u
xmtp2 sp2 g vss vss sg13_lv_nmos w=10u l=0.5u m=12
xrd pn pnd vss rppd w=0.5u l=3.6u b=0
Cwp xp vss 11.2f
Cwn xn vss 11.2f
.ends injector
