safe-area parser case with a kit transistor that has three nodes
.subckt blk vh vss a y
Xq1 vh a npn13G2 Nx=2
.ends blk
X1 top 0 in out blk
.end
