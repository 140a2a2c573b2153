common-mode loop gain of the mixing stage, broken at the amplifier's CM input, at the operating point

.include corner.inc
.include mode.inc
.include code.inc
.include harmonic_gen.spice
.include injection.spice
.include mixing_stage.spice
.include term_res.spice

vsup vdd 0 {vdd}
ibias vdd ibias 20u
xhg x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen
xinj ibias tail0 tail1 tail2 tail3 tail4 tail5 x vdd 0 injection
xms x rfp rfn ifp ifn ibias gain vdd 0 mixing_stage
vstrobe strobe 0 0
vgain gain 0 {vdd * gain_high}

* the sources' resistances of the conversion run, the LO and RF off
rlp lop 0 50
rln lon 0 50
rrp rfp 0 50
rrn rfn 0 50
xterm rfp 0 rfn term_res
rlp_ifp ifp 0 10k
clp_ifp ifp 0 1p
rlp_ifn ifn 0 10k
clp_ifn ifn 0 1p

.control
set num_threads=1
ac dec 40 1k 10g
let loop = -v(xms.cm) / v(xms.cmin)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_unity_hz when loop_db=0
meas ac loop_unity_phase find loop_phase at=loop_unity_hz
let loop_dc_db = loop_db[0]
let loop_margin_deg = 180 + loop_unity_phase
echo loop_dc_db = $&loop_dc_db
echo loop_unity_hz = $&loop_unity_hz
echo loop_margin_deg = $&loop_margin_deg
.endc
.end
