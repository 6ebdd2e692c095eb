* Development header for the fast corner: the same model sections, temperature and supplies that
* the specification's fast corner sets (process ff, resistors/capacitors/HBT bcs, 0 C, vdd 1.26 V,
* vddh 2.625 V). Signed-off runs get theirs from signoff instead.
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 0
.param vdd=1.26
.param vddh=2.625
