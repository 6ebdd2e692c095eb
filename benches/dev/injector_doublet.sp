* EMILC injector, development variant "doublet" (differential edge injection); not a product block.
* A scratch copy of analog/injector.sp with the same ports and the same subcircuit name, read by
* the development decks benches/blocks/injector_*_doublet.sp instead of the block.
*
* Ports: vddh vss ib pp pn xp xn (as analog/injector.sp)
*
* Shape: the tail pulls xp while pp is high (as the block does), then xn for a window after pp
* falls, so that the stage-1 difference xp - xn is driven negative up to pp's falling edge and
* positive after it: a forced rising edge of xp - xn at the end of the pulse (an edge, not a
* one-sided dip). Idle, both nodes are left alone.
*
* Topology:
* - Three npn13G2 Nx=2 on the common emitter node e over the block's tail (mt 40 units behind rt):
*   q1c (collector xp, base ba), q4c (collector xn, base bc), q2 (collector vddh, base vr). The
*   highest base takes the tail. vr is a fixed level under vtop (rr from vtop carrying the mirror
*   mr), between the high and low levels of ba and bc.
* - ba: the block's predriver, hv pair mna (gate pn, drain ba) / mnb (gate pp, drain vtop) on mtp
*   (12 units), load rla from vtop: ba is at vtop during the pulse, under vr otherwise.
* - bc: mnc (gate pnd) on mtp2 (6 units) pulls bc down through rlc from vt2; vt2 sits a fixed
*   step under vtop (rcm2 carries the mirror mv, and mnc's current while it conducts). After
*   the pulse starts pnd falls fast (pn through the diode-connected lv NMOS md) and mnc turns
*   off: bc rises to vt2, under ba's high level, so q1c keeps the tail while pp is high. After
*   the pulse ba falls under vr while bc is still high: q4c takes the tail until pnd has risen
*   again through the rppd rd and mnc pulls bc under vr: the xn window after pp's falling edge.
* - Known defect: the mirrors mr and mv are lv NMOS with their drains at vr and vt2, about 2 V:
*   over the lv rating (benches/blocks/injector_soa_doublet.sp); they would have to be hv.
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
* supply node and the fixed level vr
xrcm vddh vtop vss rppd w=8u l=1u b=0
xcv vtop vss cap_cmim w=12u l=12u
xrr vtop vr vss rppd w=1u l=5.5u b=0
xmr vr g vss vss sg13_lv_nmos w=10u l=0.5u m=3
xcr vr vss cap_cmim w=8u l=8u
* predriver of ba
xrla vtop ba vss rppd w=1u l=6.7u b=0
xmna ba pn sp vss sg13_hv_nmos w=24u l=0.45u
xmnb vtop pp sp vss sg13_hv_nmos w=24u l=0.45u
xmtp sp g vss vss sg13_lv_nmos w=10u l=0.5u m=12
* driver of bc: vt2 a fixed step under vtop (mv), mnc pulls bc down while pnd is high; pnd is pn
* with a slow rise (rd) and a fast fall (the diode-connected md)
xrcm2 vtop vt2 vss rppd w=1u l=2.2u b=0
xmv vt2 g vss vss sg13_lv_nmos w=10u l=0.5u m=3
xrlc vt2 bc vss rppd w=1u l=8.3u b=0
xmnc bc pnd sp2 vss sg13_hv_nmos w=10u l=0.45u
xmtp2 sp2 g vss vss sg13_lv_nmos w=10u l=0.5u m=6
xrd pn pnd vss rppd w=0.5u l=6.7u b=0
xmd pnd pnd pn vss sg13_lv_nmos w=1u l=0.13u
Cwp xp vss 11.2f
Cwn xn vss 11.2f
.ends injector
