* dummies with all four terminals on vss (X10, X11: left out), four fingers of a gate used as a
* capacitor (source, drain and bulk on vss, gate on vdl; X21 with as = 0), one finger whose
* source and drain are one net but not its bulk (X30: passes), and a working finger (X40): a
* known answer for layout/merge_parallel.py's one-net rules
.subckt blk vdl d g vss
X10 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=3.4u l=4u pre_layout=0
X20 vss vdl vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=10u l=2u pre_layout=0
X21 vss vdl vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=2u pre_layout=0
X11 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X22 vss vdl vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=10u l=2u pre_layout=0
X23 vss vdl vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=10u l=2u pre_layout=0
X30 d g d vdl sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X40 d g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
C0 d vss 1f
.ends blk
