injection share: the injection source's current into X over the tail current, at the operating point

.include corner.inc
.include code.inc
.include harmonic_gen.spice
.include injection.spice

vsup vdd 0 {vdd}
ibias vdd ibias 20u
vx x 0 0.5
vtail x xtail 0
vinj x xinj 0
xhg xtail lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen
xinj ibias tail0 tail1 tail2 tail3 tail4 tail5 xinj vdd 0 injection
rlp lop 0 50
rln lon 0 50
vstrobe strobe 0 0

.control
set num_threads=1
op
let tail_ma = i(vtail) * 1000
let injection_ma = -i(vinj) * 1000
let share = injection_ma / tail_ma
echo tail_ma = $&tail_ma
echo injection_ma = $&injection_ma
echo share = $&share
.endc
.end
