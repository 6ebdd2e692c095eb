* a known-answer netlist for layout/netcap.py
.subckt t xp xn vss u1
X0 xp xn vss vss sg13_hv_nmos w=1u l=1u
C0 xp vss 2f
C1 xp xn 0.5e-15
C2 xn vss 4.5f
C3 xp u1 1f
C4 xn
+ u1 0.25fF
C5 u1 u1 9f
.ends t
