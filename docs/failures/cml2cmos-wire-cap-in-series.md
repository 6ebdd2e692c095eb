# cml2cmos: wire capacitance placed in series with the input

**What failed.** The first complete netlist of analog/cml2cmos.sp gave an output stuck at vdd at
every frequency (schematic, benches/blocks/cml2cmos_tb.sp at tt): the gate of the first inverter
moved only about 48 mV peak to peak instead of about 300 mV.

**Cause.** The estimated input-wire capacitance was written as `XWIP ip ipw cparasitic c=2f`, with
the coupling cap on `ipw`. The kit's cparasitic is a capacitor between its two nodes, so the 2 fF
sat in series with the 294 fF coupling cap and divided the signal down to almost nothing.

**Fix.** Wire and plate capacitances go from the wire to vss (`XWIP ip vss cparasitic c=2f`), and the
coupling cap connects to the pin directly. After the fix the bench gave 49.9 % duty at tt.
