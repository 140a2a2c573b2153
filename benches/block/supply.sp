harmonic mixer block, supply current with the LO on at the largest tail code

* the reference is drawn from the same supply, so the supply's current is the VDD and IBIAS current together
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

* enabled, high gain, tail code 63 and offset code 31 forced and no controller, so the comparators' clock is
* held low and OFS_HALF keeps the IF comparator's preamplifier off
ven en 0 {vdd}
vgain gain 0 {vdd}
vt0 tail0 0 {vdd}
vt1 tail1 0 {vdd}
vt2 tail2 0 {vdd}
vt3 tail3 0 {vdd}
vt4 tail4 0 {vdd}
vt5 tail5 0 {vdd}
vstrobe strobe 0 0
vo0 ofs0 0 {vdd}
vo1 ofs1 0 {vdd}
vo2 ofs2 0 {vdd}
vo3 ofs3 0 {vdd}
vo4 ofs4 0 {vdd}
voh ofs_half 0 0

.control
set num_threads=1
set numdgt=15

* 80 ns to settle from the operating point, then the mean over 20 whole LO periods at 16 points each; the
* convergence study (convergence.py --bench supply, reference 80 ns, 40 periods and 32 points) found the halved
* settling to move idd_ma by more than a tenth of its margin at fast_cold, and the halved window with the
* doubled step by less
tran 51.02040816326531p 96.3265306122449n 80n 51.02040816326531p
meas tran idd avg i(vsup) from=80n to=96.3265306122449n
let idd_ma = -1000 * idd
echo idd_ma = $&idd_ma
.endc
.end
