safe-area parser case: two levels of subcircuits. The top instance XT holds an HBT of its own and
* two instances of an inner block (one port wired to a top node, one to an inner node of XT), and
* the inner block holds an HBT and a kit resistor.
.subckt inner vh a o
Xq1 vh a o 0 npn13G2 Nx=4
Xr1 o 0 0 rppd w=1u l=2u b=0
.ends inner
.subckt outer vh in mid
XqA vh in e 0 npn13G2 Nx=1
XI1 vh in mid inner
XI2 vh mid
+ deep inner
.ends outer
Vh top 0 2.5
XT top in x outer
.end
