* three fingers of one hv NMOS (the middle one drawn the other way round), one lone lv NMOS,
* a shorted dummy, a resistor and two capacitors: a known answer for layout/merge_parallel.py
.subckt blk d g s vss
X0 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.45u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=0.45u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.45u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X4 s s s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X5 d s vss rppd l=4u w=1u b=0
+ 
C0 d vss 1.5e-15
C1 g s 2f
.ends blk
