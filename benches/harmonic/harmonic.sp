harmonic generation cell with the tail search of the trim controller in the loop

* supply, reference and drain; the drain current into X is the figure
vsup vdd 0 {vdd}
ibias vdd ibias 20u
vx x 0 0.5
xdut x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

* controller, reset released at 30 ns with EN high
vclk clk 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
vreset reset_n 0 pwl(0 0 30n 0 30.05n {vdd})
ven en 0 {vdd}
vgain gain_req 0 0
vofs cmp_ofs 0 0
atrim_in [clk reset_n en cmp cmp_ofs gain_req] [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req] trim_to_digital
atrim [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req]
+ [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ trim_ctrl
atrim_out [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ [c5 c4 c3 c2 c1 c0 strobe ofs4 ofs3 ofs2 ofs1 ofs0 ofs_half gain tail_fail tail_done] trim_to_analog
.model trim_ctrl d_cosim simulation="$ROOT/build/trim/trim_ctrl.so"
.model trim_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_to_analog dac_bridge out_low=0 out_high={vdd}

* the cell's code is the controller's, or with force at 0 or 63 that end code
.param force = -1
.param high = {force > 31 ? 1 : 0}
btail0 tail0 0 v = {force} < 0 ? v(c0) : {vdd * high}
btail1 tail1 0 v = {force} < 0 ? v(c1) : {vdd * high}
btail2 tail2 0 v = {force} < 0 ? v(c2) : {vdd * high}
btail3 tail3 0 v = {force} < 0 ? v(c3) : {vdd * high}
btail4 tail4 0 v = {force} < 0 ? v(c4) : {vdd * high}
btail5 tail5 0 v = {force} < 0 ? v(c5) : {vdd * high}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* the search ends at 1160 ns; 80 ns to settle, then 40 whole LO periods at 32 points each; a time
* step of 1/32 of the LO period reads the ratio about 0.7 % low (square-law pair), and four times
* finer steps took the extracted cell past 10 minutes at one corner
tran 25.510204081632654p 1272.6530612244899n 1240n 25.510204081632654p
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 32 * (v(c5)[last] gt half) + 16 * (v(c4)[last] gt half) + 8 * (v(c3)[last] gt half) + 4 * (v(c2)[last] gt half) + 2 * (v(c1)[last] gt half) + (v(c0)[last] gt half)
let failed = (v(tail_fail)[last] gt half) + (v(tail_done)[last] lt half)
echo tail_code = $&code
echo tail_fail = $&failed
linearize
let drain = -i(vx)
wrdata drain.txt drain

* both end codes, 60 ns to settle each
alterparam force = 0
reset
tran 25.510204081632654p 92.65306122448979n 60n 25.510204081632654p
linearize
let drain = -i(vx)
wrdata drain_code0.txt drain
alterparam force = 63
reset
tran 25.510204081632654p 92.65306122448979n 60n 25.510204081632654p
linearize
let drain = -i(vx)
wrdata drain_code63.txt drain
.endc
.end
