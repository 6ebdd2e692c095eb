* Test input for tests/test_spine_start.py: a cut-down cell netlist whose converter lacks g1n and
* whose TSPC divider has no node z (only z1 and zb, which must not count as z); the names g1n and
* z appear only in comments and in another subcircuit.
.subckt cml2cmos vddh vdd vss ib ip in out
* g1n would be the n chain's gate
XCCP g1p po cap_cmim w=14u l=14u
.ends cml2cmos
.subckt tspc_div2 vdd vss ck q qb
* no node z here
XMP4 zb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN4 zb ck z1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends tspc_div2
.subckt other a z g1n
R1 a z 1k
.ends other
