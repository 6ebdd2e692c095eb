safe-area parser case: one subcircuit with an HBT, an lv NMOS on a continuation line, an hv PMOS,
* a resistor and a comment, instanced once at the top with its ports renamed.
.subckt blk vh vss a y
Xq1 vh a e vss npn13G2 Nx=2
Xr1 e vss vss rppd w=1u l=2u b=0
* a comment line between devices
XM1 y a vss vss
+ sg13_lv_nmos w=1u l=0.13u ng=1
XM2 vh y mid vh sg13_hv_pmos w=2u l=0.5u
.ends blk
Vh top 0 2.5
X1 top 0 in out blk
.end
