injection mirror mismatch monte carlo, tt
.lib cornerMOSlv.lib mos_tt_mismatch
.include ../../inj_mirror.spice
.temp 27

vsup vdd 0 1.2
iref iinj 0 59u
xdut iinj x vdd inj_mirror
vx x 0 0.5
.nodeset v(iinj) = 0.6

.csparam avt = {sg13g2_lv_pmos_delvto_mm}
.csparam abeta = {sg13g2_lv_pmos_factuo_mm}
.csparam sigma_w = {sg13g2_lv_pmos_dw_mm}
.csparam sigma_l = {sg13g2_lv_pmos_dl_mm}

* at the default reltol the mirror's diode node landed 50 uV off when given a
* nodeset, against a sigma(vt) of 0.1 to 0.2 mV on the large cards
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set seed = 20251
set samples = 200

setplot new
set table = $curplot
let samples = $samples
let ratio59 = vector(samples)
let ratio28 = vector(samples)
let delvto_ref = vector(samples)
let delvto_out = vector(samples)
let ratio59_vt = vector(samples)
let ratio28_vt = vector(samples)
let delvto_ref_vt = vector(samples)

* kit sigmas, kept before the nominal pass zeroes them
let avt_kit = avt
let abeta_kit = abeta
let sigma_w_kit = sigma_w
let sigma_l_kit = sigma_l

* nominal pass
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
mc_source
let delvto_nominal = @n.xdut.xm1.nsg13_lv_pmos[delvto]
let factuo_nominal = @n.xdut.xm1.nsg13_lv_pmos[factuo]

