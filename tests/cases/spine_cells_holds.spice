* Test input for tests/test_spine_start.py: a cut-down cell netlist whose converter has the
* coupling-capacitor gates g1p/g1n and whose TSPC divider has the dynamic output node z.
.subckt cml2cmos vddh vdd vss ib ip in out
XCCP g1p po cap_cmim w=14u l=14u
XCCN g1n no cap_cmim w=14u l=14u
.ends cml2cmos
.subckt tspc_div2 vdd vss ck q qb
XMP4 z y vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN4 z ck z1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends tspc_div2
