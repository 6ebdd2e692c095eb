EMILC ring development bench: the third fine-bit driver candidate alone, four sizings at once
* Run: scripts/devsim benches/blocks/ring_bitcap_tb.sp [tt|slow|fast]
* blocks: none
* Candidate (attempt 3 of docs/failures/ring-fine-step-kick.md): node s is pulled down by the hv
* NMOS xm (gate: the 1.2 V bit) and pulled up by the hv PMOS xk, a mirror of the shared diode
* xpb (7 to 10 uA on 198 kohm of rppd, decoupled by 1 pF of cap_cmim xcb). xk's gate g sits at
* the bias gb through rppd xrg (about 31 kohm) and is kicked by the bit itself through cap_cmim
* xcc: down by about 0.9 V when the bit falls (a strong pull-up for about rg*cc), up when it rises
* (xk off while xm pulls s down). No feedback loop: one operating point. Then three hv inverters
* to fp (= the bit), a fourth from fp to fn. Each line loaded by cl6 (bit 6's 256 steering gates
* and wire); in the ring every bit is to get the same driver and the same line load (dummy gates).
* Inputs: one PWL source with 50 ps edges, each driver through its own 1 kohm (as the kick
* bench's code bits), up at 1 ns, down at 5 ns. Printed: for driver J the crossing of its lines
* after the rising input (upJ) and the falling one (dnJ), ps after the edge's start, skJ = dnJ -
* upJ (the time by which a bit that turns off moves its current after one that turns on; the
* carry's bound wants |skJ| under about 50 ps); i0/i1 the vddh current with the bit 0 / 1
* (bias branch included; i1 still settling from the kick at 4.5 ns).
* Measured (schematic, 2026-12-20, skJ in ps at tt / slow / fast):
*   wk=4u cc=40f wm=11u w2=5.5u (driver 6):   +7 / -23 / +37
*   wk=3.5u cc=40f wm=12u w2=5.5u (driver 0): +39 / +26 / +62
*   wk=4u cc=50f wm=11u w2=5u (driver 1):     +18 /   0 / +39
*   wk=4u cc=40f wm=12u w2=5u (driver 2):     +32 / +15 / +55
*   earlier runs of this deck: wm=8u w2=6u: -43 / -97 / -2; wm=10u: -18 / -60 / +18; wm=8u
*   wk=3u: -8 / -45 / +24; without xcb (gb kicked through the xrg): +75 at tt.
*   Crossing delay about 1.06 / 1.47 / 0.84 ns. The slow-to-fast spread (55 to 100 ps) follows the
*   input NMOS's 1.2 V gate drive (vdd 1.14 V at slow).
.param cl6=370f
.param lk=0.45u wb=2u
* shared bias of the pull-ups: diode-connected hv PMOS xpb on 198 kohm of rppd to vss
xpb gb gb vddh vddh sg13_hv_pmos w={wb} l={lk}
xrb gb 0 0 rppd w=0.5u l=380u b=0
xcb gb vddh cap_cmim w=26u l=26u
.subckt fdrv f fp fn vddh gb w1=1u w2=6u w3=24u wk=4u cc=40f wm=8u
xm s f 0 0 sg13_hv_nmos w={wm} l=0.45u
xk s g vddh vddh sg13_hv_pmos w={wk} l={lk}
xrg gb g 0 rppd w=0.5u l=60u b=0
xcc f g cap_cmim w={sqrt(cc/1.5f)*1u} l={sqrt(cc/1.5f)*1u}
xp1 s1 s vddh vddh sg13_hv_pmos w={w1} l=0.45u
xn1 s1 s 0 0 sg13_hv_nmos w={w1/2} l=0.45u
xp2 s2 s1 vddh vddh sg13_hv_pmos w={w2} l=0.45u
xn2 s2 s1 0 0 sg13_hv_nmos w={w2/2} l=0.45u
xp3 fp s2 vddh vddh sg13_hv_pmos w={w3} l=0.45u
xn3 fp s2 0 0 sg13_hv_nmos w={w3/2} l=0.45u
xp4 fn fp vddh vddh sg13_hv_pmos w={w3} l=0.45u
xn4 fn fp 0 0 sg13_hv_nmos w={w3/2} l=0.45u
.ends
vh vddh 0 {vddh}
vin fs 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
rin6 fs f6 1k
rin0 fs f0 1k
rin1 fs f1 1k
rin2 fs f2 1k
xd6 f6 f6p f6n vddh gb fdrv wk=4u cc=40f wm=11u w2=5.5u
xd0 f0 f0p f0n vddh gb fdrv wk=3.5u cc=40f wm=12u w2=5.5u
xd1 f1 f1p f1n vddh gb fdrv wk=4u cc=50f wm=11u w2=5u
xd2 f2 f2p f2n vddh gb fdrv wk=4u cc=40f w2=5u wm=12u
c6p f6p 0 {cl6}
c6n f6n 0 {cl6}
c0p f0p 0 {cl6}
c0n f0n 0 {cl6}
c1p f1p 0 {cl6}
c1n f1n 0 {cl6}
c2p f2p 0 {cl6}
c2n f2n 0 {cl6}
.control
set num_threads=1
tran 2p 9n
let d6 = v(f6p) - v(f6n)
let d0 = v(f0p) - v(f0n)
meas tran t6u when d6=0 cross=1 from=1n
meas tran t6d when d6=0 cross=1 from=5n
meas tran t0u when d0=0 cross=1 from=1n
meas tran t0d when d0=0 cross=1 from=5n
meas tran i0 avg i(vh) from=0.5n to=0.9n
meas tran i1 avg i(vh) from=4.5n to=4.9n
let up6 = (t6u - 1n)*1e12
let dn6 = (t6d - 5n)*1e12
let up0 = (t0u - 1n)*1e12
let dn0 = (t0d - 5n)*1e12
let d1 = v(f1p) - v(f1n)
let d2 = v(f2p) - v(f2n)
meas tran t1u when d1=0 cross=1 from=1n
meas tran t1d when d1=0 cross=1 from=5n
meas tran t2u when d2=0 cross=1 from=1n
meas tran t2d when d2=0 cross=1 from=5n
let sk1 = (t1d - 5n - t1u + 1n)*1e12
let sk2 = (t2d - 5n - t2u + 1n)*1e12
let sk6 = dn6 - up6
let sk0 = dn0 - up0
print up6 dn6 up0 dn0 sk6 sk0 sk1 sk2 i0 i1
wrdata drv.txt v(f6) v(xd6.s) v(xd6.g) v(gb) v(f6p) v(f6n) v(xd0.s) v(f0p) v(f0n)
.endc
.end
