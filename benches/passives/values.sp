passive cell values at tt, schematic or extracted netlists
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/load_res.spice
.include cells/shunt_res.spice
.include cells/bias_res.spice
.include cells/term_res.spice
.include cells/lo_coupling.spice
.include cells/rf_coupling.spice
.include cells/bypass_cap.spice

* one side of each resistor pair from its A end, every other port at 0 V
xload a1 0 0 0 load_res
xshunt a2 0 0 0 0 shunt_res
xbias a3 0 0 0 bias_res
xterm a4 0 0 term_res
va1 a1 0 1
va2 a2 0 1
va3 a3 0 1
va4 a4 0 1

xlo c1 0 lo_coupling
xrf c2 0 rf_coupling
xbypass c3 0 bypass_cap
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1
vc3 c3 0 dc 0 ac 1

.control
set num_threads=1
op
let load_res = -1 / i(va1)
let shunt_res = -1 / i(va2)
let bias_res = -1 / i(va3)
let term_res = -1 / i(va4)
echo values_ohm load_res $&load_res shunt_res $&shunt_res bias_res $&bias_res term_res $&term_res
ac lin 1 1meg 1meg
let lo_coupling = -imag(i(vc1)) / (2 * pi * 1e6) * 1e12
let rf_coupling = -imag(i(vc2)) / (2 * pi * 1e6) * 1e12
let bypass_cap = -imag(i(vc3)) / (2 * pi * 1e6) * 1e12
echo values_pf lo_coupling $&lo_coupling rf_coupling $&rf_coupling bypass_cap $&bypass_cap
.endc
.end
