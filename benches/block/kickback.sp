harmonic mixer block, IF disturbance from the IF comparator's decisions, RF off, LO on, high gain, no search

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit)
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50

* RF sources off
rrp rfp 0 50
rrn rfn 0 50

* IF loads
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p

* enabled, high gain, tail code 31 forced, the offset DAC at mid code with OFS_HALF high, which turns the IF
* comparator's preamplifier on as during the search; STROBE clocks from 100 ns in the first run and stays
* low in the second, and the difference of the two is the comparators' own disturbance
ven en 0 {vdd}
vgain gain 0 {vdd}
vt0 tail0 0 {vdd}
vt1 tail1 0 {vdd}
vt2 tail2 0 {vdd}
vt3 tail3 0 {vdd}
vt4 tail4 0 {vdd}
vt5 tail5 0 0
vo0 ofs0 0 0
vo1 ofs1 0 0
vo2 ofs2 0 0
vo3 ofs3 0 0
vo4 ofs4 0 {vdd}
voh ofs_half 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100n 50p 50p 9.95n 20n)
.param clocked = 1
bstrobe strobe 0 v = {clocked} * v(clock)

.control
set num_threads=1
set numdgt=15

* 100 ns to settle before the first edge, then four STROBE periods; the last two are read
tran 25.510204081632654p 180n 0 25.510204081632654p
linearize v(ifp) v(ifn) v(strobe) v(cmp_ofs)
set clocked = $curplot
alterparam clocked = 0
reset
tran 25.510204081632654p 180n 0 25.510204081632654p
linearize v(ifp) v(ifn)
set held = $curplot
setplot $clocked
let dp = v(ifp) - {$held}.v(ifp)
let dn = v(ifn) - {$held}.v(ifn)
let dd = dp - dn
meas tran kick_ifp_max max dp from=140n to=180n
meas tran kick_ifp_min min dp from=140n to=180n
meas tran kick_ifn_max max dn from=140n to=180n
meas tran kick_ifn_min min dn from=140n to=180n
meas tran kick_diff_max max dd from=140n to=180n
meas tran kick_diff_min min dd from=140n to=180n
* the difference just before the decisions at 160 and 180 ns, where the comparator reads it
meas tran kick_at_decision_1 find dd at=159.9n
meas tran kick_at_decision_2 find dd at=179.9n
let pair = vector(2)
let pair[0] = abs(kick_ifp_max)
let pair[1] = abs(kick_ifp_min)
let kick_ifp_mv = 1000 * vecmax(pair)
let pair[0] = abs(kick_ifn_max)
let pair[1] = abs(kick_ifn_min)
let kick_ifn_mv = 1000 * vecmax(pair)
let pair[0] = abs(kick_diff_max)
let pair[1] = abs(kick_diff_min)
let kick_diff_mv = 1000 * vecmax(pair)
let pair[0] = abs(kick_at_decision_1)
let pair[1] = abs(kick_at_decision_2)
let kick_decision_mv = 1000 * vecmax(pair)
echo kick_ifp_mv = $&kick_ifp_mv
echo kick_ifn_mv = $&kick_ifn_mv
echo kick_diff_mv = $&kick_diff_mv
echo kick_decision_mv = $&kick_decision_mv
.endc
.end
