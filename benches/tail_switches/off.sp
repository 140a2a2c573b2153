tail DAC with its bit switches, every bit off, one corner
.include corner.inc
.include tail_units.spice
.include tail_switches.spice
.include tail_reference.spice

vsup vdd 0 {vdd}
vs s 0 0.2

ibias vdd tbias 20u
xref tbias tbias 0 0 tail_reference

vm0 d0 u0 0
vm1 d1 u1 0
vm2 d2 u2 0
vm3 d3 u3 0
vm4 d4 u4 0
vm5 d5 u5 0
xunits tbias 0 u0 u1 u2 u3 u4 u5 tail_units
xswitches d0 d1 d2 d3 d4 d5 s 0 0 0 0 0 0 0 tail_switches

.control
set num_threads=1
op
* leakage out of S, through the switches and the S junctions
let total_na = -i(vs) * 1e9
let through_na = (i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5)) * 1e9
let bit5_na = i(vm5) * 1e9
let ratio = total_na / 20e3
echo "tail_off total_na $&total_na switches_na $&through_na bit5_na $&bit5_na of_one_unit $&ratio"
.endc

.end
