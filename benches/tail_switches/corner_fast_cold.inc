.lib cornerMOSlv.lib mos_ff
.param vdd = 1.32
.temp -40
