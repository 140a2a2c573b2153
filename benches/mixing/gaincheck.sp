conversion gain against I2 RL (dgm/dID) / 4: the stage at a fixed code, the RF pair's source current through vrfx,
* and the channel current and gm of both RF devices over the window

.include corner.inc
.include harmonic_gen.spice
.include injection.spice
.include mixing_stage.spice
.param prf = -25
.include code.inc

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xhg x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen
xinj ibias tail0 tail1 tail2 tail3 tail4 tail5 x vdd 0 injection
vrfx x xrf 0
xms xrf rfp rfn ifp ifn ibias gain vdd 0 mixing_stage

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

vgain gain 0 {vdd}
vstrobe strobe 0 0
* a differential test current into the IF nodes for the load's impedance, zero in the transient
iacp 0 ifp dc 0 ac 1
iacn ifn 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
op
echo op_ifp_v = $&v(ifp)
echo op_ifn_v = $&v(ifn)
echo op_x_v = $&v(x)
echo op_rfg_v = $&v(xms.rgp)
* vrfx carries the RF pair's current out of the stage's X port, so i(vrfx) is negative
let rf_pair_ma = -i(vrfx) * 1000
echo op_rf_pair_ma = $&rf_pair_ma
ac lin 3 4meg 6meg
let load = mag(v(ifp) - v(ifn)) / 2
let load_4 = load[0]
let load_5 = load[1]
let load_6 = load[2]
echo load_4mhz_ohm = $&load_4
echo load_5mhz_ohm = $&load_5
echo load_6mhz_ohm = $&load_6
* 200 ns to settle, then 0.5 us
save all @n.xms.xrf_pair_m1.nsg13_lv_nmos[ids] @n.xms.xrf_pair_m2.nsg13_lv_nmos[ids] @n.xms.xrf_pair_m1.nsg13_lv_nmos[gm] @n.xms.xrf_pair_m2.nsg13_lv_nmos[gm]
tran 25.510204081632654p 0.7u 0.2u 25.510204081632654p
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let isource = i(vrfx)
wrdata if.txt vif vrf
wrdata source.txt isource
let ids1 = @n.xms.xrf_pair_m1.nsg13_lv_nmos[ids]
let ids2 = @n.xms.xrf_pair_m2.nsg13_lv_nmos[ids]
let gm1 = @n.xms.xrf_pair_m1.nsg13_lv_nmos[gm]
let gm2 = @n.xms.xrf_pair_m2.nsg13_lv_nmos[gm]
let vgate = v(xms.rgp) - v(xms.rgn)
wrdata channel.txt ids1 ids2 gm1 gm2 vgate vrf
.endc
.end
