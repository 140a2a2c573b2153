.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27
* the second worker's seed and sample count
.csparam seed_number = 20262
.csparam samples = 25
