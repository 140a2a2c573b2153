IF comparator preamplifier gain at the decision instant, from the differentials of both stages at -1, 0 and +1 mV
vsup vdd 0 {vdd}
von on 0 {vdd}
vcm cm 0 0.75
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vp inp 0 0.75
vn inn 0 0.75
xdut inp inn cm strobe on cmp vdd 0 comparator_if

.control
set num_threads=1
let inputs = vector(3)
let inputs[0] = -1e-3
let inputs[1] = 0
let inputs[2] = 1e-3
let j = 0
dowhile j < 3
  let diff = inputs[j]
  let plus = 0.75 + diff / 2
  let minus = 0.75 - diff / 2
  alter vp dc = $&plus
  alter vn dc = $&minus
  tran 10p 21n
  * the extracted netlist keeps the schematic's inner net names, in lower case
  let first = v(xdut.d1p) - v(xdut.d1n)
  let second = v(xdut.d2p) - v(xdut.d2n)
  meas tran first_mv find first at=20.95n
  meas tran second_mv find second at=20.95n
  let first_out = 1e3 * first_mv
  let second_out = 1e3 * second_mv
  let diff_mv = 1e3 * diff
  echo "gain $&diff_mv $&first_out $&second_out"
  destroy
  let j = j + 1
end
.endc

.end
