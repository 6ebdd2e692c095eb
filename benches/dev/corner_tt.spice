* Development header for the tt corner: the same model sections, temperature and supplies that
* the specification's tt corner sets (process tt, resistors/capacitors/HBT typ, 27 C, vdd 1.2 V,
* vddh 2.5 V). Signed-off runs get theirs from signoff instead.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param vddh=2.5
