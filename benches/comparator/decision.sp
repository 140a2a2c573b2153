tail comparator decision time and sign, one corner, input common modes 0.15 and 0.35 V, +1 and -1 mV
.include corner.inc
.include cmp_tail.spice

vsup vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vp inp 0 0.15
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
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 5p 50n 0 5p
    * the output that rises is the decision, the other one must stay low; CMP for a one, CMPB for a zero
    let cmpb = v(xdut.cmpb)
    let winner = (v(cmp) + cmpb + abs(v(cmp) - cmpb)) / 2
    let loser = (v(cmp) + cmpb - abs(v(cmp) - cmpb)) / 2
    meas tran t_strobe when v(strobe)=$&half rise=2
    meas tran t_out when winner=$&half rise=1 from=30n
    meas tran t_fall when v(strobe)=$&half fall=2
    meas tran t_reset when winner=$&half fall=1 from=40n
    meas tran glitch max loser from=30n to=39.9n
    meas tran level find v(cmp) at=39.9n
    meas tran supply avg i(vsup) from=30n to=50n
    let decided = level gt half
    let decision_ns = (t_out - t_strobe) * 1e9
    let hold_ns = (t_reset - t_fall) * 1e9
    let glitch_mv = glitch * 1e3
    let supply_ua = -supply * 1e6
    echo "decision $&cm $&diff $&decided $&decision_ns $&hold_ns $&glitch_mv $&supply_ua"
    destroy
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
