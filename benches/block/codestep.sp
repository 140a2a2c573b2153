harmonic mixer block, the tail comparator's inputs after the code steps of a search

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xdut vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs_half cmp_ofs harmonic_mixer

* the LO from 100 ohm differential, -10 dBm (0.283 V peak open circuit); RF off
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50
rrp rfp 0 50
rrn rfn 0 50

* IF loads, EN high, high gain, STROBE low, the offset DAC at mid code
rl_ifp ifp 0 10k
cl_ifp ifp 0 1p
rl_ifn ifn 0 10k
cl_ifn ifn 0 1p
ven en 0 {vdd}
vgain gain 0 {vdd}
vstrobe strobe 0 0
vo0 ofs0 0 0
vo1 ofs1 0 0
vo2 ofs2 0 0
vo3 ofs3 0 0
vo4 ofs4 0 {vdd}
voh ofs_half 0 0

* codes 0, 32, 48, 40, 36, 34 and 35, each held 160 ns from the operating point at code 0
vt0 tail0 0 pwl(0 0 960n 0 960.1n {vdd})
vt1 tail1 0 pwl(0 0 800n 0 800.1n {vdd})
vt2 tail2 0 pwl(0 0 640n 0 640.1n {vdd} 800n {vdd} 800.1n 0)
vt3 tail3 0 pwl(0 0 480n 0 480.1n {vdd} 640n {vdd} 640.1n 0)
vt4 tail4 0 pwl(0 0 320n 0 320.1n {vdd} 480n {vdd} 480.1n 0)
vt5 tail5 0 pwl(0 0 160n 0 160.1n {vdd})
bdiff diff 0 v = 1000 * (v(xdut.harmonic_gen_sf) - v(xdut.harmonic_gen_rep))

.option klu
.control
set num_threads=1

* SF less REP in mV as a mean over one LO period centred 10 ns and 70 ns after each step, when the search's
* comparator would decide with no settling count and with three periods, and over the last 20 ns of each code
tran 25.510204081632654p 1.12u 0 25.510204081632654p
compose codes values 32 48 40 36 34 35
let k = 0
while k < 6
  let code = codes[k]
  let step = 160e-9 * (k + 1)
  let from = step + 10e-9 - 0.408163265306e-9
  let to = step + 10e-9 + 0.408163265306e-9
  meas tran early avg v(diff) from=$&from to=$&to
  let from = step + 70e-9 - 0.408163265306e-9
  let to = step + 70e-9 + 0.408163265306e-9
  meas tran settled avg v(diff) from=$&from to=$&to
  let from = step + 140e-9
  let to = step + 160e-9
  meas tran final avg v(diff) from=$&from to=$&to
  echo sf_rep_mv_at_10ns_code$&code = $&early
  echo sf_rep_mv_at_70ns_code$&code = $&settled
  echo sf_rep_mv_final_code$&code = $&final
  let k = k + 1
end
.endc
.end
