RF core on extracted lo_pair, rf_pair and load_res with ideal sources, for the cost of wire resistance

.include corner.inc
.include lo_pair.spice
.include rf_pair.spice
.include load_res.spice
.param prf = -25

vsup vdd 0 {vdd}

* LO from 100 ohm through the 2 pF couplings, gates biased through 10 kohm
vlp lps 0 sin(0 0.1415 1.225g)
vln lns 0 sin(0 -0.1415 1.225g)
rlp lps lop 50
rln lns lon 50
clp lop gp 2p
cln lon gn 2p
rbp gp vb 10k
rbn gn vb 10k
vb vb 0 0.72
xlo x gp gn s 0 lo_pair

* ideal tail and bypass, injection at 0.85 of the tail, as the study found at tt
itail s 0 1.16m
cbypass s 0 11.2p
iinj vdd x 0.986m

* two RF tones from 100 ohm into 2 x 50 ohm, 4 pF couplings, gates biased through 10 kohm
.param open = {2 * sqrt(0.2 * pow(10, prf / 10))}
vrp1 rp1 0 sin(0 {open / 2} 2.454g)
vrp2 rp2 rp1 sin(0 {open / 2} 2.456g)
vrn1 rn1 0 sin(0 {-open / 2} 2.454g)
vrn2 rn2 rn1 sin(0 {-open / 2} 2.456g)
rrp rp2 rfp 50
rrn rn2 rfn 50
rtp rfp 0 50
rtn rfn 0 50
crp rfp rgp 4p
crn rfn rgn 4p
rgp rgp vbrf 10k
rgn rgn vbrf 10k
vbrf vbrf 0 0.99
xrf ifn ifp rgp rgn x 0 rf_pair

* loads: the centre tap held at 0.75 V, ideal sources for the PMOS current sources, 10 kohm || 1 pF per output
xload ifp cm ifn 0 load_res
vcm cm 0 0.75
isp vdd ifp 162u
isn vdd ifn 162u
rlp_ifp ifp 0 10k
clp_ifp ifp 0 1p
rlp_ifn ifn 0 10k
clp_ifn ifn 0 1p

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
tran 25.510204081632654p 0.6u 0.1u 25.510204081632654p
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata if.txt vif vrf
.endc
.end
