tail unit mismatch monte carlo, tt
.lib cornerMOSlv.lib mos_tt_mismatch
.include ../../tail_units.spice
.temp 27
.param vgate = 0.3

iref 0 tbias 15.87u
xref tbias 0 tbias 0 0 0 0 0 tail_units

* the measured bits hang on a fixed gate so the reference unit's own error
* stays out; vgate becomes the nominal reference vgs before the samples
vg g 0 {vgate}
xdut g 0 d0 d1 d2 d3 d4 d5 tail_units
vd0 d0 0 0.2
vd1 d1 0 0.2
vd2 d2 0 0.2
vd3 d3 0 0.2
vd4 d4 0 0.2
vd5 d5 0 0.2

.csparam avt = {sg13g2_lv_nmos_delvto_mm}
.csparam abeta = {sg13g2_lv_nmos_factuo_mm}
.csparam sigma_w = {sg13g2_lv_nmos_dw_mm}
.csparam sigma_l = {sg13g2_lv_nmos_dl_mm}

* at the default reltol the mirror's diode node landed 50 uV off when given a
* nodeset, against a sigma(vt) of 0.1 to 0.2 mV on the large cards
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set seed = 20250
set samples = 200

setplot new
set table = $curplot
let samples = $samples
let i0 = vector(samples)
let i1 = vector(samples)
let i2 = vector(samples)
let i3 = vector(samples)
let i4 = vector(samples)
let i5 = vector(samples)
let vref = vector(samples)
let delvto0 = vector(samples)
let delvto5 = vector(samples)
let l5 = vector(samples)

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
op
set run = $curplot
setplot $table
let vgs_nominal = {$run}.tbias
destroy $run
alter vg dc = $&vgs_nominal
op
set run = $curplot
setplot $table
let i0_nominal = -{$run}.vd0#branch
let gm_id = @n.xdut.xmb0.nsg13_lv_nmos[gm] / @n.xdut.xmb0.nsg13_lv_nmos[ids]
let delvto_nominal = @n.xdut.xmb0.nsg13_lv_nmos[delvto]
let factuo_nominal = @n.xdut.xmb0.nsg13_lv_nmos[factuo]
let w_unit = @n.xdut.xmb0.nsg13_lv_nmos[w]
let l_unit = @n.xdut.xmb0.nsg13_lv_nmos[l]
let l_up = 1.01 * l_unit
let w_up = 1.01 * w_unit
destroy $run

