harmonic mixer block, start-up of its bias after EN rises and a tail search after a supply ramp

* first run: the supply ramps in 10 ns with EN low and rises at 30 ns, TAIL forced to the first trial code (32)
* and STROBE low; second run: the supply ramps in 10 ns with EN high, reset is released at 10 ns and the controller
* searches
.param search = 0
.param en_start = {search > 0 ? vdd : 0}

vsup vdd 0 pwl(0 0 10n {vdd})
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit); RF off
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50
rrp rfp 0 50
rrn rfn 0 50

* IF loads
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p

* controller, high gain requested
vclk clk 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
vreset reset_n 0 pwl(0 0 10n 0 10.05n {vdd})
ven en 0 pwl(0 {en_start} 30n {en_start} 30.05n {vdd})
vgain gain_req 0 {vdd}
atrim_in [clk reset_n en strobe_low cmp_ofs gain_req] [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req] trim_to_digital
atrim [d_clk d_reset_n d_en d_cmp_tail d_cmp_ofs d_gain_req]
+ [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ trim_ctrl
atrim_out [d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_strobe d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0 d_ofs_half d_gain d_tail_fail d_tail_done]
+ [c5 c4 c3 c2 c1 c0 s_ctrl ofs4 ofs3 ofs2 ofs1 ofs0 ofs_half gain tail_fail tail_done] trim_to_analog
.model trim_ctrl d_cosim simulation="$ROOT/build/trim/trim_ctrl.so"
.model trim_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_to_analog dac_bridge out_low=0 out_high={vdd}

* the comparator's decision reaches the controller in the second run only
bcmp strobe_low 0 v = {search} > 0 ? v(cmp) : 0
bstrobe strobe 0 v = {search} > 0 ? v(s_ctrl) : 0
btail0 tail0 0 v = {search} > 0 ? v(c0) : 0
btail1 tail1 0 v = {search} > 0 ? v(c1) : 0
btail2 tail2 0 v = {search} > 0 ? v(c2) : 0
btail3 tail3 0 v = {search} > 0 ? v(c3) : 0
btail4 tail4 0 v = {search} > 0 ? v(c4) : 0
btail5 tail5 0 v = {search} > 0 ? v(c5) : {vdd}
bcode code 0 v = 32 * (v(tail5) > {vdd / 2} ? 1 : 0) + 16 * (v(tail4) > {vdd / 2} ? 1 : 0) + 8 * (v(tail3) > {vdd / 2} ? 1 : 0) + 4 * (v(tail2) > {vdd / 2} ? 1 : 0) + 2 * (v(tail1) > {vdd / 2} ? 1 : 0) + (v(tail0) > {vdd / 2} ? 1 : 0)
bflag flag 0 v = (v(tail_fail) > {vdd / 2} ? 1 : 0) + (v(tail_done) < {vdd / 2} ? 1 : 0)

.option klu
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* first run, 1.6 us at 32 points a LO period; each node's final value is its mean over the last 100 ns
tran 25.510204081632654p 1.6u 0 25.510204081632654p
linearize
wrdata nodes.txt v(ibias) v(xdut.harmonic_gen_vb) v(xdut.harmonic_gen_gp) v(xdut.harmonic_gen_gn) v(xdut.harmonic_gen_rep) v(xdut.harmonic_gen_s) v(xdut.harmonic_gen_sf) v(xdut.x) v(xdut.mixing_stage_vbrf) v(xdut.mixing_stage_rgp) v(xdut.mixing_stage_rgn) v(xdut.mixing_stage_vref) v(xdut.mixing_stage_pg) v(xdut.mixing_stage_cm)

* second run: the search ends 1130 ns after the release
alterparam search = 1
reset
tran 25.510204081632654p 1.2u 1.1u 25.510204081632654p
meas tran code_ramp find v(code) at=1.2u
meas tran flag_ramp find v(flag) at=1.2u
echo tail_code = $&code_ramp
echo tail_fail = $&flag_ramp
.endc
.end
