trim controller through d_cosim with a behavioural comparator plant

* threshold.inc holds .param threshold=N, written for each run
.include threshold.inc
.param vdd=1.2

* clock, reset released at 100 ns, EN raised late at 300 ns
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vreset reset_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 300n 0 300.1n {vdd})
vgain gain_req 0 {vdd}
vofs cmp_ofs 0 0

* controller
atrim_in [clk reset_n en cmp_tail cmp_ofs gain_req] [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req] trim_to_digital
atrim [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req]
+ [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ trim_ctrl
atrim_out [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ [tail5 tail4 tail3 tail2 tail1 tail0 strobe ofs4 ofs3 ofs2 ofs1 ofs0 ofs_half gain tail_fail tail_done] trim_to_analog
.model trim_ctrl d_cosim simulation="./trim_ctrl.so"
.model trim_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_to_analog dac_bridge out_low=0 out_high={vdd}

* comparator plant: decides at the rising STROBE whether the code is at most the threshold,
* valid 2 ns later and 0 while STROBE is low
bmargin margin 0 v = {threshold} + 0.5 - (32 * v(tail5) + 16 * v(tail4) + 8 * v(tail3) + 4 * v(tail2) + 2 * v(tail1) + v(tail0)) / {vdd}
aabove [margin] [d_above] plant_sign
aclock [strobe] [d_clock] trim_to_digital
adecide d_above d_clock null null d_decision null plant_decision
alate d_clock d_clock_late plant_valid
avalid [d_decision d_clock_late] d_valid plant_and
acmp [d_valid] [cmp_tail] trim_to_analog
.model plant_sign adc_bridge in_low=0 in_high=0
.model plant_decision d_dff
.model plant_valid d_buffer rise_delay=2n fall_delay=0.1n
.model plant_and d_and

.control
set num_threads=1
tran 0.5n 1.5u 0 0.5n
let last = length(time) - 1
let code = 32 * (v(tail5)[last] gt 0.6) + 16 * (v(tail4)[last] gt 0.6) + 8 * (v(tail3)[last] gt 0.6) + 4 * (v(tail2)[last] gt 0.6) + 2 * (v(tail1)[last] gt 0.6) + (v(tail0)[last] gt 0.6)
let offset = 16 * (v(ofs4)[last] gt 0.6) + 8 * (v(ofs3)[last] gt 0.6) + 4 * (v(ofs2)[last] gt 0.6) + 2 * (v(ofs1)[last] gt 0.6) + (v(ofs0)[last] gt 0.6)
let fail = v(tail_fail)[last] gt 0.6
let done = v(tail_done)[last] gt 0.6
let half = v(ofs_half)[last] gt 0.6
let high_gain = v(gain)[last] gt 0.6
meas tran strobe_first when v(strobe)=0.6 rise=1
meas tran strobe_sixth when v(strobe)=0.6 rise=6
meas tran done_at when v(tail_done)=0.6 rise=1
echo tail_code = $&code
echo tail_fail = $&fail
echo tail_done = $&done
echo ofs_code = $&offset
echo ofs_half = $&half
echo gain = $&high_gain
.endc

.end
