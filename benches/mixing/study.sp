mixing stage with the harmonic generation cell and the injection source, tail search by the trim controller

.include corner.inc
.include harmonic_gen.spice
.include injection.spice
.include mixing_stage.spice
.param prf = -25

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xhg x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen
xinj ibias tail0 tail1 tail2 tail3 tail4 tail5 x vdd 0 injection
xms x rfp rfn ifp ifn ibias gain vdd 0 mixing_stage

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

* two RF tones from 100 ohm differential, each {prf} dBm into the 100 ohm termination
.param open = {2 * sqrt(0.2 * pow(10, prf / 10))}
vrp1 rp1 0 sin(0 {open / 2} 2.454g)
vrp2 rp2 rp1 sin(0 {open / 2} 2.456g)
vrn1 rn1 0 sin(0 {-open / 2} 2.454g)
vrn2 rn2 rn1 sin(0 {-open / 2} 2.456g)
rrp rp2 rfp 50
rrn rn2 rfn 50
xterm rfp 0 rfn term_res
.include term_res.spice

* IF loads
rlp_ifp ifp 0 10k
clp_ifp ifp 0 1p
rlp_ifn ifn 0 10k
clp_ifn ifn 0 1p

* controller, reset released at 30 ns with EN high; high gain requested until the first window ends
vclk clk 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
vreset reset_n 0 pwl(0 0 30n 0 30.05n {vdd})
ven en 0 {vdd}
vgain gain_req 0 pwl(0 {vdd} 1.78u {vdd} 1.7801u 0)
vofs cmp_ofs 0 0
atrim_in [clk reset_n en cmp cmp_ofs gain_req] [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req] trim_to_digital
atrim [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req]
+ [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ trim_ctrl
atrim_out [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ [tail5 tail4 tail3 tail2 tail1 tail0 strobe ofs4 ofs3 ofs2 ofs1 ofs0 ofs_half gain tail_fail tail_done] trim_to_analog
.model trim_ctrl d_cosim simulation="$ROOT/build/trim/trim_ctrl.so"
.model trim_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_to_analog dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* the search ends at 1160 ns; 120 ns to settle, a 0.5 us window in high gain, GAIN_REQ low at 1.78 us,
* 100 ns to settle and a 0.5 us window in low gain; the step is 1/32 of the LO period and 1/19600 of a window
tran 25.510204081632654p 2.38u 1.28u 25.510204081632654p
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 32 * (v(tail5)[last] gt half) + 16 * (v(tail4)[last] gt half) + 8 * (v(tail3)[last] gt half) + 4 * (v(tail2)[last] gt half) + 2 * (v(tail1)[last] gt half) + (v(tail0)[last] gt half)
let failed = (v(tail_fail)[last] gt half) + (v(tail_done)[last] lt half)
echo tail_code = $&code
echo tail_fail = $&failed
let x_mean = mean(v(x))
let cm_mean = mean((v(ifp) + v(ifn)) / 2)
echo x_v = $&x_mean
echo if_cm_v = $&cm_mean
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata if.txt vif vrf
.endc
.end
