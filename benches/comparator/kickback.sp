tail comparator kickback through the 10 kohm and 0.2 pF filter on INP, INN from an ideal source, one corner
.include corner.inc
.include cmp_tail.spice

vsup vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vsource source 0 0.15
rfilter source inp 10k
cfilter inp 0 0.2p
vn inn 0 0.15
xdut inp inn strobe cmp vdd 0 cmp_tail
.csparam supply = {vdd}

.control
set num_threads=1
let half = supply / 2
let modes = vector(2)
let modes[0] = 0.15
let modes[1] = 0.35
let inputs = vector(2)
let inputs[0] = 1e-3
let inputs[1] = -1e-3
let i = 0
dowhile i < 2
  let j = 0
  dowhile j < 2
    let cm = modes[i]
    let diff = inputs[j]
    let plus = cm + diff / 2
    let minus = cm - diff / 2
    alter vsource dc = $&plus
    alter vn dc = $&minus
    tran 5p 110n 0 5p
    * the fifth period, from 70 to 90 ns, and the decision at the rise at 90 ns
    let disturbance = v(inp) - v(source)
    meas tran high max disturbance from=70n to=90n
    meas tran low min disturbance from=70n to=90n
    meas tran at_rise find disturbance at=90n
    meas tran level find v(cmp) at=99.9n
    let decided = level gt half
    let peak_mv = 1e3 * (abs(high) + abs(low) + abs(abs(high) - abs(low))) / 2
    let high_mv = high * 1e3
    let low_mv = low * 1e3
    let at_rise_mv = at_rise * 1e3
    echo "kickback $&cm $&diff $&decided $&peak_mv $&high_mv $&low_mv $&at_rise_mv"
    destroy
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
