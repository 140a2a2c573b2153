harmonic generation cell at one fixed tail code, schematic
.include corner.inc
.include harmonic_gen.spice
.include code.inc

vsup vdd 0 {vdd}
ibias vdd ibias 20u
vx x 0 0.5
vstrobe strobe 0 0
xdut x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

.control
set num_threads=1
* 32 points a LO period; 60 ns to settle, then a record of 40 whole LO periods
set numdgt=15
tran 25.510204081632654p 92.65306122448979n 60n 6.377551020408164p
linearize
set wr_singlescale
set wr_vecnames
let drain = -i(vx)
wrdata drain.txt drain
let s_dc = mean(v(xdut.s))
let rep_dc = mean(v(xdut.rep))
echo codes_op s $&s_dc rep $&rep_dc
.endc
.end
