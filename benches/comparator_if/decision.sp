IF comparator decision time and sign at one corner, input common modes 0.73 and 1.04 V, +-1 and +-10 mV
vsup vdd 0 {vdd}
von on 0 {vdd}
vcm cm 0 0.75
* one auto-zero (1 to 11 ns) and one compare phase (11 to 21 ns) before the edge at 21 ns
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vp inp 0 0.75
vn inn 0 0.75
xdut inp inn cm strobe on cmp vdd 0 comparator_if
.csparam supply = {vdd}

.control
set num_threads=1
let half = supply / 2
let modes = vector(2)
let modes[0] = 0.73
let modes[1] = 1.04
let inputs = vector(4)
let inputs[0] = 1e-3
let inputs[1] = -1e-3
let inputs[2] = 10e-3
let inputs[3] = -10e-3
let i = 0
dowhile i < 2
  let j = 0
  dowhile j < 4
    let common = modes[i]
    let diff = inputs[j]
    let plus = common + diff / 2
    let minus = common - diff / 2
    alter vcm dc = $&common
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 5p 30n 0 5p
    meas tran t_strobe when v(strobe)=$&half rise=2
    meas tran level find v(cmp) at=30n
    meas tran highest max v(cmp) from=20n to=30n
    let decided = level gt half
    * a one must rise, a zero must stay low; the time is left at 0 for a zero
    let decision_ns = 0
    if decided
      meas tran t_out when v(cmp)=$&half rise=1 from=20n
      let decision_ns = (t_out - t_strobe) * 1e9
    end
    let highest_mv = highest * 1e3
    echo "decision $&common $&diff $&decided $&decision_ns $&highest_mv"
    destroy
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
