# cml2cmos: a self-biased first inverter does not cancel its own threshold offset

**What failed.** The first version (1/2 um first inverters, 100 kohm feedback) had a duty sigma of
0.36 % at 800 MHz, tt, in a 10-seed development run with the kit's mismatch sections. Runs with a
1-sigma gate offset on one device at a time showed that the first inverter's NMOS
contributed most (in that design and in a 2/4 um variant), about 0.02 % of duty per mV of
offset, as if the offset were hardly cancelled.

**Cause.** The first inverter's output swings almost rail to rail (1.15 V peak to peak from about
0.3 V at its gate). With a clipped output, the feedback resistor sets the output's *average*
(its duty times vdd) equal to the gate's average, not the gate's crossing to the inverter's
threshold, so about 70 % of a threshold offset still moves the crossing.

**Tried.** A linear first stage (3/6 um inverter loaded by a diode-connected 1/2 um inverter, gain
about 3, so its output stays linear): the offset then reached the second inverter, whose input
slope was slower, and sigma got worse (0.42 %, 10 seeds).

**Fix.** Keep the plain self-biased inverter and reduce the offset with area: 3/6 um first,
second and third inverters, weak back-to-back inverters between the chains. Sigma with 20 seeds:
0.21 % (tt), 0.29 % (slow), 0.14 % (fast), with an input capacitance of about 25 fF.
