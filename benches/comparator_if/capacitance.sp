IF comparator input capacitance at INP, from the charge of a 1 mV step, in the auto-zero phase, the compare phase and with ON low
vsup vdd 0 {vdd}
von on 0 {vdd}
vcm cm 0 0.75
* auto-zero from 1 to 11 ns and from 21 ns, compare from 11 to 21 ns
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vp inp step 0.75
vstep step 0 pulse(0 0 6n 100p 100p 1 2)
vn inn 0 0.75
xdut inp inn cm strobe on cmp vdd 0 comparator_if
.csparam supply = {vdd}

.control
set num_threads=1
* states: 0 auto-zero (step at 6 ns), 1 compare (step at 16 ns), 2 ON low (step at 16 ns); each run with and
* without the step, whose difference of charge is the capacitance
let starts = vector(3)
let starts[0] = 6e-9
let starts[1] = 16e-9
let starts[2] = 16e-9
let height = 1e-3
let state = 0
dowhile state < 3
  let on_level = supply
  if state = 2
    let on_level = 0
  end
  alter von dc = $&on_level
  let start = starts[state]
  let from = start - 0.5e-9
  let to = start + 4e-9
  let k = 0
  dowhile k < 2
    let amplitude = k * height
    alter @vstep[pulse] = [ 0 $&amplitude $&start 100p 100p 1 2 ]
    tran 5p 21n 0 5p
    * a source's current counts from its positive node into the source, so the charge into INP is minus its integral
    meas tran drawn integ i(vp) from=$&from to=$&to
    let into = -drawn
    print into
    echo "charge $&state $&amplitude $&into"
    destroy
    let k = k + 1
  end
  let state = state + 1
end
.endc

.end
