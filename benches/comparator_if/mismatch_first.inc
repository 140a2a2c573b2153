.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27
* the first worker's seed and sample count
.csparam seed_number = 20261
.csparam samples = 25
