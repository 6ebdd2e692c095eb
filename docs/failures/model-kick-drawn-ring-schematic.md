# The merged tree's ring schematic is not the drawn ring: the model and kick benches cannot run extracted

- What failed: after the merge of the local-domain fine DAC's newest schematic (its rail vdl
  decoupled by an lv NMOS gate, w=10u l=2u m=150, in place of 4 cap_cmim of 40 x 40 um) with the
  drawn ring of that DAC (whose layout still draws the four cap_cmim), `make layout` stopped at
  the ring's comparison ("cap_cmim: 71 in the layout, 70 in the schematic; sg13_lv_nmos: 28 in the
  layout, 29 in the schematic"), and `signoff sim signoff/emilc.toml kick --corner tt` refused the
  extracted netlist ("build/extracted/ring.merged.spice is not an extraction of this cell"),
  2026-12-21. Every bench that simulates the ring extracted (model, kick, loop) is refused alike.
- Cause: the schematic moved one step (the rail's decoupling) ahead of the layout; the drawn ring
  matches the schematic before that step.
- What was run instead: the model and kick benches at tt on a copy of this tree in build/snap/
  whose analog/ring.sp is the drawn ring's schematic (vdl on the four cap_cmim, 9.6 pF), with the
  extraction of that layout (`make layout` on the same copy: LVS matched). Their figures are of
  the drawn ring, extracted, not of the newer rail; the record of each names it.
- Fix: the ring's layout to draw the NMOS-gate decoupling (the layout's owner); then `make layout`
  and both benches again on this tree.
