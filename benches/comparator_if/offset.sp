IF comparator input-referred offset at tt with the kit's mismatch, fixed seed, by bisection on the differential input
vsup vdd 0 {vdd}
von on 0 {vdd}
vcm cm 0 0.75
* one auto-zero (1 to 11 ns) and one compare phase (11 to 21 ns), decided at 21 ns and read at 24 ns
vstrobe strobe 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vp inp 0 0.75
vn inn 0 0.75
xdut inp inn cm strobe on cmp vdd 0 comparator_if

.csparam supply = {vdd}
.csparam avt_n = {sg13g2_lv_nmos_delvto_mm}
.csparam abeta_n = {sg13g2_lv_nmos_factuo_mm}
.csparam dw_n = {sg13g2_lv_nmos_dw_mm}
.csparam dl_n = {sg13g2_lv_nmos_dl_mm}
.csparam avt_p = {sg13g2_lv_pmos_delvto_mm}
.csparam abeta_p = {sg13g2_lv_pmos_factuo_mm}
.csparam dw_p = {sg13g2_lv_pmos_dw_mm}
.csparam dl_p = {sg13g2_lv_pmos_dl_mm}

.control
set num_threads=1
* the seed and sample count come from the header, as the workers split the samples
set seed = $&seed_number
setplot new
set table = $curplot
let offset = vector(samples)
let half = supply / 2
let common = 0.75
* 10 halvings of +-16 mV leave 31 uV
let span = 16e-3
let steps = 10
* a known input offset for the second pass, which the bisection must return with the opposite sign
let known = 2e-3

* the kit's sigmas, kept before the nominal passes zero them, since every mc_source reads the .csparam lines again
let avt_n_kit = avt_n
let abeta_n_kit = abeta_n
let dw_n_kit = dw_n
let dl_n_kit = dl_n
let avt_p_kit = avt_p
let abeta_p_kit = abeta_p
let dw_p_kit = dw_p
let dl_p_kit = dl_p

let passes = samples + 3
let pass = 0
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
dowhile pass < passes
  * pass 0 is the nominal circuit, pass 1 the nominal one with the known offset added to INP,
  * passes 2 to samples + 1 the samples, the last one the first sample again
  let added = 0
  if pass = 1
    let added = known
  end
  if pass = 2
    alterparam sg13g2_lv_nmos_delvto_mm = $&avt_n_kit
    alterparam sg13g2_lv_nmos_factuo_mm = $&abeta_n_kit
    alterparam sg13g2_lv_nmos_dw_mm = $&dw_n_kit
    alterparam sg13g2_lv_nmos_dl_mm = $&dl_n_kit
    alterparam sg13g2_lv_pmos_delvto_mm = $&avt_p_kit
    alterparam sg13g2_lv_pmos_factuo_mm = $&abeta_p_kit
    alterparam sg13g2_lv_pmos_dw_mm = $&dw_p_kit
    alterparam sg13g2_lv_pmos_dl_mm = $&dl_p_kit
    setseed $seed
  end
  if pass = passes - 1
    setseed $seed
  end
  mc_source
  let low = -span
  let high = span
  let j = 0
  dowhile j < steps
    let middle = (low + high) / 2
    let plus = common + middle / 2 + added
    let minus = common - middle / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 10p 24n
    set run = $curplot
    setplot $table
    let level = {$run}.v(cmp)[length({$run}.time) - 1]
    if level > half
      let high = middle
    else
      let low = middle
    end
    destroy $run
    let j = j + 1
  end
  let result = (low + high) / 2
  echo "offset $&pass $&result"
  if pass = 0
    let nominal = result
  end
  if pass = 1
    let shifted = result
  end
  if pass > 1
    if pass < passes - 1
      let offset[pass - 2] = result
    end
  end
  if pass = passes - 1
    let again = result
  end
  remcirc
  let pass = pass + 1
end

let sigma_mv = 1e3 * stddev(offset)
let mean_mv = 1e3 * mean(offset)
let nominal_mv = 1e3 * nominal
let shifted_mv = 1e3 * shifted
let known_mv = 1e3 * known
let repeat_mv = 1e3 * (again - offset[0])
let span_mv = 1e3 * span
let resolution_mv = 1e3 * 2 * span / 2^steps
echo "offset_mc seed $seed samples $&samples"
echo "offset_mc nominal_mv $&nominal_mv"
echo "offset_mc known_mv $&known_mv $&shifted_mv"
echo "offset_mc repeat_mv $&repeat_mv"
echo "offset_mc span_mv $&span_mv $&resolution_mv"
echo "offset_mc sigma_mv $&sigma_mv"
echo "offset_mc mean_mv $&mean_mv"
print sigma_mv
.endc

.end
