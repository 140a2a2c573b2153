harmonic mixer block, the tail comparator's inputs at fixed tail codes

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

* codes 16 to 60 in steps of 4, each held 160 ns from the operating point at code 16
vt0 tail0 0 0
vt1 tail1 0 0
vt2 tail2 0 pwl(0 0 160n 0 160.1n {vdd} 320n {vdd} 320.1n 0 480n 0 480.1n {vdd} 640n {vdd} 640.1n 0 800n 0 800.1n {vdd} 960n {vdd} 960.1n 0 1120n 0 1120.1n {vdd} 1280n {vdd} 1280.1n 0 1440n 0 1440.1n {vdd} 1600n {vdd} 1600.1n 0 1760n 0 1760.1n {vdd})
vt3 tail3 0 pwl(0 0 320n 0 320.1n {vdd} 640n {vdd} 640.1n 0 960n 0 960.1n {vdd} 1280n {vdd} 1280.1n 0 1600n 0 1600.1n {vdd})
vt4 tail4 0 pwl(0 {vdd} 640n {vdd} 640.1n 0 1280n 0 1280.1n {vdd})
vt5 tail5 0 pwl(0 0 640n 0 640.1n {vdd})
bdiff diff 0 v = 1000 * (v(xdut.harmonic_gen_sf) - v(xdut.harmonic_gen_rep))

.option klu
.control
set num_threads=1

* SF less REP in mV, its mean over the last 40 ns of each code's 160 ns
tran 25.510204081632654p 1.92u 0 25.510204081632654p
let code = 16
let stop = 160e-9
while code < 61
  let from = stop - 40e-9
  meas tran diff_mean avg v(diff) from=$&from to=$&stop
  echo sf_rep_mv_code$&code = $&diff_mean
  let code = code + 4
  let stop = stop + 160e-9
end
.endc
.end
