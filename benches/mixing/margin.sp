drain-source margin of every MOS at the largest code and the largest IF swing of the IIP3 run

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

* the largest code, high gain
vt0 tail0 0 {vdd}
vt1 tail1 0 {vdd}
vt2 tail2 0 {vdd}
vt3 tail3 0 {vdd}
vt4 tail4 0 {vdd}
vt5 tail5 0 {vdd}
vgain gain 0 {vdd}
vstrobe strobe 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* show
.endc
.end
