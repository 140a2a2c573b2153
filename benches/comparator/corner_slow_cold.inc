.lib cornerMOSlv.lib mos_ss
.param vdd = 1.08
.temp -40
