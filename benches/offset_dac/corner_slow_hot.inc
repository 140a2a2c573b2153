.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd = 1.08
.temp 85
