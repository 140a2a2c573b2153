admittance of the tail node S to VSS, extracted harmonic generation cell without the LO
.include corner.inc
.include harmonic_gen.spice
.include code.inc
.include pair.inc

* bias of the harmonic bench with the LO sources at zero
vsup vdd 0 {vdd}
ibias vdd ibias 20u
vx x 0 0.5
vstrobe strobe 0 0
rlp lop 0 50
rln lon 0 50

* the netlist copy has S as its last port; 1 A into S, so the admittance is 1 / v(s)
xdut x lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 s harmonic_gen
iprobe 0 s dc 0 ac 1

.control
set num_threads=1

* operating point
op
let s_dc = v(s)
let drain_ma = -1e3 * i(vx)
let gm_ms = 0
let gmb_ms = 0
foreach device $pair
  let gm_ms = gm_ms + 1e3 * @{$device}[gm]
  let gmb_ms = gmb_ms + 1e3 * @{$device}[gmb]
end
echo s_probe_op s_v $&s_dc drain_ma $&drain_ma pair_gm_ms $&gm_ms pair_gmb_ms $&gmb_ms

* inside the bias loops, mid-band, 2LO
foreach f_hz 10e6 250e6 2.45e9
  ac lin 1 $f_hz $f_hz
  let y = 1 / v(s)
  let c_pf = 1e12 * imag(y) / (2 * pi * real(frequency))
  let g_ms = 1e3 * real(y)
  echo s_probe_ac f_hz $f_hz c_pf $&c_pf g_ms $&g_ms
end
.endc
.end
