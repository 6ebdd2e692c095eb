EMILC ring development bench: a candidate fine-bit driver alone (sizing of the level shifter)
* Run: scripts/devsim benches/blocks/ring_bitdrv_tb.sp [tt|slow|fast]
* blocks: none
* The second candidate of docs/failures/ring-fine-step-kick.md (not in analog/ring.sp): an hv
* latch whose two input NMOS take the bit and its complement (an lv inverter supplied by vgs =
* vddh/2 from a decoupled rppd divider), then three hv inverters to each line, sized for bit 6;
* its lines fp, fn each loaded by cl (about bit 6's 256 steering gates and its wire);
* the input f from a PWL source with 50 ps edges through 1 kohm (as the kick bench's code bits),
* up at 1 ns and down at 5 ns. Printed (ps after the input edge's start): the latch nodes fa, fb
* and the lines fp, fn at vddh/2, the middle of the two lines' crossings for the rising input
* (mid_up) and the falling one (mid_down), and their difference skew_ps = mid_down - mid_up: the
* time by which a bit that turns off moves its current after one that turns on; the lines'
* crossing for each edge (x_up, x_down) and skew_x_ps = x_down - x_up. Also the vddh current
* with the bit held at 0 and at 1. Measured (schematic, 2026-12-20), skew_x_ps at tt / slow /
* fast with the sizes below: 23 / 9 / 19 (vddh current 12.9 / 11.0 / 15.2 uA, the divider in it);
* with the latch NMOS both 2.5u: -8 / -69 / 2;
* xmfa 3u: 56 / 91 / 38 (the slow corner follows the latch's NMOS-PMOS contention steeply).
.param cl=370f wln=2.7u wlnb=2.5u wlp=0.6u wlpa=0.6u wcp=1u wcn=0.5u llp=0.45u w1=2u w2=6u w3=24u
vh vddh 0 {vddh}
vin fs 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
rin fs f 1k
xrg1 vddh vgs 0 rppd w=0.5u l=190u b=0
xrg2 vgs 0 0 rppd w=0.5u l=190u b=0
xcg vgs 0 cap_cmim w=26u l=26u
xpc fc f vgs vgs sg13_lv_pmos w={wcp} l=0.13u
xnc fc f 0 0 sg13_lv_nmos w={wcn} l=0.13u
xmfa fa f 0 0 sg13_hv_nmos w={wln} l=0.45u
xmfb fb fc 0 0 sg13_hv_nmos w={wlnb} l=0.45u
xpfa fa fb vddh vddh sg13_hv_pmos w={wlpa} l={llp}
xpfb fb fa vddh vddh sg13_hv_pmos w={wlp} l={llp}
xpp1 fp1 fa vddh vddh sg13_hv_pmos w={w1} l=0.45u
xnp1 fp1 fa 0 0 sg13_hv_nmos w={w1/2} l=0.45u
xpp2 fp2 fp1 vddh vddh sg13_hv_pmos w={w2} l=0.45u
xnp2 fp2 fp1 0 0 sg13_hv_nmos w={w2/2} l=0.45u
xpp3 fp fp2 vddh vddh sg13_hv_pmos w={w3} l=0.45u
xnp3 fp fp2 0 0 sg13_hv_nmos w={w3/2} l=0.45u
xpn1 fn1 fb vddh vddh sg13_hv_pmos w={w1} l=0.45u
xnn1 fn1 fb 0 0 sg13_hv_nmos w={w1/2} l=0.45u
xpn2 fn2 fn1 vddh vddh sg13_hv_pmos w={w2} l=0.45u
xnn2 fn2 fn1 0 0 sg13_hv_nmos w={w2/2} l=0.45u
xpn3 fn fn2 vddh vddh sg13_hv_pmos w={w3} l=0.45u
xnn3 fn fn2 0 0 sg13_hv_nmos w={w3/2} l=0.45u
clp fp 0 {cl}
cln fn 0 {cl}
.control
tran 2p 7n
meas tran ta1 when v(fa)=1.25 cross=1 from=1n
meas tran tb1 when v(fb)=1.25 cross=1 from=1n
meas tran tp1 when v(fp)=1.25 cross=1 from=1n
meas tran tn1 when v(fn)=1.25 cross=1 from=1n
meas tran ta0 when v(fa)=1.25 cross=1 from=5n
meas tran tb0 when v(fb)=1.25 cross=1 from=5n
meas tran tp0 when v(fp)=1.25 cross=1 from=5n
meas tran tn0 when v(fn)=1.25 cross=1 from=5n
let dl = v(fp) - v(fn)
meas tran tx1 when dl=0 cross=1 from=1n
meas tran tx0 when dl=0 cross=1 from=5n
meas tran i0 avg i(vh) from=0.5n to=0.9n
meas tran i1 avg i(vh) from=4.5n to=4.9n
meas tran vg avg v(vgs) from=0.5n to=0.9n
let a_fall = (ta1 - 1n)*1e12
let b_rise = (tb1 - 1n)*1e12
let b_fall = (tb0 - 5n)*1e12
let a_rise = (ta0 - 5n)*1e12
let mid_up = ((tp1 + tn1)/2 - 1n)*1e12
let mid_down = ((tp0 + tn0)/2 - 5n)*1e12
let skew_ps = mid_down - mid_up
let x_up = (tx1 - 1n)*1e12
let x_down = (tx0 - 5n)*1e12
let skew_x_ps = x_down - x_up
print a_fall b_fall b_rise a_rise mid_up mid_down skew_ps x_up x_down skew_x_ps
wrdata drv.txt v(f) v(fa) v(fb) v(fp) v(fn) v(vgs)
.endc
.end
