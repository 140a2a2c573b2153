rf pair operating point and offset sensitivities, tt
.lib cornerMOSlv.lib mos_tt_mismatch
.include ../../rf_pair.spice
.temp 27

* both gates on one source, the common source and the drains held where the mixer has them
vg g 0 0.8
vs x 0 0.5
vdrain drain 0 0.75
vm1 drain ifn 0
vm2 drain ifp 0
xdut ifn ifp g g x 0 rf_pair

.csparam avt = {sg13g2_lv_nmos_delvto_mm}
.csparam abeta = {sg13g2_lv_nmos_factuo_mm}
.csparam sigma_w = {sg13g2_lv_nmos_dw_mm}
.csparam sigma_l = {sg13g2_lv_nmos_dl_mm}

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

setplot new
set table = $curplot

* kit sigmas, kept before the nominal pass zeroes them
let avt_kit = avt
let abeta_kit = abeta
let sigma_w_kit = sigma_w
let sigma_l_kit = sigma_l

* nominal pass
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
mc_source

* gate voltage for the 0.3 mA tail
let vgate = 0.8
let j = 0
dowhile j < 10
  op
  set run = $curplot
  setplot $table
  let itotal = {$run}.vm1#branch + {$run}.vm2#branch
  let gm_total = @n.xdut.xm1.nsg13_lv_nmos[gm] + @n.xdut.xm2.nsg13_lv_nmos[gm]
  let step = (0.3e-3 - itotal) / gm_total
  if abs(step) > 0.05
    let step = 0.05 * step / abs(step)
  end
  let vgate = vgate + step
  destroy $run
  alter vg dc = $&vgate
  let j = j + 1
end

op
set run = $curplot
setplot $table
let id_nominal = {$run}.vm1#branch
let id_other = {$run}.vm2#branch
let gm_id = @n.xdut.xm1.nsg13_lv_nmos[gm] / @n.xdut.xm1.nsg13_lv_nmos[ids]
let vth = @n.xdut.xm1.nsg13_lv_nmos[vth]
let vdss = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let w_card = @n.xdut.xm1.nsg13_lv_nmos[w]
let l_card = @n.xdut.xm1.nsg13_lv_nmos[l]
let fingers = @n.xdut.xm1.nsg13_lv_nmos[nf]
let l_up = 1.01 * l_card
let w_up = 1.01 * w_card
destroy $run

* first device's current against its length, width, delvto and factuo at fixed bias
alter n.xdut.xm1.nsg13_lv_nmos l = $&l_up
op
set run = $curplot
setplot $table
let s_l = ({$run}.vm1#branch / id_nominal - 1) / 0.01
destroy $run
alter n.xdut.xm1.nsg13_lv_nmos l = $&l_card

alter n.xdut.xm1.nsg13_lv_nmos w = $&w_up
op
set run = $curplot
setplot $table
let s_w = ({$run}.vm1#branch / id_nominal - 1) / 0.01
destroy $run
alter n.xdut.xm1.nsg13_lv_nmos w = $&w_card

alter n.xdut.xm1.nsg13_lv_nmos delvto = 1e-3
op
set run = $curplot
setplot $table
let s_vt = ({$run}.vm1#branch / id_nominal - 1) / 1e-3
destroy $run
alter n.xdut.xm1.nsg13_lv_nmos delvto = 0

alter n.xdut.xm1.nsg13_lv_nmos factuo = 1.01
op
set run = $curplot
setplot $table
let s_u = ({$run}.vm1#branch / id_nominal - 1) / 0.01
destroy $run
alter n.xdut.xm1.nsg13_lv_nmos factuo = 1

* hand values, input-referred, for one device and then the pair
let area = w_card * l_card * 1e12
let vt_term = avt_kit / sqrt(area) * abs(s_vt) / gm_id
let beta_term = abeta_kit / sqrt(area) * abs(s_u) / gm_id
let length_term = abs(s_l) * sigma_l_kit / l_card / gm_id
let width_card = abs(s_w) * sigma_w_kit / w_card / gm_id
let width_finger = abs(s_w) * sigma_w_kit * fingers / w_card / gm_id
let schematic = sqrt(2 * (vt_term^2 + beta_term^2 + length_term^2 + width_card^2))
let extracted = sqrt(2 * (vt_term^2 + beta_term^2 + (length_term^2 + width_finger^2) / fingers))
let reduced = sqrt(2 * (vt_term^2 + beta_term^2 + length_term^2 + width_finger^2))
let cards4 = sqrt(2 * (vt_term^2 + beta_term^2 + (length_term^2 + width_finger^2) / 4))
let cards8 = sqrt(2 * (vt_term^2 + beta_term^2 + (length_term^2 + width_finger^2) / 8))
let cards16 = sqrt(2 * (vt_term^2 + beta_term^2 + (length_term^2 + width_finger^2) / 16))
let pair_length_merged = sqrt(2) * length_term
let pair_length_averaged = sqrt(2 / fingers) * length_term
let reads_high = reduced / extracted
let vgs = vgate - 0.5
let imbalance_mv = 1000 * (id_nominal - id_other) / id_nominal / gm_id

echo
echo "rf_offset_op kit delvto_mm $&avt_kit factuo_mm $&abeta_kit dw_mm $&sigma_w_kit dl_mm $&sigma_l_kit"
echo "rf_offset_op card w $&w_card l $&l_card nf $&fingers"
echo "rf_offset_op vgs $&vgs vth $&vth vdss $&vdss id $&id_nominal"
echo "rf_offset_op nominal imbalance_mv $&imbalance_mv"
echo "rf_offset_op gm_id $&gm_id"
echo "rf_offset_op s_l $&s_l s_w $&s_w s_vt $&s_vt s_u $&s_u"
echo "rf_offset_op device vt $&vt_term beta $&beta_term length $&length_term width_card $&width_card width_finger $&width_finger"
echo "rf_offset_op pair length merged $&pair_length_merged averaged $&pair_length_averaged"
echo "rf_offset_op hand sigma schematic $&schematic extracted $&extracted reduced $&reduced"
echo "rf_offset_op hand reduced/extracted $&reads_high"
echo "rf_offset_op hand sigma cards 4 $&cards4 cards 8 $&cards8 cards 16 $&cards16"
.endc

.end
