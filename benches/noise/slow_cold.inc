* slow_cold: ss with wcs passives, 3.0 V, -40 C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=3.0
.param vddd=1.08
