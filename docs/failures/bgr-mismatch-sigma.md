# bgr: common current sigma 1.9 % in the first mismatch run; first fix starved the OTA

**What failed.** A scratch Monte Carlo (tt with the kit's mos/res/hbt mismatch sections, 60
seeds) of the first bgr (Q1 2 units, Q2 16 units, OTA pair W=20u L=4u, NMOS load W=4u L=8u) gave
a 1.86 % sigma of the block's common output current (vbg 21.7 mV sigma). Output-to-output
matching was fine (0.21 % sigma of a pair difference). Runs with one kind of mismatch at a time
gave 1.55 % from the HBTs and 1.14 % from the MOS devices, which is more than the input pair's
Vt sigma alone explains: the NMOS mirror load (32 um2) dominated the OTA offset.

**First fix that failed.** NMOS load W=3u L=24u (more area, lower gm): its Vgs rose to 1.5 V and
pushed xmib out of saturation at 105 C (offset -3.7 mV at tt, -5.6 mV at slow).

**Fix.** NMOS load W=8u L=16u (128 um2, Vgs stays near 1.05 V), input pair W=40u L=8u (320 um2),
and Q1/Q2 = 4/32 separate instances (the kit's 10 % emitter-area sigma is per instance). The
same Monte Carlo then gave 1.26 % sigma for the common current, 14.9 mV for vbg, 0.61 % from MOS
alone, and the same 0.20 % output-to-output pair sigma.
