EMILC ring development bench: free-running frequency at one band and fine code
* blocks: ring
.param band=7 fine=31
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param f0={fine-2*floor(fine/2)} f1={floor(fine/2)-2*floor(fine/4)} f2={floor(fine/4)-2*floor(fine/8)}
.param f3={floor(fine/8)-2*floor(fine/16)} f4={floor(fine/16)}
vh vddh 0 {vddh}
vl vdd 0 {vdd}
ib vddh ib 50u
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}
xr vddh 0 ib c0 c1 c2 f0 f1 f2 f3 f4 xp xn op on ring
.tran 2p 14n
.control
run
meas tran t1 when v(op)=v(on) rise=8
meas tran t2 when v(op)=v(on) rise=18
let f_ghz=10/(t2-t1)/1e9
print f_ghz
meas tran vmax max v(op) from=8n to=14n
meas tran vmin min v(op) from=8n to=14n
meas tran ivddh avg i(vh) from=8n to=14n
meas tran vib avg v(ib) from=8n to=14n
.endc
.end
