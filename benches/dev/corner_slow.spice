* Development header for the slow corner: the same model sections, temperature and supplies that
* the specification's slow corner sets (process ss, resistors/capacitors/HBT wcs, 105 C, vdd 1.14 V,
* vddh 2.375 V). Signed-off runs get theirs from signoff instead.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 105
.param vdd=1.14
.param vddh=2.375
