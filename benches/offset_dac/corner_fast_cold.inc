.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd = 1.32
.temp -40
