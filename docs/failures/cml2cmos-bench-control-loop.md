# cml2cmos: ngspice control-language traps in the bench loop

**What failed.** (1) The offset cases reported exactly the same duty as the plain cases, and the
plain 600, 450 and 1100 MHz cases had no delay figures. (2) `meas ... when v(ip,in)=0` worked in
the first case and failed ("out of interval") after `reset`. (3) `meas` options given as vector
names (`td=tr`) were not accepted.

**Cause.** (1) `vector(6)` is 0, 1, 2, 3, 4, 5, not zeros: the "no offset" cases got a 1 to 3 V
offset on ip (which the AC coupling happily absorbed, so the duty stayed put), and the
differential input never crossed zero. (2) After `reset`, meas on a node expression reused a
vector from the earlier plot. (3) meas takes numbers, not vectors.

**Fix.** `0*vector(n)` for zero-filled vectors; the difference is formed with `let vdi = v(ip) -
v(in)` after each run; every meas option is substituted as `$&name`.
