gain switch operating point and capacitance at tt, both sides at 0.75 V
.include corner.inc
.include gain_switch.spice

vsup vdd 0 {vdd}
von on 0 {vdd}
va a 0 dc 0.75 ac 1
vb b 0 dc 0.75 ac -1
xdut a b on vdd 0 gain_switch

.control
set num_threads=1

op
show n.xdut.xmn.nsg13_lv_nmos : vgs vds vsb vth gds cgg cgs cgd cjs cjd
show n.xdut.xmp.nsg13_lv_pmos : vgs vds vsb vth gds cgg cgs cgd cjs cjd
let vth_n = @n.xdut.xmn.nsg13_lv_nmos[vth]
let vth_p = @n.xdut.xmp.nsg13_lv_pmos[vth]
let gds_n = @n.xdut.xmn.nsg13_lv_nmos[gds]
let gds_p = @n.xdut.xmp.nsg13_lv_pmos[gds]
let ron_op = 1 / (gds_n + gds_p)
let cgg_p = @n.xdut.xmp.nsg13_lv_pmos[cgg]
echo "switch_op vth_n $&vth_n"
echo "switch_op vth_p $&vth_p"
echo "switch_op gds_n $&gds_n"
echo "switch_op gds_p $&gds_p"
echo "switch_op ron_op $&ron_op"
echo "switch_op cgg_p $&cgg_p"

* both sides driven in antiphase, as the IF signal drives them
ac lin 1 1meg 1meg
let c_a_on = imag(-i(va)) / (2 * pi * 1e6)
let c_b_on = imag(i(vb)) / (2 * pi * 1e6)
echo "switch_op c_a_on $&c_a_on"
echo "switch_op c_b_on $&c_b_on"
alter von dc = 0
ac lin 1 1meg 1meg
let c_a_off = imag(-i(va)) / (2 * pi * 1e6)
let c_b_off = imag(i(vb)) / (2 * pi * 1e6)
echo "switch_op c_a_off $&c_a_off"
echo "switch_op c_b_off $&c_b_off"
.endc

.end
