* Development header for a cross combination that the sign-off does not hold: MOS ss with
* resistors, capacitors and HBT bcs, at the temperature and supplies of the specification's slow
* corner (105 C, vdd 1.14 V, vddh 2.375 V). The kit's MOS and passive corners vary independently,
* so a block whose figure mixes a MOS delay with an RC is also run here (scripts/devsim DECK ss_bcs).
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ss
.temp 105
.param vdd=1.14
.param vddh=2.375
