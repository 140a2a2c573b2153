injection mirror operating point, one corner
.include corner.inc
.include ../../inj_mirror.spice

vsup vdd 0 {vdd}
iref iinj 0 59u
xdut iinj x vdd inj_mirror
vx x 0 0.5
.nodeset v(iinj) = 0.6

.csparam supply = {vdd}

* at the default reltol the mirror's diode node landed 50 uV off when given a
* nodeset, against a sigma(vt) of 0.1 to 0.2 mV on the large cards
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

foreach iunit 28e-6 59e-6
  alter iref dc = $iunit
  op
  show n.xdut.xm1.nsg13_lv_pmos : ids vgs vds vth vdss gm gds
  let vsg = supply - v(iinj)
  let vdss = abs(@n.xdut.xm1.nsg13_lv_pmos[vdss])
  let gm_id = @n.xdut.xm1.nsg13_lv_pmos[gm] / abs(@n.xdut.xm1.nsg13_lv_pmos[ids])
  let ratio = i(vx) / (24 * $iunit)
  echo
  echo "mirror_op iref $iunit vsg   $&vsg"
  echo "mirror_op iref $iunit vdss  $&vdss"
  echo "mirror_op iref $iunit gm_id $&gm_id"
  echo "mirror_op iref $iunit ratio $&ratio"
end
.endc

.end
