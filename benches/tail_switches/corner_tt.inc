.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 27
