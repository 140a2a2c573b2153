.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.param vdd = 1.08
.temp -40