* per reference current: ratio, gm/id, d ln(ratio) / d ln(x) for each card's l and w
let iunit = vector(2)
let iunit[0] = 59e-6
let iunit[1] = 28e-6
let ratio_nominal = vector(2)
let gm_id = vector(2)
let s_l_ref = vector(2)
let s_l_out = vector(2)
let s_w_ref = vector(2)
let s_w_out = vector(2)
let j = 0
dowhile j < 2
  let i_j = iunit[j]
  alter iref dc = $&i_j
  op
  set run = $curplot
  setplot $table
  let ratio_nominal[j] = {$run}.vx#branch / (24 * i_j)
  let gm_id[j] = @n.xdut.xm1.nsg13_lv_pmos[gm] / abs(@n.xdut.xm1.nsg13_lv_pmos[ids])
  let ratio_j = ratio_nominal[j]
  destroy $run

  alter n.xdut.xm0.nsg13_lv_pmos l = 0.2525e-6
  op
  set run = $curplot
  setplot $table
  let s_l_ref[j] = ({$run}.vx#branch / (24 * i_j) / ratio_j - 1) / 0.01
  destroy $run
  alter n.xdut.xm0.nsg13_lv_pmos l = 0.25e-6

  alter n.xdut.xm1.nsg13_lv_pmos l = 0.2525e-6
  op
  set run = $curplot
  setplot $table
  let s_l_out[j] = ({$run}.vx#branch / (24 * i_j) / ratio_j - 1) / 0.01
  destroy $run
  alter n.xdut.xm1.nsg13_lv_pmos l = 0.25e-6

  alter n.xdut.xm0.nsg13_lv_pmos w = 2.02e-6
  op
  set run = $curplot
  setplot $table
  let s_w_ref[j] = ({$run}.vx#branch / (24 * i_j) / ratio_j - 1) / 0.01
  destroy $run
  alter n.xdut.xm0.nsg13_lv_pmos w = 2e-6

  alter n.xdut.xm1.nsg13_lv_pmos w = 48.48e-6
  op
  set run = $curplot
  setplot $table
  let s_w_out[j] = ({$run}.vx#branch / (24 * i_j) / ratio_j - 1) / 0.01
  destroy $run
  alter n.xdut.xm1.nsg13_lv_pmos w = 48e-6

  let j = j + 1
end
remcirc

* samples
alterparam sg13g2_lv_pmos_delvto_mm = $&avt_kit
alterparam sg13g2_lv_pmos_factuo_mm = $&abeta_kit
alterparam sg13g2_lv_pmos_dw_mm = $&sigma_w_kit
alterparam sg13g2_lv_pmos_dl_mm = $&sigma_l_kit
setseed $seed
let k = 0
dowhile k < samples
  mc_source
  op
  set run = $curplot
  setplot $table
  let ratio59[k] = {$run}.vx#branch / (24 * 59e-6)
  let delvto_ref[k] = @n.xdut.xm0.nsg13_lv_pmos[delvto]
  let delvto_out[k] = @n.xdut.xm1.nsg13_lv_pmos[delvto]
  destroy $run
  alter iref dc = 28e-6
  op
  set run = $curplot
  setplot $table
  let ratio28[k] = {$run}.vx#branch / (24 * 28e-6)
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
let ratio59_again = {$run}.vx#branch / (24 * 59e-6)
let repeat_diff = ratio59_again - ratio59[0]
destroy $run
remcirc

* same seed with the w and l spread off. agauss with a zero width takes no
* draw and shifts every later one, so a negligible width keeps the delvto and
* factuo draws paired with the samples above
alterparam sg13g2_lv_pmos_dw_mm = 1e-20
alterparam sg13g2_lv_pmos_dl_mm = 1e-20
setseed $seed
let k = 0
dowhile k < samples
  mc_source
  op
  set run = $curplot
  setplot $table
  let ratio59_vt[k] = {$run}.vx#branch / (24 * 59e-6)
  let delvto_ref_vt[k] = @n.xdut.xm0.nsg13_lv_pmos[delvto]
  destroy $run
  alter iref dc = 28e-6
  op
  set run = $curplot
  setplot $table
  let ratio28_vt[k] = {$run}.vx#branch / (24 * 28e-6)
  destroy $run
  remcirc
  let k = k + 1
end

* statistics
let mean59 = mean(ratio59)
let spread59 = stddev(ratio59) / mean59
let mean28 = mean(ratio28)
let spread28 = stddev(ratio28) / mean28
let spread59_vt = stddev(ratio59_vt) / mean(ratio59_vt)
let spread28_vt = stddev(ratio28_vt) / mean(ratio28_vt)
let pairing = vecmax(abs(delvto_ref_vt - delvto_ref))
let sigma_delvto_ref = stddev(delvto_ref)
let sigma_delvto_out = stddev(delvto_out)
let sigma_of_sigma = 1 / sqrt(2 * (samples - 1))

* hand values, w l in um^2 of inj_mirror's cards (xm0 2 um x 0.25 um, xm1 48 um x 0.25 um),
* index 0 at 59 uA and 1 at 28 uA
let kit_delvto_ref = avt_kit / sqrt(0.5)
let kit_delvto_out = avt_kit / sqrt(12)
let beta_pair = sqrt(abeta_kit^2 / 0.5 + abeta_kit^2 / 12)
let hand = sqrt(gm_id^2 * (kit_delvto_ref^2 + kit_delvto_out^2) + beta_pair^2)
let sizes = sqrt((s_l_ref^2 + s_l_out^2) * (sigma_l_kit / 0.25e-6)^2 + (s_w_ref * sigma_w_kit / 2e-6)^2 + (s_w_out * sigma_w_kit / 48e-6)^2)
let hand_full = sqrt(hand^2 + sizes^2)

* scalars for the log
let ratio_nominal_59 = ratio_nominal[0]
let ratio_nominal_28 = ratio_nominal[1]
let gm_id_59 = gm_id[0]
let gm_id_28 = gm_id[1]
let s_l_ref_59 = s_l_ref[0]
let s_l_ref_28 = s_l_ref[1]
let s_l_out_59 = s_l_out[0]
let s_l_out_28 = s_l_out[1]
let s_w_ref_59 = s_w_ref[0]
let s_w_ref_28 = s_w_ref[1]
let s_w_out_59 = s_w_out[0]
let s_w_out_28 = s_w_out[1]
let hand_59 = hand[0]
let hand_28 = hand[1]
let hand_full_59 = hand_full[0]
let hand_full_28 = hand_full[1]

print ratio59[0] ratio59[1] ratio59[2] delvto_ref[0] delvto_ref[1] delvto_ref[2]

echo
echo "mirror_mc seed $seed samples $samples"
echo "mirror_mc nominal delvto   $&delvto_nominal factuo $&factuo_nominal"
echo "mirror_mc ratio nominal    59 $&ratio_nominal_59 28 $&ratio_nominal_28"
echo "mirror_mc gm_id            59 $&gm_id_59 28 $&gm_id_28"
echo "mirror_mc s_l xm0          59 $&s_l_ref_59 28 $&s_l_ref_28"
echo "mirror_mc s_l xm1          59 $&s_l_out_59 28 $&s_l_out_28"
echo "mirror_mc s_w xm0          59 $&s_w_ref_59 28 $&s_w_ref_28"
echo "mirror_mc s_w xm1          59 $&s_w_out_59 28 $&s_w_out_28"
echo "mirror_mc repeat ratio59   $&ratio59_again diff $&repeat_diff"
echo "mirror_mc sigma delvto xm0 $&sigma_delvto_ref kit $&kit_delvto_ref"
echo "mirror_mc sigma delvto xm1 $&sigma_delvto_out kit $&kit_delvto_out"
echo "mirror_mc ratio mean 59    $&mean59 28 $&mean28"
echo "mirror_mc spread 59 mc     $&spread59"
echo "mirror_mc spread 59 hand   $&hand_59 with w l $&hand_full_59"
echo "mirror_mc spread 28 mc     $&spread28"
echo "mirror_mc spread 28 hand   $&hand_28 with w l $&hand_full_28"
echo "mirror_mc w l off pairing  $&pairing"
echo "mirror_mc spread 59 vt mc  $&spread59_vt"
echo "mirror_mc spread 28 vt mc  $&spread28_vt"
echo "mirror_mc sigma of sigma   $&sigma_of_sigma"
.endc

.end
