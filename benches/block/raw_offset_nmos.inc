.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27
* mismatch kept for each device type, 1 or 0
.csparam keep_nmos = 1
.csparam keep_pmos = 0
.csparam samples = 50
