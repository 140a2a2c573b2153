tail comparator recovery: +50 mV until 10 ns before the rising STROBE, then the given input of the other sign, one corner
.include corner.inc
.include cmp_tail.spice

vsup vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vn inn 0 0.25
* the input steps at 20 ns, half a period before the second rise at 30 ns, as the trim controller sets a code
vp0 inp0 0 pwl(0 0.3 20n 0.3 20.1n 0.2495)
xdut0 inp0 inn strobe cmp0 vdd 0 cmp_tail
vp1 inp1 0 pwl(0 0.3 20n 0.3 20.1n 0.2490)
xdut1 inp1 inn strobe cmp1 vdd 0 cmp_tail
vp2 inp2 0 pwl(0 0.3 20n 0.3 20.1n 0.2480)
xdut2 inp2 inn strobe cmp2 vdd 0 cmp_tail
vp3 inp3 0 pwl(0 0.3 20n 0.3 20.1n 0.2450)
xdut3 inp3 inn strobe cmp3 vdd 0 cmp_tail
vp4 inp4 0 pwl(0 0.3 20n 0.3 20.1n 0.2400)
xdut4 inp4 inn strobe cmp4 vdd 0 cmp_tail
vp5 inp5 0 pwl(0 0.3 20n 0.3 20.1n 0.2300)
xdut5 inp5 inn strobe cmp5 vdd 0 cmp_tail

* input capacitance of INP at 1 MHz, with STROBE low
vac inpac 0 dc 0.25 ac 1
xac inpac inn 0 cmpac vdd 0 cmp_tail
.csparam supply = {vdd}

.control
set num_threads=1
let half = supply / 2
tran 5p 40n 0 5p
meas tran level0 find v(cmp0) at=39.9n
let decided = level0 gt half
echo "recovery -0.5 $&decided"
meas tran level1 find v(cmp1) at=39.9n
let decided = level1 gt half
echo "recovery -1 $&decided"
meas tran level2 find v(cmp2) at=39.9n
let decided = level2 gt half
echo "recovery -2 $&decided"
meas tran level3 find v(cmp3) at=39.9n
let decided = level3 gt half
echo "recovery -5 $&decided"
meas tran level4 find v(cmp4) at=39.9n
let decided = level4 gt half
echo "recovery -10 $&decided"
meas tran level5 find v(cmp5) at=39.9n
let decided = level5 gt half
echo "recovery -20 $&decided"
ac lin 1 1meg 1meg
let input_ff = 1e15 * imag(-i(vac)) / (2 * pi * 1e6)
echo "input_capacitance $&input_ff"
.endc

.end
