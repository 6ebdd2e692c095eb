safe-area parser case: the top instance holds an instance of a subcircuit that the deck does not
* define.
.subckt outer vh in mid
XqA vh in e 0 npn13G2 Nx=1
XI1 vh in mid absent
.ends outer
XT top in x outer
.end
