* run at ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.option seed=1
.temp -40.0
.param vdd=1.14
.param metal_r=1.1
.param metal_c=1.05
vsup vdd 0 {vdd}
.end
.param vdd=1.14
.param metal_r=1.1
.param metal_c=1.05
