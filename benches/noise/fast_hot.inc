* fast_hot: ff with bcs passives, 3.6 V, 125 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 125
.param vdd=3.6
.param vddd=1.32
