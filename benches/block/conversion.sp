harmonic mixer block, conversion gain, gain step and IIP3 in both gain modes with the tail search in the loop
.param prf = -25
.param low_at = 1.72u
.param en_off = 2.27u
.param reset_low = 2.31u
.param reset_high = 2.35u
.param en_on = 2.47u

vsup vdd 0 pwl(0 0 10n {vdd})
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

* two RF tones from 100 ohm differential, each {prf} dBm into the block's 100 ohm termination
.param open = {2 * sqrt(0.2 * pow(10, prf / 10))}
vrp1 rp1 0 sin(0 {open / 2} 2.454g)
vrp2 rp2 rp1 sin(0 {open / 2} 2.456g)
vrn1 rn1 0 sin(0 {-open / 2} 2.454g)
vrn2 rn2 rn1 sin(0 {-open / 2} 2.456g)
rrp rp2 rfp 50
rrn rn2 rfn 50

* IF loads
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p

* controller: the supply ramps in 10 ns with EN high and reset is released at 30 ns; high gain is requested until
* low_at and again from en_off; EN is low from en_off to en_on, and reset is pulsed low while EN is low, so that EN
* rises after reset
vclk clk 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
vreset reset_n 0 pwl(0 0 30n 0 30.05n {vdd} {reset_low} {vdd} {reset_low + 0.05n} 0 {reset_high} 0 {reset_high + 0.05n} {vdd})
ven en 0 pwl(0 {vdd} {en_off} {vdd} {en_off + 0.05n} 0 {en_on} 0 {en_on + 0.05n} {vdd})
vgain gain_req 0 pwl(0 {vdd} {low_at} {vdd} {low_at + 0.1n} 0 {en_off} 0 {en_off + 0.1n} {vdd})
atrim_in [clk reset_n en cmp cmp_ofs gain_req] [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req] trim_to_digital
atrim [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req]
+ [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ trim_ctrl
atrim_out [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ [tail5 tail4 tail3 tail2 tail1 tail0 strobe ofs4 ofs3 ofs2 ofs1 ofs0 ofs_half gain tail_fail tail_done] trim_to_analog
.model trim_ctrl d_cosim simulation="$ROOT/build/trim/trim_ctrl.so"
.model trim_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_to_analog dac_bridge out_low=0 out_high={vdd}

* the searched code, and 1 or more for a search that raised its flag or did not finish
bcode code 0 v = 32 * (v(tail5) > {vdd / 2} ? 1 : 0) + 16 * (v(tail4) > {vdd / 2} ? 1 : 0) + 8 * (v(tail3) > {vdd / 2} ? 1 : 0) + 4 * (v(tail2) > {vdd / 2} ? 1 : 0) + 2 * (v(tail1) > {vdd / 2} ? 1 : 0) + (v(tail0) > {vdd / 2} ? 1 : 0)
bflag flag 0 v = (v(tail_fail) > {vdd / 2} ? 1 : 0) + (v(tail_done) < {vdd / 2} ? 1 : 0)
bcm if_cm 0 v = (v(ifp) + v(ifn)) / 2

.option klu
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* the search after reset ends at 1160 ns; 60 ns to settle, a 0.5 us window in high gain from 1.22 us, GAIN_REQ
* low at 1.72 us, 50 ns to settle and a 0.5 us window in low gain from 1.77 us; EN low from 2270 to 2470 ns with
* reset low from 2310 to 2350 ns, the search after EN rose ends at 3600 ns, and a 0.5 us window in high gain from
* 3.67 us; the step is 1/32 of the LO period and 1/19600 of a window. A control variable set to a number is
* substituted with six digits, so each is a string.
set step = "25.510204081632654p"
set first_high = "1.22u"
set first_code_at = "2.22u"
set first_cm_to = "2.27u"
set first_stop = "4.17u"

tran $step $first_stop $first_high $step
meas tran code_first find v(code) at=$first_code_at
meas tran flag_first find v(flag) at=$first_code_at
meas tran code_again find v(code) at=$first_stop
meas tran flag_again find v(flag) at=$first_stop
meas tran cm_mean avg v(if_cm) from=$first_high to=$first_cm_to
echo tail_code = $&code_first
echo tail_fail = $&flag_first
echo tail_code_enable_again = $&code_again
echo tail_fail_enable_again = $&flag_again
echo if_cm_v = $&cm_mean
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata if.txt vif vrf
.endc
.end
