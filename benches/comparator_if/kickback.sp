IF comparator kickback at tt, each input driven through 5 kohm and 1.3 pF from its own source, +1 mV between them
vsup vdd 0 {vdd}
von on 0 {vdd}
vcm cm 0 0.75
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vsp sp 0 0.7505
vsn sn 0 0.7495
rp sp inp 5k
rn sn inn 5k
cp inp 0 1.3p
cn inn 0 1.3p
xdut inp inn cm strobe on cmp vdd 0 comparator_if
.csparam supply = {vdd}

.control
set num_threads=1
* the second decision at 41 ns, after a whole cycle of settling; the first one at 21 ns follows power-up
tran 5p 62n 0 5p
let plus = v(inp) - 0.7505
let minus = v(inn) - 0.7495
let difference = v(inp) - v(inn) - 1e-3
meas tran plus_high max plus from=41n to=61n
meas tran plus_low min plus from=41n to=61n
meas tran minus_high max minus from=41n to=61n
meas tran minus_low min minus from=41n to=61n
meas tran difference_high max difference from=41n to=61n
meas tran difference_low min difference from=41n to=61n
* what the next decision sees, and the step over the first 2 ns after the edge
meas tran settled find difference at=60.95n
meas tran plus_before find plus at=40.95n
meas tran plus_after find plus at=43n
let step_mv = 1e3 * (plus_after - plus_before)
let high_mv = 1e3 * max(plus_high, minus_high)
let low_mv = 1e3 * min(plus_low, minus_low)
let difference_high_mv = 1e3 * difference_high
let difference_low_mv = 1e3 * difference_low
let settled_uv = 1e6 * settled
let before_mv = 1e3 * plus_before
echo "kick $&high_mv $&low_mv $&difference_high_mv $&difference_low_mv $&settled_uv $&step_mv $&before_mv"
destroy

* the same edge with ideal sources at the pins: the charge that the comparator pushes into INP's source in the
* first 2 ns, each part weighted by its decay through 5 kohm and 1.3 pF until 43 ns, which predicts the step
alter rp = 1e-3
alter rn = 1e-3
alter cp = 1e-18
alter cn = 1e-18
tran 5p 62n 0 5p
let weighted = i(vsp) * exp((time - 43e-9) / 6.5e-9)
meas tran pushed integ weighted from=40.95n to=43n
let charge_fc = 1e15 * pushed
echo "charge $&charge_fc"
.endc

.end
