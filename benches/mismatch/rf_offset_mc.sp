rf pair input offset monte carlo, tt
.lib cornerMOSlv.lib mos_tt_mismatch
.include dut.spice
.temp 27

* tail and drains
itail x 0 0.3m
vdrain drain 0 0.75
vm1 drain ifn 0
vm2 drain ifp 0
xdut ifn ifp rfp rfn x 0 rf_pair

* the gate common mode puts x at 0.5 V (rf_offset_op). the loop moves the gates
* apart until both drain currents are equal, so v(diff) is the input offset.
* its output is limited to 0.1 V because, unlimited, the operating point
* settled with the gates 36 V apart
vcm cm 0 0.9734
bdiff diff 0 v = 0.1 * tanh(1e7 * (i(vm2) - i(vm1)))
erfp rfp cm diff 0 0.5
erfn rfn cm diff 0 -0.5

.csparam avt = {sg13g2_lv_nmos_delvto_mm}
.csparam abeta = {sg13g2_lv_nmos_factuo_mm}
.csparam sigma_w = {sg13g2_lv_nmos_dw_mm}
.csparam sigma_l = {sg13g2_lv_nmos_dl_mm}

* at the default reltol a drain current of 0.15 mA settles only to 0.15 uA,
* which is 45 uV at the input
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set seed = 20253
set samples = 200

setplot new
set table = $curplot
let samples = $samples
let offset = vector(samples)
let imbalance = vector(samples)
let avt_kit = avt
let abeta_kit = abeta
let sigma_w_kit = sigma_w
let sigma_l_kit = sigma_l

setseed $seed
let k = 0
dowhile k < samples
  mc_source
  op
  set run = $curplot
  setplot $table
  let offset[k] = {$run}.diff
  let imbalance[k] = {$run}.vm1#branch - {$run}.vm2#branch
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
let repeat_diff = {$run}.diff - offset[0]
let vx = {$run}.x
let vcm = {$run}.cm
destroy $run
remcirc

let mean_mv = 1000 * mean(offset)
let sigma_mv = 1000 * stddev(offset)
let worst_imbalance = vecmax(abs(imbalance))
let sigma_of_sigma = 1 / sqrt(2 * (samples - 1))

print offset[0] offset[1] offset[2]

echo
echo "rf_offset_mc seed $seed samples $samples"
echo "rf_offset_mc kit delvto_mm $&avt_kit factuo_mm $&abeta_kit dw_mm $&sigma_w_kit dl_mm $&sigma_l_kit"
echo "rf_offset_mc sample 0 x $&vx cm $&vcm repeat diff $&repeat_diff"
echo "rf_offset_mc worst drain imbalance $&worst_imbalance"
echo "rf_offset_mc offset mean_mv $&mean_mv sigma_mv $&sigma_mv"
echo "rf_offset_mc sigma of sigma $&sigma_of_sigma"
.endc

.end
