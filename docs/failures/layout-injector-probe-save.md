# Injector charge bench: q1c's collector-current probe read its operating point

What failed: the first run of bench injx on the extracted injector (`signoff sim
signoff/injector.toml injx --corner tt`, 2026-12-20) gave q1c_fc = 0.0007 fC beside a port charge
charge_fc = 183.9 fC. The column `@q.xinj.xq1c.qnpn13g2[ic]` that `wrdata` wrote held one value,
1.48e-10 A, at every time point: q1c's idle leak at the operating point.

Cause: ngspice keeps a device's internal quantities (`@device[ic]`) as vectors of a transient only
when a `.save` line names them; `wrdata` of an unsaved device quantity writes its last computed
(operating-point) value for every row, without an error. The schematic deck
benches/blocks/injector_charge.sp has such a `.save` line; the first version of the bench's deck
had none.

Fix: the charge deck saves every column it writes (`.save i(vmxp) i(vmxn)
@q.xinj.xq1c.qnpn13g2[ic] v(pp) v(xp) v(vdd) i(vh)`). Then q1c_fc = 189.3 fC at tt beside
charge_fc = 183.9 fC (extracted, same command and date). The row's figure, charge_fc, is taken at
the xp port through a 0 V source, which needs no device probe, and the port current was right in
both runs.
