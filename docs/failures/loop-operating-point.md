# Whole loop: the operating point did not converge

- What failed: the whole-loop deck at tt stopped before its transient: "Transient op failed,
  timestep too small", with nan node voltages; a plain `op` failed after two minutes the same way.
  The short deck (ring, injector, pulse generator, dividers, bandgap) converged.
- Cause: at the balanced operating point the rings give zero differential, so each converter's
  output sits at its trip point, and so does every inverter of the spine and the TSPC chains
  behind it: a chain of high-gain stages that Newton's method cannot settle (and the kit HBT's
  self-heating node turned nan on the way).
- Fix: the loop deck holds both converter outputs low for the operating point only
  (`.ic v(xtop.ck4m)=0 v(xtop.ck4r)=0`); the operating point then takes 3 s. Forcing the ring's
  own nodes with `.ic` instead made the operating point fail, so the ring benches start the ring
  with a 100 ps current kick from the bench.
