EMILC behavioural loop: the realignment idea before transistors (development deck, not signed off)
* blocks: none
* A four-stage differential ring of tanh transconductors on R||C loads (free-running near
* 3.15 GHz), an injected current pulse of 150 ps on stage 1 at each rising reference edge, and
* the same lock measurement as the transistor loop (meas/emilc_meas.py, run by run_behavioural.py).
* Behavioural elements stand here for blocks that are transistors in analog/; this deck is only
* for seeing the loop close and choosing the injection strength.
.param rl=330 cl=0.19p gm=12m iinj=2m
.param tref=5n tpw=150p tdel=1.3n ten=3.5n
* stage k: differential current gm*vt*tanh(vin/vt) into R||C on each side, around vcm
.func st(x) {1m*tanh(x/0.08)}
r1p vh s1p {rl}
r1n vh s1n {rl}
c1p s1p 0 {cl}
c1n s1n 0 {cl}
b1 s1p s1n i = {-st(v(s4n)-v(s4p))}
r2p vh s2p {rl}
r2n vh s2n {rl}
c2p s2p 0 {cl}
c2n s2n 0 {cl}
b2 s2p s2n i = {-st(v(s1p)-v(s1n))}
r3p vh s3p {rl}
r3n vh s3n {rl}
c3p s3p 0 {cl}
c3n s3n 0 {cl}
b3 s3p s3n i = {-st(v(s2p)-v(s2n))}
r4p vh s4p {rl}
r4n vh s4n {rl}
c4p s4p 0 {cl}
c4n s4n 0 {cl}
b4 s4p s4n i = {-st(v(s3p)-v(s3n))}
vh vh 0 2.5
* reference 200 MHz and the injected pulse (enabled from ten on)
vref ref 0 pulse(0 1.2 {tdel} 50p 50p {tref/2-50p} {tref})
vinj pulse 0 pulse(0 1 {tdel+tref} 20p 20p {tpw} {tref})
binj s1p 0 i = {iinj*v(pulse)*(time > ten ? 1 : 0)}
.ic v(s1p)=2.3 v(s1n)=2.1
.tran 2p 200n
.control
run
let ringd = v(s4p)-v(s4n)
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) ringd
.endc
.end
