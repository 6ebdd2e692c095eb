# cml2cmos: output-driver overshoot above the lv rating at fast

**What failed.** The safe-area check of the converter bench (meas/cml_meas.py safe-area, fast
corner, 800 MHz) gave 1.324 V drain to source on the output drivers (XM4NP, XM4NN), over the
1.32 V that the project allows sg13_lv devices (1.2 V + 10 %); vdd is 1.26 V there.

**Cause.** Miller coupling: the driver's input edge (from a 3/6 um inverter, about 15 ps) couples
through the driver's gate-drain capacitance and lifts its output about 60 mV above vdd before
the output swings. The dummy driver of the n chain, with almost no load, did the same.

**Fix.** The third inverter of each chain is 1.5/3 um (was 3/6 um): the driver's input edge is
slower, the peak fell to 1.311 V (1.317 V with 2/4 um); the output's 20-80 % edges went from 17.5
to 21.4 ps and the delay rose by 8 ps at fast. The n chain's driver now carries a cap_cmim dummy
load about the real output's. The remaining overshoot is a few ps long; no terminal sees more
than its supply in steady state.
