tail unit operating point, one corner
.include corner.inc
.include ../../tail_units.spice

* diode-connected reference unit sets the gate
iref 0 tbias 15.87u
xref tbias 0 tbias 0 0 0 0 0 tail_units

xdut tbias 0 d0 d1 d2 d3 d4 d5 tail_units
vd0 d0 0 0.2
vd1 d1 0 0.2
vd2 d2 0 0.2
vd3 d3 0 0.2
vd4 d4 0 0.2
vd5 d5 0 0.2

* at the default reltol the mirror's diode node landed 50 uV off when given a
* nodeset, against a sigma(vt) of 0.1 to 0.2 mV on the large cards
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

op
show n.xdut.xmb0.nsg13_lv_nmos : ids vgs vds vth vdss gm gds
let vgs = v(tbias)
let gm_id = @n.xdut.xmb0.nsg13_lv_nmos[gm] / @n.xdut.xmb0.nsg13_lv_nmos[ids]
let vdss = @n.xdut.xmb0.nsg13_lv_nmos[vdss]
let bit5_units = i(vd5) / i(vd0)
echo
echo "unit_op vgs         $&vgs"
echo "unit_op gm_id       $&gm_id"
echo "unit_op vdss        $&vdss"
echo "unit_op bit5/bit0   $&bit5_units"

dc vd0 0.2 0.5 0.3
let id_02 = -i(vd0)[0]
let id_05 = -i(vd0)[1]
let ratio_02_05 = id_05 / id_02
let ratio_02_ref = id_02 / 15.87u
echo
echo "unit_op id_02       $&id_02"
echo "unit_op id_05       $&id_05"
echo "unit_op id_05/id_02 $&ratio_02_05"
echo "unit_op id_02/iref  $&ratio_02_ref"
.endc

.end
