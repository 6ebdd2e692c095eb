# bgr: OTA input device out of saturation at ff, 105 C, 2.625 V

**What failed.** The first bgr had the mirror PMOS sources straight on vddh. At the fast corner
(ff, 2.625 V) the `.dc temp` sweep of benches/blocks/bgr_tb.sp gave a vbg spread of 18 mV over
0..105 C, against 0.3 mV at tt and 1 mV at slow.

**Cause.** The OTA output pg sits at vddh minus the mirror's Vsg. At ff and 2.625 V that is high
(1.53 V at 105 C), while the input pair's common source nt falls with Vbe (1.80 V at 105 C). The
input device on the output side (xmia) had |Vsd| = 0.27 V = its Vdsat, so the OTA offset rose to
3.5 mV and vbg rose with it.

**Fix.** A 2 kohm rppd source resistor on every mirror device (10 kohm on the 1/5-size tail)
lowers pg by about 0.15 V. xmia now keeps 0.13 V above Vdsat at that worst case, the fast-corner
spread is 0.7 mV, and the compliance still holds (worst -0.46 % at slow, 1.8 V load).
