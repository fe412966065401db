* run at ss, 1.14 V, 125 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.option seed=1
.temp 125.0
.param vdd=1.14
.param metal_r=1.1
.param metal_c=1.05
