# cml2cmos: duty read before the coupling caps' bias had settled

**What failed.** The first bench measured duty from 24 ns and read 50.56 % at 800 MHz, tt; a
150 ns run of the same circuit showed it still falling, to 50.08 % at steady state. At 450 MHz
it needed more than 100 ns.

**Cause.** The PULSE sources start at their low level, so the operating point charges the coupling
caps for a gate average that is half a swing away from the running waveform's. The feedback
resistor and coupling cap restore it with a time constant of about 7 ns at 800 MHz and about
20 ns at 450 MHz with 100 kohm (the clipped inverter's averaging gain falls at low frequency).

**Fix.** Feedback resistor 50 kohm (about 10 ns at 450 MHz, same steady duty within 0.03 %), and
the bench measures duty over 8 cycles from 80 ns.