* unit current against card length and width, d ln(i) / d ln(x)
alter n.xdut.xmb0.nsg13_lv_nmos l = $&l_up
op
set run = $curplot
setplot $table
let s_l = (-{$run}.vd0#branch / i0_nominal - 1) / 0.01
destroy $run
alter n.xdut.xmb0.nsg13_lv_nmos l = $&l_unit
alter n.xdut.xmb0.nsg13_lv_nmos w = $&w_up
op
set run = $curplot
setplot $table
let s_w = (-{$run}.vd0#branch / i0_nominal - 1) / 0.01
destroy $run
remcirc

* samples
alterparam sg13g2_lv_nmos_delvto_mm = $&avt_kit
alterparam sg13g2_lv_nmos_factuo_mm = $&abeta_kit
alterparam sg13g2_lv_nmos_dw_mm = $&sigma_w_kit
alterparam sg13g2_lv_nmos_dl_mm = $&sigma_l_kit
alterparam vgate = $&vgs_nominal
setseed $seed
let k = 0
dowhile k < samples
  mc_source
  op
  set run = $curplot
  setplot $table
  let i0[k] = -{$run}.vd0#branch
  let i1[k] = -{$run}.vd1#branch
  let i2[k] = -{$run}.vd2#branch
  let i3[k] = -{$run}.vd3#branch
  let i4[k] = -{$run}.vd4#branch
  let i5[k] = -{$run}.vd5#branch
  let vref[k] = {$run}.tbias
  let delvto0[k] = @n.xdut.xmb0.nsg13_lv_nmos[delvto]
  let delvto5[k] = @n.xdut.xmb5.nsg13_lv_nmos[delvto]
  let l5[k] = @n.xdut.xmb5.nsg13_lv_nmos[l]
  destroy $run
  remcirc
  let k = k + 1
end

* the same seed again must give sample 0 back
setseed $seed
mc_source
op
set run = $curplot
setplot $table
let i0_again = -{$run}.vd0#branch
let delvto0_again = @n.xdut.xmb0.nsg13_lv_nmos[delvto]
destroy $run
remcirc

* statistics
let spread0 = stddev(i0) / mean(i0)
let spread5 = stddev(i5) / mean(i5)
let lsb = (i0 + i1 + i2 + i3 + i4 + i5) / 63
let carry = (i5 - i0 - i1 - i2 - i3 - i4) / lsb
let carry_mean = mean(carry)
let carry_sigma = stddev(carry)
let spread_vref = stddev(vref)
let sigma_delvto0 = stddev(delvto0)
let sigma_delvto5 = stddev(delvto5)
let sigma_l5 = stddev(l5)
let repeat_diff = i0_again - i0[0]
let sigma_of_sigma = 1 / sqrt(2 * (samples - 1))

* hand values, from the unit's drawn w and l
let area0 = w_unit * l_unit * 1e12
let kit_delvto0 = avt_kit / sqrt(area0)
let kit_delvto5 = avt_kit / sqrt(32 * area0)
let vt0 = gm_id * kit_delvto0
let beta0 = abeta_kit / sqrt(area0)
let vt5 = gm_id * kit_delvto5
let beta5 = abeta_kit / sqrt(32 * area0)
let length = s_l * sigma_l_kit / l_unit
let width0 = s_w * sigma_w_kit / w_unit
let width5 = s_w * sigma_w_kit / (32 * w_unit)
let hand0 = sqrt(vt0^2 + beta0^2)
let hand5 = sqrt(vt5^2 + beta5^2)
let hand0_full = sqrt(hand0^2 + length^2 + width0^2)
let hand5_full = sqrt(hand5^2 + length^2 + width5^2)
let hand_carry = sqrt(63 * hand0^2 + 6 * width0^2 + 1365 * length^2)

print i0[0] i0[1] i0[2] delvto0[0] delvto0[1] delvto0[2] delvto5[0] delvto5[1] delvto5[2]

echo
echo "unit_mc seed $seed samples $samples"
echo "unit_mc nominal delvto   $&delvto_nominal factuo $&factuo_nominal"
echo "unit_mc vgs_nominal      $&vgs_nominal"
echo "unit_mc i0_nominal       $&i0_nominal"
echo "unit_mc unit w l         $&w_unit $&l_unit"
echo "unit_mc gm_id            $&gm_id"
echo "unit_mc s_l              $&s_l"
echo "unit_mc s_w              $&s_w"
echo "unit_mc repeat i0        $&i0_again delvto0 $&delvto0_again diff $&repeat_diff"
echo "unit_mc sigma delvto0    $&sigma_delvto0 kit $&kit_delvto0"
echo "unit_mc sigma delvto5    $&sigma_delvto5 kit $&kit_delvto5"
echo "unit_mc sigma l5         $&sigma_l5 kit $&sigma_l_kit"
echo "unit_mc sigma vref       $&spread_vref"
echo "unit_mc bit0 mc          $&spread0"
echo "unit_mc bit0 hand        $&hand0 with w l $&hand0_full"
echo "unit_mc bit5 mc          $&spread5"
echo "unit_mc bit5 hand        $&hand5 with w l $&hand5_full"
echo "unit_mc carry mean lsb   $&carry_mean"
echo "unit_mc carry sigma lsb  $&carry_sigma"
echo "unit_mc carry hand lsb   $&hand_carry"
echo "unit_mc sigma of sigma   $&sigma_of_sigma"
.endc

.end
