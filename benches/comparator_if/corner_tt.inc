.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27
