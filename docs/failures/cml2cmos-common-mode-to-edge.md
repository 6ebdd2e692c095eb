# cml2cmos: a common-mode tone at the input moved the output edges

**What failed.** The first converter (each input side AC-coupled into its own self-biased inverter
chain, `ib` into a diode and mirrored nowhere, `vddh` unused) moved its output edges by 12.8 ps
peak to peak for a 20 mV (amplitude) common-mode tone at 37 MHz: 0.32 ps per mV of the tone's
peak-to-peak amplitude (schematic, tt; scratch deck of the second divider into the converter,
`meas/cml_meas.py` edge fit; a design review had found 0.29 ps/mV). The same 0.33 ps/mV came from
a 20 mV tone on vddh, which moves the dividers' outputs as a common mode.

**Cause.** The two chains are only pseudo-differential: a common-mode step reaches both gates
through the coupling caps, and each chain switches when its own gate crosses its own threshold,
so the edge moves by the step over the input slope. The weak back-to-back inverters between the
chains average the two edges only a little.

**Tried (scratch decks, tt unless said; ps per mV of tone peak to peak).**
- An HBT CML pre-amplifier on vddh (npn pair, ib-mirrored tail, rppd loads) in front of the same
  chains: input common mode 0.006 (37 MHz) and 0.021 (150 MHz), but a vddh tone still 0.29,
  because the pre-amplifier's loads hang from vddh and hand its ripple on as a common mode.
- Shared, self-biased NMOS and PMOS tails under the first inverter pair: vddh 0.29, duty 51.1 %.
- Stronger cross-coupled inverters between the chains: 0.16 to 0.58, or no output at all.
- Emitter followers and a level shift into an lv NMOS differential pair on vdd with an lv NMOS
  tail: 0.05 at slow. The tail's output resistance at slow, 105 C, with 0.3 V across it is only
  6 to 11 kohm (DC sweep), so the tail current follows the common mode.

**Fix.** The same level shift and NMOS pair with an npn13G2 tail mirrored from ib (about 100 kohm
at 0.3 V, 105 C: the npn's Early voltage is 189 V), then the coupling caps and the self-biased
inverter chains as before. Results in analog/cml2cmos.sp's header.
