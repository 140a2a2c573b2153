tail DAC with its bit switches, every bit on, one corner
.include corner.inc
.include tail_units.spice
.include tail_switches.spice
.include tail_reference.spice

vsup vdd 0 {vdd}
von on 0 {vdd}
vs s 0 0.2

* one more unit, diode-connected, sets TBIAS
ibias vdd tbias 20u
xref tbias tbias 0 0 tail_reference

* a meter between each switch and its bit of the unit array
vm0 d0 u0 0
vm1 d1 u1 0
vm2 d2 u2 0
vm3 d3 u3 0
vm4 d4 u4 0
vm5 d5 u5 0
xunits tbias 0 u0 u1 u2 u3 u4 u5 tail_units
xswitches d0 d1 d2 d3 d4 d5 s on on on on on on 0 tail_switches

* the drops are a few mV on 0.2 V, so the solution is held to 1 uV
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
op
let tbias_mv = v(tbias) * 1e3
echo "tail_on tbias_mv $&tbias_mv"
let vdss0 = @n.xunits.xmb0.nsg13_lv_nmos[vdss]
let vdss1 = @n.xunits.xmb1.nsg13_lv_nmos[vdss]
let vdss2 = @n.xunits.xmb2.nsg13_lv_nmos[vdss]
let vdss3 = @n.xunits.xmb3.nsg13_lv_nmos[vdss]
let vdss4 = @n.xunits.xmb4.nsg13_lv_nmos[vdss]
let vdss5 = @n.xunits.xmb5.nsg13_lv_nmos[vdss]
foreach k 0 1 2 3 4 5
  let current_ua = i(vm$k) * 1e6
  let drop_mv = (v(s) - v(d$k)) * 1e3
  let vds_mv = v(u$k) * 1e3
  let vdss_mv = vdss$k * 1e3
  let per_unit_ua = current_ua / 2^$k
  let margin_mv = vds_mv - vdss_mv
  echo "tail_on bit $k current_ua $&current_ua per_unit_ua $&per_unit_ua drop_mv $&drop_mv vds_mv $&vds_mv vdss_mv $&vdss_mv margin_mv $&margin_mv"
end
.endc

.end
