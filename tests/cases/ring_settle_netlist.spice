* a cut of the ring netlist's form for tests/test_ring_settle.py: tails, a mirror, two HBTs
.subckt ring vddh vss ib op on
X7 tm4 ib vss vss sg13_hv_nmos w=4u l=1u m=112
X11 tm3 ib vss vss sg13_hv_nmos w=4u l=1u m=112
X28 vss ib tm1 vss sg13_hv_nmos w=4u l=1u m=112
X45 tm2 ib vss vss sg13_hv_nmos w=4u l=1u m=112
X58 vss ib tl3 vss sg13_hv_nmos w=4u l=1u m=7
X139 tl1 ib vss vss sg13_hv_nmos w=4u l=1u m=7
X280 vss ib tl2 vss sg13_hv_nmos w=4u l=1u m=7
X712 tl4 ib vss vss sg13_hv_nmos w=4u l=1u m=7
X899 pd ib vss vss sg13_hv_nmos w=4u l=1u m=3
Xq1m1 xn on tm1 vss npn13g2 nx=1
Xq1l1 xn xp tl1 vss npn13g2 nx=1
.ends ring
