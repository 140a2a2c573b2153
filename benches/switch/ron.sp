gain switch on-resistance over the IF swing, one corner
.include corner.inc
.include gain_switch.spice

vsup vdd 0 {vdd}
von on 0 {vdd}
va a 0 0.75
vab a b 0.01
xdut a b on vdd 0 gain_switch

.control
set num_threads=1
dc va 0.6 0.9 0.01
let ron = -0.01 / i(vab)
set wr_singlescale
set wr_vecnames
wrdata ron.txt ron
.endc

.end
