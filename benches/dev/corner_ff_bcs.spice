* Development header for a cross combination that the sign-off does not hold: MOS ff with
* resistors, capacitors and HBT bcs, at the temperature and supplies of the specification's fast
* corner (0 C, vdd 1.26 V, vddh 2.625 V). The kit's MOS and passive corners vary independently,
* so a block whose figure mixes a MOS delay with an RC is also run here (scripts/devsim DECK ff_bcs).
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 0
.param vdd=1.26
.param vddh=2.625
